# LNA bench runner

namespace eval benchrun {
    variable root [file dirname [file dirname [file dirname [file normalize [info script]]]]]

    # Body tempco of res_xhigh_po at sw_sky130_fd_pr__res_xhigh_po_rs = 2000
    variable tc1 -2.47e-3
    variable tc2 2.7e-6
    variable tnom 25.0

    # Head length that the kit takes off l
    variable headLength 0.0592

    variable netlistName cells_tempco.spice
    variable deckName run.sp
    variable logName ngspice.log
    variable breakdownName wire_share.txt
}

# Run ngspice through danfit's session, which gives every run the kit's init
lappend auto_path [file join $benchrun::root lib]
package require danfit
source [file join $benchrun::root benches lna shares.tcl]
source [file join $benchrun::root benches lna guard.tcl]

# Print a progress line
proc benchrun::say {message} {
    puts stderr "run.tcl: $message"
    flush stderr
}

# True for a plain finite number
proc benchrun::number {text} {
    if {![regexp {^[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?$} $text]} {
        return 0
    }
    return [expr {abs(double($text)) < 1e300}]
}

# Read one variable that signoff sets
proc benchrun::setting {name} {
    set variable SIGNOFF_$name
    if {![info exists ::env($variable)] || [string trim $::env($variable)] eq ""} {
        error "$variable is not set"
    }
    return $::env($variable)
}

proc benchrun::readText {path} {
    if {![file isfile $path]} {
        error "no file $path"
    }
    set channel [open $path]
    set text [read $channel]
    close $channel
    return $text
}

proc benchrun::writeText {path text} {
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
}

# Scale of the body resistance at a temperature
proc benchrun::bodyScale {temp} {
    variable tc1
    variable tc2
    variable tnom
    if {![number $temp]} {
        error "temperature \"$temp\" is not a number"
    }
    set delta [expr {$temp - $tnom}]
    return [expr {1 + $tc1 * $delta + $tc2 * $delta * $delta}]
}

# Scale the body part of one l value
proc benchrun::scaledLength {value scale} {
    variable headLength
    if {[regexp {^\{([^{}]+)\}$} $value -> expression]} {
        return [format "{%s+(%s-%s)*%.8g}" $headLength $expression $headLength $scale]
    }
    if {![number $value]} {
        error "garbled l \"$value\""
    }
    if {$value <= $headLength} {
        error "l $value leaves no body"
    }
    return [format %.8g [expr {$headLength + ($value - $headLength) * $scale}]]
}

# Rewrite the l of one res_xhigh_po instance line
proc benchrun::correctLine {line scale} {
    set pattern {(?:^|\s)[lL]\s*=\s*(\{[^{}]*\}|[^\s{}]+)}
    if {[regexp -all $pattern $line] != 1} {
        error "no single l in \"$line\""
    }
    regexp -indices $pattern $line -> span
    set value [string range $line {*}$span]
    if {[catch {scaledLength $value $scale} message]} {
        error "$message in \"$line\""
    }
    return [string replace $line {*}$span [scaledLength $value $scale]]
}

# Rewrite every res_xhigh_po instance, schematic or width-coded
proc benchrun::correctLengths {netlist scale} {
    set instance {^\s*[xX]\S*\s.*\ssky130_fd_pr__res_xhigh_po(_\w+)?(\s|$)}
    set lines {}
    set count 0
    foreach line [split $netlist \n] {
        if {[regexp -nocase $instance $line]} {
            set line [correctLine $line $scale]
            incr count
        }
        lappend lines $line
    }
    return [list [join $lines \n] $count]
}

# Names that the deck's .control prints to the output. A bench with a post
# script may print none.
proc benchrun::expectedFigures {bench {post ""}} {
    set names {}
    set inside 0
    foreach line [split $bench \n] {
        set line [string trim $line]
        if {[regexp -nocase {^\.control\y} $line]} {
            set inside 1
        } elseif {[regexp -nocase {^\.endc\y} $line]} {
            set inside 0
        } elseif {$inside && [regexp {^print\s+([^>]+)$} $line -> list]} {
            foreach name $list {
                if {![regexp {^[A-Za-z_]\w*$} $name]} {
                    error "cannot name the figure \"$name\" that the bench prints"
                }
                lappend names $name
            }
        }
    }
    if {![llength $names] && $post eq ""} {
        error "the bench prints no figure"
    }
    return $names
}

# Load a post script, which defines the namespace benchrun::NAME after its
# file name with the procs outputs and figures, and return the namespace
proc benchrun::loadPost {path} {
    if {![file isfile $path]} {
        error "no post script $path"
    }
    set space ::benchrun::[file rootname [file tail $path]]
    uplevel #0 [list source $path]
    foreach name {outputs figures} {
        if {[info procs ${space}::$name] eq ""} {
            error "post script $path defines no ${space}::$name"
        }
    }
    return $space
}

# File that the deck's .control writes the noise terms to, if any
proc benchrun::termsName {bench} {
    if {[regexp -line {^\s*print\s+all\s*>\s*(\S+)\s*$} $bench -> name]} {
        return $name
    }
    return ""
}

# Put the title, the header and the corrected netlist in front of the bench
proc benchrun::assemble {bench header netlist} {
    variable root
    set lines [split [string map [list {$ROOT} $root] $bench] \n]
    set title [lindex $lines 0]
    if {[string match .* $title]} {
        error "the bench has no title line"
    }
    set top [list $title ".include $header" ".include $netlist"]
    return [join [concat $top [lrange $lines 1 end]] \n]
}

# Run ngspice in a folder and return its whole output
proc benchrun::simulate {deck folder} {
    variable deckName
    variable logName
    writeText [file join $folder $deckName] $deck
    set log [file join $folder $logName]

    set status [::danfit::session::batch $folder $deckName $logName]
    if {$status} {
        error "ngspice exited with $status, see $log"
    }
    set output [readText $log]
    set line [errorLine $output]
    if {$line ne ""} {
        error "ngspice error \"$line\", see $log"
    }
    return $output
}

# First line of ngspice's output that reports an error, or nothing. ngspice
# ends a progress line without a newline, so an error can follow one on the
# same line.
proc benchrun::errorLine {output} {
    foreach line [split $output \n] {
        if {[regexp -nocase {^\s*(error|fatal)\y|simulation\(s\) aborted|^\s*doAnalyses:} $line]
                || [regexp {(Error|ERROR|Fatal|FATAL)\s*:} $line]} {
            return [string trim $line]
        }
    }
    return ""
}

# Pick each expected figure from the output, once and as a number
proc benchrun::figures {output names} {
    set values [dict create]
    foreach line [split $output \n] {
        if {![regexp {^\s*(\w+)\s*=\s*(\S+)\s*$} $line -> name value]} {
            continue
        }
        if {$name ni $names} {
            continue
        }
        if {![number $value]} {
            error "garbled value for $name: \"[string trim $line]\""
        }
        if {[dict exists $values $name] && [dict get $values $name] != $value} {
            error "$name printed twice, as [dict get $values $name] and $value"
        }
        dict set values $name $value
    }
    set ordered [dict create]
    foreach name $names {
        if {![dict exists $values $name]} {
            error "ngspice printed no $name"
        }
        dict set ordered $name [dict get $values $name]
    }
    return $ordered
}

# Parse the lines that print wrote to a file, name to value, for a kind of
# value named in the errors
proc benchrun::printedValues {text kind} {
    set values [dict create]
    foreach line [split $text \n] {
        if {[string trim $line] eq ""} {
            continue
        }
        if {![regexp {^\s*(\S+)\s*=\s*(\S+)\s*$} $line -> name value] || ![number $value]} {
            error "garbled $kind line \"[string trim $line]\""
        }
        set name [string tolower $name]
        if {[dict exists $values $name]} {
            error "$kind $name appears twice"
        }
        dict set values $name $value
    }
    return $values
}

# Parse the noise terms that print all wrote, name to value
proc benchrun::noiseTerms {text} {
    set terms [printedValues $text "noise term"]
    if {![dict exists $terms onoise_spectrum]} {
        error "the noise terms hold no onoise_spectrum"
    }
    return $terms
}

# Net of an extracted node, the part before "__"
proc benchrun::netOf {node} {
    set index [string first __ $node]
    if {$index < 0} {
        return $node
    }
    return [string range $node 0 $index-1]
}

# Extracted wire resistors of the netlist, name to net
proc benchrun::wireResistors {netlist} {
    set wires [dict create]
    foreach line [split $netlist \n] {
        if {[regexp -nocase {^\s*(rw[0-9]+)\s+(\S+)\s+\S+} $line -> name node]} {
            dict set wires [string tolower $name] [netOf $node]
        }
    }
    return $wires
}

# Share of the output noise power from the wire resistors, in total and by net
proc benchrun::wireShare {terms wires} {
    set total [expr {double([dict get $terms onoise_spectrum]) ** 2}]
    if {$total <= 0} {
        error "onoise_spectrum is zero"
    }

    # Sum the squared terms of the block's wire resistors
    set nets [dict create]
    set found [dict create]
    dict for {name value} $terms {
        if {![regexp {^onoise_r\.xdut\.(rw[0-9]+)$} $name -> wire]} {
            continue
        }
        if {![dict exists $wires $wire]} {
            error "noise term $name has no resistor in the netlist"
        }
        set net [dict get $wires $wire]
        if {![dict exists $nets $net]} {
            dict set nets $net 0.0
        }
        dict set nets $net [expr {[dict get $nets $net] + double($value) ** 2}]
        dict set found $wire 1
    }

    # Every wire resistor must have its own term
    set missing {}
    foreach wire [dict keys $wires] {
        if {![dict exists $found $wire]} {
            lappend missing $wire
        }
    }
    if {[llength $missing]} {
        error "[llength $missing] of [dict size $wires] wire resistors have no noise term\
            (first [lindex $missing 0])"
    }

    # Normalise and sort the nets, largest first
    set sum 0.0
    set shares {}
    dict for {net power} $nets {
        set sum [expr {$sum + $power}]
        lappend shares [list $net [expr {$power / $total}]]
    }
    set shares [lsort -real -decreasing -index 1 $shares]
    return [dict create share [expr {$sum / $total}] nets $shares]
}

# Wire share figure from the noise terms, with its breakdown by net
proc benchrun::wireFigures {termsText netlist folder} {
    variable breakdownName
    set terms [noiseTerms $termsText]
    set wires [wireResistors $netlist]
    if {![dict size $wires]} {
        say "no wire_share: the netlist has no Rw wire resistor\
            (a schematic or a capacitance-only extraction)"
        return {}
    }
    set result [wireShare $terms $wires]
    set share [dict get $result share]

    # Write the breakdown and show it
    set lines [list "net share"]
    say [format "wire resistors give %.2f%% of the output noise, by net:" [expr {100 * $share}]]
    foreach pair [dict get $result nets] {
        lassign $pair net fraction
        lappend lines [format "%-12s %.6f" $net $fraction]
        say [format "  %-12s %6.2f%%" $net [expr {100 * $fraction}]]
    }
    writeText [file join $folder $breakdownName] "[join $lines \n]\n"
    return [list wire_share [format %.6g $share]]
}

proc benchrun::main {arguments} {
    variable root
    variable netlistName
    variable logName

    set usage "usage: tclsh benches/lna/run.tcl BENCH.sp ?-post SCRIPT.tcl?"
    if {[llength $arguments] == 3 && [lindex $arguments 1] eq "-post"} {
        set post [loadPost [file join $root [lindex $arguments 2]]]
    } elseif {[llength $arguments] == 1} {
        set post ""
    } else {
        error $usage
    }
    set benchPath [file join $root [lindex $arguments 0]]
    set bench [readText $benchPath]

    # Take the corner and files from signoff
    set folder [setting DIR]
    if {![file isdirectory $folder]} {
        error "SIGNOFF_DIR $folder is not a folder"
    }
    set folder [file normalize $folder]
    set header [file normalize [setting HEADER]]
    set netlistPath [file normalize [setting NETLIST]]
    set temp [setting TEMP]
    if {![number $temp]} {
        error "SIGNOFF_TEMP \"$temp\" is not a number"
    }
    set vdd [setting VDD]
    if {![number $vdd] || $vdd <= 0} {
        error "SIGNOFF_VDD \"$vdd\" is not a positive number"
    }
    set scale [bodyScale $temp]
    if {![file isfile $header]} {
        error "no header $header"
    }
    set netlist [readText $netlistPath]
    set corner [expr {[info exists ::env(SIGNOFF_CORNER)] ? $::env(SIGNOFF_CORNER) : "no corner"}]
    say "[file tail $benchPath] at $corner, $temp C, in $folder"

    # Correct the body length of every res_xhigh_po
    lassign [correctLengths $netlist $scale] corrected count
    if {$count} {
        say [format "body of %d res_xhigh_po scaled by %.5f for %s C" $count $scale $temp]
    } else {
        say "no res_xhigh_po in the netlist, nothing to correct"
    }
    set correctedPath [file join $folder $netlistName]
    writeText $correctedPath $corrected

    # Simulate, with no stale noise terms or operating points left from an
    # earlier run
    set names [expectedFigures $bench $post]
    set terms [termsName $bench]
    set guarded [guard::wanted $bench]
    set outputs [expr {$post eq "" ? {} : [${post}::outputs]}]
    foreach name [concat $terms [dict values $guarded] $outputs] {
        file delete [file join $folder $name]
    }
    set deck [assemble $bench $header $correctedPath]
    set start [clock milliseconds]
    say "ngspice -b in $folder"
    set output [simulate $deck $folder]
    say [format "ngspice done in %.1f s, output in %s" \
        [expr {([clock milliseconds] - $start) / 1000.0}] $logName]

    # Check the operating point before any figure
    foreach line [guard::judge $guarded $folder $vdd] {
        say $line
    }

    # Collect the figures
    set values [figures $output $names]
    if {$terms ne ""} {
        set termsPath [file join $folder $terms]
        if {![file isfile $termsPath]} {
            error "ngspice wrote no noise terms to $termsPath"
        }
        set values [dict merge $values [wireFigures [readText $termsPath] $corrected $folder]]
        set mapped [string map [list {$ROOT} $root] $bench]
        set values [dict merge $values [shares::figures $termsPath $corrected $mapped \
            [file dirname $benchPath] $folder]]
    }
    if {$post ne ""} {
        set values [dict merge $values [${post}::figures $folder $vdd]]
    }
    dict for {name value} $values {
        puts "$name = $value"
    }
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {benchrun::main $argv} message]} {
        puts stderr "run.tcl: [string map {\n " "} $message]"
        exit 1
    }
}
