# Gate resistance of single fingers after RC extraction

package require tcltest
namespace import ::tcltest::*

set here [file dirname [file normalize [info script]]]
set root [file dirname $here]
source [file join $here network.tcl]
source [file join $root layout lna base.tcl]

# signoff takes its paths from the project root
cd $root

set config tests/cases/gate/finger.toml
set layout tests/cases/gate/finger.tcl
set drawn [file join $root build tests gate]
set techfile $env(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.tech
set magicrc $env(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
set cells {finger_one finger_both finger_bottom finger_wide}

# Filled by the layout and extraction tests
set started 0
set fresh [dict create]

# First value of a line of the tech file, in ohm. The first match is taken
# because the default extraction variant comes before the corner variants.
proc tech_ohms {pattern} {
    global techfile
    set handle [open $techfile r]
    set text [read $handle]
    close $handle
    foreach line [split $text \n] {
        if {[regexp $pattern $line -> milliohms]} {
            return [expr {$milliohms / 1000.0}]
        }
    }
    error "no line matching $pattern in $techfile"
}

# Gate node of the one nfet of an extracted netlist
proc gate_terminal {text} {
    set found {}
    foreach line [split $text \n] {
        set fields [regexp -all -inline {\S+} $line]
        if {[string match -nocase x* [lindex $fields 0]]
                && [lindex $fields 5] eq "sky130_fd_pr__nfet_01v8"} {
            lappend found [lindex $fields 2]
        }
    }
    if {[llength $found] != 1} {
        error "expected one nfet_01v8, found [llength $found]"
    }
    return [lindex $found 0]
}

# Resistance from the gate port to the device's gate in this run's netlist
proc extracted_gate {cell} {
    global root fresh
    if {![dict exists $fresh $cell]} {
        error "$cell was not extracted in this run"
    }
    set handle [open [file join $root build extracted $cell.spice] r]
    set text [read $handle]
    close $handle
    return [network::resistance [network::wires $text] g [gate_terminal $text]]
}

# Drawn channel and the poly from each gate contact to the channel
proc finger_geometry {cell} {
    global drawn
    set found [lna::read_rects [file join $drawn $cell.mag]]
    foreach layer {nmos poly polycont} {
        if {![dict exists $found $layer]} {
            error "$cell.mag has no $layer"
        }
    }
    if {[llength [dict get $found nmos]] != 1} {
        error "$cell.mag has more than one channel"
    }
    lassign [lindex [dict get $found nmos] 0] cx1 cy1 cx2 cy2
    set width [expr {$cy2 - $cy1}]
    set length [expr {$cx2 - $cx1}]

    # Neck of width L to the pad, then the pad to the contact's near edge and its centre
    set ends {}
    foreach contact [dict get $found polycont] {
        lassign $contact x1 y1 x2 y2
        set top [expr {$y1 >= $cy2}]
        set edge [expr {$top ? $cy2 : $cy1}]
        set neck ""
        set pad ""
        foreach rect [dict get $found poly] {
            lassign $rect px1 py1 px2 py2
            set near [expr {$top ? $py1 : $py2}]
            if {abs($px1 - $cx1) < 1e-6 && abs($px2 - $cx2) < 1e-6 && abs($near - $edge) < 1e-6} {
                set neck $rect
            }
        }
        if {$neck eq ""} {
            error "$cell.mag has no poly neck at [expr {$top ? "the top" : "the bottom"}]"
        }
        set neckEnd [expr {$top ? [lindex $neck 3] : [lindex $neck 1]}]
        foreach rect [dict get $found poly] {
            lassign $rect px1 py1 px2 py2
            if {abs(($top ? $py1 : $py2) - $neckEnd) < 1e-6} {
                set pad $rect
            }
        }
        if {$pad eq ""} {
            error "$cell.mag has no poly pad beyond the neck"
        }
        set padWidth [expr {[lindex $pad 2] - [lindex $pad 0]}]
        set neckSquares [expr {abs($neckEnd - $edge) / $length}]
        set nearEdge [expr {$top ? $y1 : $y2}]
        set centre [expr {($y1 + $y2) / 2.0}]
        lappend ends [dict create \
            lead [expr {$neckSquares + abs($nearEdge - $neckEnd) / $padWidth}] \
            centre [expr {$neckSquares + abs($centre - $neckEnd) / $padWidth}]]
    }
    return [dict create width $width length $length ends $ends]
}

# Two resistances in parallel
proc parallel {a b} {
    return [expr {$a * $b / ($a + $b)}]
}

# Hand value of the gate resistance: the distributed poly, each contact and its lead
proc hand_gate {cell} {
    global sheet contact
    set geometry [finger_geometry $cell]
    set width [dict get $geometry width]
    set length [dict get $geometry length]
    set ends [dict get $geometry ends]
    set leads {}
    foreach end $ends {
        lappend leads [expr {$contact + $sheet * [dict get $end lead]}]
    }
    switch [llength $ends] {
        1 {
            set distributed [expr {$sheet * $width / (3.0 * $length)}]
            set series [lindex $leads 0]
        }
        2 {
            set distributed [expr {$sheet * $width / (12.0 * $length)}]
            set series [parallel {*}$leads]
        }
        default {
            error "$cell has [llength $ends] gate contacts"
        }
    }
    return [dict create width $width length $length ends [llength $ends] \
        distributed $distributed series $series total [expr {$distributed + $series}]]
}

# Relative difference within a tolerance
proc within {value expected tolerance} {
    return [expr {abs($value - $expected) <= $tolerance * abs($expected)}]
}

puts "gate_extraction.test: network solver on hand-made networks"

test network-series-parallel {100 ohm, two 200 ohm in parallel and 50 ohm in series give 250 ohm} -body {
    set wires [network::wires "Rw0 a b 100\nRw1 b c 200\nRw2 b c 200\nRw3 c d 50"]
    set ohms [network::resistance $wires a d]
    puts [format "  a to d: %.6f ohm" $ohms]
    within $ohms 250.0 1e-9
} -result 1

test network-bridge {an unbalanced bridge, whose deltas no series or parallel step reduces, gives 183/63 ohm} -body {
    set wires [network::wires [join {
        "Rw0 a b 1" "Rw1 a c 2" "Rw2 b c 3" "Rw3 b d 4" "Rw4 c d 5"
        "Cw0 a d 1e-15" "Rw5 e f 7"} \n]]
    set ohms [network::resistance $wires a d]
    puts [format "  a to d: %.6f ohm, hand %.6f ohm" $ohms [expr {183.0 / 63}]]
    within $ohms [expr {183.0 / 63}] 1e-9
} -result 1

test network-continuation {an Rw line continued with + is read whole} -body {
    within [network::resistance [network::wires "Rw0 a b\n+ 12.5\nRw1 b c 7.5"] a c] 20.0 1e-9
} -result 1

test network-missing-node {a node that no Rw line names fails} -body {
    network::resistance [network::wires "Rw0 a b 10"] a x
} -returnCodes error -result {node x is not in the network}

test network-no-path {two nodes with no path of Rw lines between them fail} -body {
    network::resistance [network::wires "Rw0 a b 10\nRw1 c d 10"] a d
} -returnCodes error -result {no resistive path from a to d}

test network-garbled-fields {an Rw line with no value fails} -body {
    network::wires "Rw0 a b 10\nRw1 b c"
} -returnCodes error -result {garbled wire resistor: Rw1 b c}

test network-garbled-value {an Rw line whose value is no number fails} -body {
    network::wires "Rw0 a b 10\nRw1 b c 1x0"
} -returnCodes error -result {garbled wire resistor: Rw1 b c 1x0}

puts "gate_extraction.test: poly and contact resistance from $techfile"

test gate-tech-values {the tech file gives the poly sheet, poly contact and mcon resistances} -body {
    set sheet [tech_ohms {^\s*resist\s+\(allpolynonres\)/active\s+(\d+)\s*$}]
    set contact [tech_ohms {^\s*contact\s+pc,xpc\s+(\d+)\s*$}]
    set mcon [tech_ohms {^\s*contact\s+mcon\s+(\d+)\s*$}]
    puts "  poly $sheet ohm per square, poly contact $contact ohm, mcon $mcon ohm"
    expr {$sheet > 0 && $contact > 0 && $mcon > 0}
} -result 1

puts "gate_extraction.test: drawing the fingers with Magic"

test gate-layout {Magic draws every finger and writes its GDS} -body {
    set started [clock seconds]
    set status [catch {
        exec magic -dnull -noconsole -rcfile $magicrc $layout </dev/null 2>@1
    } output]
    foreach line [split $output \n] {
        if {[string match finger.tcl:* $line]} {
            puts "  $line"
        }
    }
    set problems {}
    if {$status} {
        lappend problems "magic failed: [lindex [split $output \n] end]"
    }
    foreach line [split $output \n] {
        if {[regexp {^(Magic )?[Ee]rror} $line]} {
            lappend problems $line
        }
    }
    foreach cell $cells {
        set gds [file join $drawn $cell.gds]
        if {![file exists $gds] || [file mtime $gds] < $started} {
            lappend problems "no new $cell.gds"
        }
    }
    join $problems \n
} -result {}

puts "gate_extraction.test: signoff extract with parasitics rc"

test gate-extract {signoff extract writes a new RC netlist with Rw lines for every finger} -body {
    if {!$started} {
        error "no layout was drawn in this run"
    }

    # Hold signoff to two cores
    set status [catch {
        exec taskset -c 0,1 signoff extract $config {*}$cells </dev/null 2>@1
    } output]
    regsub {\nchild process exited abnormally$} $output {} output
    foreach line [split $output \n] {
        puts "  $line"
    }
    if {$status} {
        error "signoff extract failed, it printed:\n$output"
    }
    set problems {}
    foreach cell $cells {
        set netlist [file join $root build extracted $cell.spice]
        if {![file exists $netlist] || [file mtime $netlist] < $started} {
            lappend problems "no new build/extracted/$cell.spice"
            continue
        }
        set handle [open $netlist r]
        set wires [network::wires [read $handle]]
        close $handle
        if {![llength $wires]} {
            lappend problems "$cell.spice has no Rw lines"
            continue
        }
        dict set fresh $cell 1
    }
    join $problems \n
} -result {}

puts "gate_extraction.test: extracted gate resistance against the hand value"

# Extracted and hand values of each finger
set extracted [dict create]
set hand [dict create]

foreach cell $cells {
    test gate-bound-$cell "the extracted gate resistance of $cell is at least the hand value" -body {
        set ohms [extracted_gate $cell]
        set value [hand_gate $cell]
        dict set extracted $cell $ohms
        dict set hand $cell $value
        set total [dict get $value total]
        puts [format "  %s: w %.2f um, contacted at %s" $cell [dict get $value width] \
            [expr {[dict get $value ends] == 1 ? "one end" : "both ends"}]]
        puts [format "    extracted %.1f ohm, hand %.1f ohm (distributed %.1f, contacts and leads %.1f)" \
            $ohms $total [dict get $value distributed] [dict get $value series]]
        puts [format "    extracted exceeds the hand value by %.1f ohm, %.1f%%" \
            [expr {$ohms - $total}] [expr {100.0 * ($ohms - $total) / $total}]]
        expr {$ohms >= $total}
    } -result 1
}

puts "gate_extraction.test: scaling with finger width"

test gate-scale-window {the rise from 2.5 to 5 um is at least R_sh dW/(3L) and under twice that} -body {
    set rise [expr {[dict get $extracted finger_wide] - [dict get $extracted finger_one]}]
    set step [expr {[dict get $hand finger_wide width] - [dict get $hand finger_one width]}]
    set length [dict get $hand finger_one length]
    set distributed [expr {$sheet * $step / (3.0 * $length)}]
    set ratio [expr {$rise / $distributed}]
    puts [format "  rise %.1f ohm over %.2f um, hand R_sh dW/(3L) %.1f ohm, ratio %.3f" \
        $rise $step $distributed $ratio]
    expr {$ratio >= 1.0 && $ratio < 2.0}
} -result 1

puts "gate_extraction.test: where Magic places the gate terminal"

test gate-centre-scale {the rise from 2.5 to 5 um equals R_sh dW/(2L) within 1%} -body {
    set rise [expr {[dict get $extracted finger_wide] - [dict get $extracted finger_one]}]
    set step [expr {[dict get $hand finger_wide width] - [dict get $hand finger_one width]}]
    set length [dict get $hand finger_one length]
    set half [expr {$sheet * $step / (2.0 * $length)}]
    puts [format "  rise %.2f ohm, R_sh dW/(2L) %.2f ohm" $rise $half]
    within $rise $half 0.01
} -result 1

test gate-centre-symmetry {a finger contacted at the bottom extracts as one contacted at the top within 0.1%} -body {
    set top [dict get $extracted finger_one]
    set bottom [dict get $extracted finger_bottom]
    puts [format "  top %.3f ohm, bottom %.3f ohm" $top $bottom]
    within $bottom $top 0.001
} -result 1

test gate-centre-both {a finger contacted at both ends extracts as half the one-ended finger within 1%} -body {
    set both [dict get $extracted finger_both]
    set half [expr {[dict get $extracted finger_one] / 2.0}]
    puts [format "  both ends %.2f ohm, half of one end %.2f ohm" $both $half]
    within $both $half 0.01
} -result 1

foreach cell {finger_one finger_bottom finger_wide} {
    test gate-model-$cell "$cell extracts as its licon and mcon and the poly from the contact centre to the channel centre within 0.5%" -body {
        set geometry [finger_geometry $cell]
        set end [lindex [dict get $geometry ends] 0]
        set squares [expr {[dict get $end centre]
            + [dict get $geometry width] / (2.0 * [dict get $geometry length])}]
        set model [expr {$contact + $mcon + $sheet * $squares}]
        set ohms [dict get $extracted $cell]
        puts [format "  %s: extracted %.3f ohm, model %.3f ohm (%.3f squares of poly)" \
            $cell $ohms $model $squares]
        within $ohms $model 0.005
    } -result 1
}

cleanupTests
