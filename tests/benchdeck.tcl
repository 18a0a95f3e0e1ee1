# Bench decks for the tests

namespace eval benchdeck {
    variable root [file dirname [file dirname [file normalize [info script]]]]
}

# Every run goes through danfit's session, which puts the kit's init beside it
lappend auto_path [file join $benchdeck::root lib]
package require danfit

source [file join $benchdeck::root benches lna guard.tcl]

# Read a bench deck from the project
proc benchdeck::read {path} {
    variable root
    set channel [open [file join $root $path]]
    set text [::read $channel]
    close $channel
    return $text
}

# Lines of the kit's corner, the temperature and the supply
proc benchdeck::header {corner temp vdd} {
    return [concat [::danfit::kit::section $corner] [list ".temp $temp" ".param vdd=$vdd"]]
}

# A stand-in for the block with the block's ports and the given elements.
# Every inner net that the guard reads is held at vss through a noiseless
# 1 Mohm, so that a stand-in has each of them.
proc benchdeck::stand_in {args} {
    set held {}
    foreach name $::benchrun::guard::nets {
        if {[regexp {^v\(xdut\.(\w+)\)$} $name -> net]} {
            lappend held "Rheld_$net $net vss 1meg noisy=0"
        }
    }
    return [join [list ".subckt lna vdd vss rfin rfout en fc ibias" {*}$args {*}$held ".ends"] \n]
}

# Put the kit's corner, temperature, supply and the block in front of a bench,
# or a stand-in netlist of the block where one is given
proc benchdeck::assemble {bench corner temp vdd {cells ""}} {
    variable root
    if {$cells eq ""} {
        set cells ".include $root/cells/lna/lna.spice"
    }
    set lines [split [string map [list {$ROOT} $root] $bench] \n]
    set title [lindex $lines 0]
    set header [concat [header $corner $temp $vdd] [list $cells]]
    return [join [concat [list $title] $header [lrange $lines 1 end]] \n]
}

# Run one deck in its own folder, one thread, with the kit's init, and
# return its output
proc benchdeck::simulate {deck folder} {
    file mkdir $folder
    set channel [open [file join $folder run.sp] w]
    puts $channel $deck
    close $channel

    set status [::danfit::session::batch $folder run.sp run.log]
    set channel [open [file join $folder run.log]]
    set output [string trimright [::read $channel]]
    close $channel
    if {$status} {
        error "ngspice failed in $folder: [lindex [split $output \n] end]"
    }
    foreach line [split $output \n] {
        if {[regexp {^\s*Error\y} $line]} {
            error "ngspice error in $folder: $line"
        }
    }
    return $output
}

# Pick the value printed as "name = number"; a missing or garbled line fails
proc benchdeck::value {output name} {
    set found {}
    foreach line [split $output \n] {
        if {[regexp "^\\s*[list $name]\\s*=\\s*(\\S+)\\s*$" $line -> text]} {
            if {![string is double -strict $text]} {
                error "garbled value for $name: $line"
            }
            lappend found $text
        }
    }
    if {[llength $found] == 0} {
        error "no line for $name"
    }
    if {[llength [lsort -unique $found]] > 1} {
        error "conflicting values for $name: $found"
    }
    return [lindex $found 0]
}

# True when two figures lie within a tolerance, in either order
proc benchdeck::agree {first second tolerance} {
    foreach number [list $first $second $tolerance] {
        if {![string is double -strict $number]} {
            error "not a number: $number"
        }
    }
    return [expr {abs($first - $second) <= $tolerance}]
}
