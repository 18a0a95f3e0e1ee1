# Model bins on the finger width and the kit's ngspice init

package require tcltest
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path [file join $root lib]
package require danfit

set runs [file join $root build tests bins]
file delete -force $runs
file mkdir $runs

# Run a body with some environment variables set, and restore them
proc withEnv {settings body} {
    set saved {}
    foreach {name value} $settings {
        if {[info exists ::env($name)]} {
            lappend saved $name [list 1 $::env($name)]
        } else {
            lappend saved $name {0 {}}
        }
        set ::env($name) $value
    }
    set code [catch {uplevel 1 $body} result]
    foreach {name state} $saved {
        lassign $state present value
        if {$present} {
            set ::env($name) $value
        } else {
            unset -nocomplain ::env($name)
        }
    }
    return -code $code $result
}

# A kit folder of the made-up kit nokit whose ngspice init holds the given text
proc fakeKit {name text} {
    set folder [file join $::runs $name nokit libs.tech ngspice]
    file mkdir $folder
    if {$text ne ""} {
        set channel [open [file join $folder spinit] w]
        puts $channel $text
        close $channel
    }
    return [file join $::runs $name]
}

puts "bins.test: bins judged on the finger width"

test bins-finger-off {a total width inside a bin with a finger width below every bin fails} -body {
    danfit::kit::checkSize nfet_01v8 4 0.15 20
} -returnCodes error -result {finger width 0.2 um (W 4 um over 20 fingers) of nfet_01v8 at L 0.15 um is off the kit's bins (W/nf from 0.42 to 1010 um at that L)}

test bins-total-off {a total width above every bin with a finger width inside one passes} -body {
    danfit::kit::checkSize nfet_01v8 2000 0.15 200
} -result 8

test bins-m1 {M1's 2.5 um fingers select the bin for 1 to 3 um, not the one for its 300 um} -body {
    list [danfit::kit::checkSize nfet_01v8 300 0.15 120] [danfit::kit::checkSize nfet_01v8 300 0.15 1]
} -result {32 8}

test bins-lower-edge {a finger of 0.42 um passes and one of 0.4199 um fails} -body {
    list [danfit::kit::checkSize nfet_01v8 42 0.15 100] \
        [catch {danfit::kit::checkSize nfet_01v8 41.99 0.15 100}]
} -result {48 1}

test bins-upper-edge {a finger just under 1010 um passes and one of 1010 um fails} -body {
    list [danfit::kit::checkSize pfet_01v8 2019.8 0.15 2] \
        [catch {danfit::kit::checkSize pfet_01v8 2020 0.15 2}]
} -result {8 1}

test bins-command {the command line names the finger width of a size off the bins} -body {
    set out [file join $runs command]
    set code [catch {exec [info nameofexecutable] [file join $root bin danfit] extract \
        -w 4 -nf 20 -id 1m -out $out 2>@1} message]
    list $code [lindex [split $message \n] 0] [file exists $out]
} -result {1 {danfit: finger width 0.2 um (W 4 um over 20 fingers) of nfet_01v8 at L 0.15 um is off the kit's bins (W/nf from 0.42 to 1010 um at that L)} 0}

puts "bins.test: the kit's init in every run folder"

test bins-init-copied {a run folder gets the kit's own spinit as .spiceinit, after one comment line} -body {
    set folder [file join $runs init]
    danfit::session::init $folder
    set channel [open [file join $folder .spiceinit]]
    set written [read $channel]
    close $channel
    set channel [open [file join [danfit::kit::root] libs.tech ngspice spinit]]
    set kit [read $channel]
    close $channel
    set lines [split $written \n]
    list [string match {\* ngspice init copied by danfit from *} [lindex $lines 0]] \
        [expr {[join [lrange $lines 1 end] \n] eq $kit}] \
        [expr {[lsearch -regexp $lines {^set ngbehavior=hsa$}] > 0}]
} -result {1 1 1}

test bins-init-missing {a kit without an ngspice init fails} -body {
    withEnv [list PDK_ROOT [fakeKit missing ""] PDK nokit] {
        danfit::session::init [file join $runs init-missing]
    }
} -returnCodes error -match glob -result {no ngspice init at */nokit/libs.tech/ngspice/spinit}

test bins-init-no-hsa {a kit init that does not bin on the finger width fails} -body {
    withEnv [list PDK_ROOT [fakeKit plain "set ng_nomodcheck\n* set ngbehavior=hsa"] PDK nokit] {
        danfit::session::init [file join $runs init-plain]
    }
} -returnCodes error -match glob -result {the ngspice init at * sets no ngbehavior with hs, so fingers would be binned on the total width}

test bins-init-signoff {under signoff the init that signoff names is kept and none is written} -body {
    set folder [file join $runs init-signoff]
    file mkdir $folder
    withEnv [list SIGNOFF_DIR $folder SPICE_USERINIT_DIR $folder] {
        danfit::session::init $folder
    }
    file exists [file join $folder .spiceinit]
} -result 0

test bins-init-fails-run {a run whose init cannot be written runs no ngspice} -body {
    set folder [file join $runs init-run]
    withEnv [list PDK_ROOT [fakeKit run ""] PDK nokit] {
        catch {danfit::session::run $folder "title\nR1 a 0 1\n.end\n"} message
    }
    list $message [file exists [file join $folder ngspice.log]]
} -match glob -result {{no ngspice init at *} 0}

test bins-one-place {no project file but the session starts ngspice itself} -body {
    set found {}
    foreach pattern {lib/danfit/*.tcl bin/* benches/*/*.tcl tests/*.tcl tests/*.test} {
        foreach path [glob -nocomplain -directory $root $pattern] {
            set name [string range $path [string length $root/] end]
            if {$name in {lib/danfit/session.tcl tests/bins.test}} {
                continue
            }
            set channel [open $path]
            set text [read $channel]
            close $channel
            if {[regexp -line {\mexec\M.*\mngspice\M} $text line]} {
                lappend found "$name: [string trim $line]"
            }
        }
    }
    set found
} -result {}

puts "bins.test: sections of the model library in place of .lib"

test section-tt {the tt section gives its parameters and every include with a full path that exists} -body {
    set lines [danfit::kit::section tt]
    set params [lsearch -all -inline $lines .param*]
    set includes [lsearch -all -inline $lines .include*]
    set missing [lmap line $includes {
        regexp {^\.include "([^"]+)"$} $line -> path
        expr {[file pathtype $path] eq "absolute" && [file isfile $path] ? [continue] : $line}
    }]
    list [llength $lines] [llength $params] [llength $includes] $missing \
        [string match *continuous/parameters_fet_tt.spice\" [lindex $includes 0]]
} -result {18 5 13 {} 1}

test section-corners {every corner of danfit has its section, and ss reads the ss parameters} -body {
    set found {}
    foreach corner $danfit::kit::corners {
        lappend found $corner [llength [lsearch -all [danfit::kit::section $corner] *parameters_fet_$corner.spice\"]]
    }
    set found
} -result {tt 1 ss 1 ff 1 sf 1 fs 1}

test section-unknown {a section that the library lacks fails} -body {
    danfit::kit::section zz
} -returnCodes error -match glob -result {the model library */sky130.lib.spice has no section zz}

test section-no-library {a missing library file fails} -body {
    danfit::kit::section tt [file join $runs nokit.lib.spice]
} -returnCodes error -match glob -result {no model library at */nokit.lib.spice}

set broken [file join $root tests cases kit broken.lib.spice]
foreach {name result} {
    element {section element of * holds "R1 a 0 1k" at line 4, which is neither .param nor .include}
    missing {section missing of * includes */nothere.spice, which does not exist}
    crossed {section crossed of * ends as other at line 13}
    empty {section empty of * is empty}
    open {section open of * has no .endl}
} {
    test section-broken-$name "a broken section ($name) fails" -body {
        danfit::kit::section $name $broken
    } -returnCodes error -match glob -result $result
}

# Drain current of a 10 um nfet at one bias, loaded by .lib or by the section
proc sectionCurrent {name loading} {
    set folder [file join $::runs $name]
    set deck [join [list "nfet current at one bias" {*}$loading ".temp 27" \
        "Vg g 0 0.8" "Vd d 0 0.9" "X1 d g 0 0 sky130_fd_pr__nfet_01v8 w=10 l=0.15 nf=4" \
        ".control" "set numdgt=12" "op" "let drain = -i(vd)" "print drain" ".endc" ".end" ""] \n]
    set log [danfit::session::run $folder $deck]
    if {![regexp -line {^drain\s*=\s*(\S+)} $log -> current]} {
        error "no drain current in $folder"
    }
    return $current
}

test section-same-models {the section gives the same drain current as .lib, to every printed digit} -body {
    set start [clock milliseconds]
    set viaLib [sectionCurrent via-lib [list ".lib \"[danfit::kit::library]\" tt"]]
    set middle [clock milliseconds]
    set viaSection [sectionCurrent via-section [danfit::kit::section tt]]
    set end [clock milliseconds]
    puts [format "  .lib %s A in %.1f s, section %s A in %.1f s" $viaLib \
        [expr {($middle - $start) / 1000.0}] $viaSection [expr {($end - $middle) / 1000.0}]]
    expr {$viaLib eq $viaSection}
} -result 1

puts "bins.test: M1's bias against a plain deck with the kit's spinit"

# M1 at the mirror's current, with V_DS at its own V_GS
set m1 {w 300 l 0.15 nf 120 id 2.8e-3 vds 0.763 corner tt temp 27 rg 0}

# A deck that sweeps M1's gate and finds the gate voltage of the current
proc plainDeck {} {
    dict with ::m1 {}
    return [join [list "M1 gate voltage at a drain current" \
        ".lib \"[danfit::kit::library]\" $corner" ".temp $temp" \
        "Vg g 0 0" "Vd d 0 $vds" \
        "X1 d g 0 0 sky130_fd_pr__nfet_01v8 w=$w l=$l nf=$nf" \
        ".control" "set num_threads=1" "set numdgt=12" "dc vg 0.5 1.0 0.001" \
        "let drain = -i(vd)" "meas dc plain_vgs find v(g) when drain=$id" ".endc" ".end"] \n]
}

# Run the plain deck in a folder, with the kit's spinit copied in by hand
# or with no init at all, and return the gate voltage it finds
proc plainVgs {name withInit} {
    set folder [file join $::runs $name]
    file mkdir $folder
    set channel [open [file join $folder plain.sp] w]
    puts $channel [plainDeck]
    close $channel
    if {$withInit} {
        file copy -force [file join [danfit::kit::root] libs.tech ngspice spinit] \
            [file join $folder .spiceinit]
    }
    set home [file join $folder home]
    file mkdir $home

    # This deck runs outside the session on purpose, as the second simulation
    set here [pwd]
    cd $folder
    set code [catch {exec env -u SPICE_USERINIT_DIR HOME=$home ngspice -b plain.sp \
        > plain.log 2> plain.err} message]
    cd $here
    set channel [open [file join $folder plain.log]]
    set log [read $channel]
    close $channel
    if {$code || ![regexp -line {^plain_vgs\s*=\s*(\S+)} $log -> vgs]
            || ![string is double -strict $vgs]} {
        error "the plain deck gave no gate voltage (see $folder/plain.log)"
    }
    return $vgs
}

puts "bins.test: M1 300 um in 120 fingers at 2.8 mA through danfit"
set result [danfit::extract::run [dict merge $m1 [list quiet 1 out [file join $runs m1]]]]
set danfitVgs [dict get $result bias vgs]
set plain [plainVgs plain 1]
set bare [plainVgs bare 0]
puts [format "  V_GS from danfit %.5f V, plain deck with the kit's spinit %.5f V, without it %.5f V" \
    $danfitVgs $plain $bare]

test bins-m1-vgs {danfit's V_GS for M1 lies within 0.1% of the plain deck with the kit's spinit} -body {
    expr {abs($danfitVgs / $plain - 1) <= 1e-3}
} -result 1

test bins-m1-sensitive {the plain deck without the init lies more than 1% off, so the check can tell} -body {
    expr {abs($bare / $plain - 1) > 1e-2}
} -result 1

cleanupTests
