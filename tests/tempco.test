# Body tempco of res_xhigh_po in the bench runner

package require tcltest
namespace import ::tcltest::*
source [file join [file dirname [file normalize [info script]]] benchdeck.tcl]
source [file join $benchdeck::root benches lna run.tcl]

set runs [file join $benchdeck::root build tests tempco]

# True when a value lies within a percentage of the expected one
proc within_percent {value expected percent} {
    foreach number [list $value $expected $percent] {
        if {![string is double -strict $number]} {
            error "not a number: $number"
        }
    }
    return [expr {abs($value - $expected) <= abs($expected) * $percent / 100.0}]
}

# The l written into the one res_xhigh_po line of a rewritten netlist
proc written_length {netlist} {
    set line [lsearch -inline -regexp [split $netlist \n] {sky130_fd_pr__res_xhigh_po}]
    if {![regexp {\sl=(\S+)} $line -> value]} {
        error "no l in \"$line\""
    }
    return $value
}

puts "tempco.test: rewrite of the res_xhigh_po length on netlist text"

test tempco-scale {the body scale is 1.172 at -40 C and 0.862 at 85 C} -body {
    set cold [benchrun::bodyScale -40]
    set hot [benchrun::bodyScale 85]
    puts [format "  k(-40) %.5f, k(85) %.5f" $cold $hot]
    list [benchdeck::agree $cold 1.172 0.0005] [benchdeck::agree $hot 0.862 0.0005]
} -result {1 1}

test tempco-schematic-form {the schematic R_f and R_B get their body length scaled as an expression} -body {
    set netlist [join [list \
        "XM1 rfout gn vss vss sky130_fd_pr__nfet_01v8 w={m1_w} l={m1_l} nf={m1_nf}" \
        "XRf rfout gn vss sky130_fd_pr__res_xhigh_po w={rf_w} l={rf_l}" \
        "XRB ibias gp vss sky130_fd_pr__res_xhigh_po w={rb_w} l={rb_l}"] \n]
    lassign [benchrun::correctLengths $netlist 0.86152] text count
    puts "  $count rewritten"
    list $count {*}[split $text \n]
} -result [list 2 \
    "XM1 rfout gn vss vss sky130_fd_pr__nfet_01v8 w={m1_w} l={m1_l} nf={m1_nf}" \
    "XRf rfout gn vss sky130_fd_pr__res_xhigh_po w={rf_w} l={0.0592+(rf_l-0.0592)*0.86152}" \
    "XRB ibias gp vss sky130_fd_pr__res_xhigh_po w={rb_w} l={0.0592+(rb_l-0.0592)*0.86152}"]

test tempco-extracted-form {the width-coded R_f gets its body length scaled as a number} -body {
    set netlist [join [list \
        "X4 rfout__label7xt187 gn__label0xt94 vss__label6xt177 vss__label6xt176 sky130_fd_pr__nfet_01v8 ad=0.4125 pd=2.83 as=0.4125 ps=2.83 w=2.5 l=0.15" \
        "X389 rfout__label7xt75 gn__label0xt0 vss__label6xt0 sky130_fd_pr__res_xhigh_po_2p85 l=0.7" \
        "Rw42 gn__label0xn52 gn__label0xt94 1245.73"] \n]
    set scale [benchrun::bodyScale -40]
    lassign [benchrun::correctLengths $netlist $scale] text count
    set lines [split $text \n]
    set length [written_length $text]
    set hand [expr {0.0592 + (0.7 - 0.0592) * (1 + 2.47e-3 * 65 + 2.7e-6 * 65 ** 2)}]
    puts [format "  l %s, hand %.6f" $length $hand]
    list $count [benchdeck::agree $length $hand 1e-6] \
        [string equal [lindex $lines 0] [lindex [split $netlist \n] 0]] \
        [string equal [lindex $lines 2] [lindex [split $netlist \n] 2]] \
        [string match "X389 * sky130_fd_pr__res_xhigh_po_2p85 l=*" [lindex $lines 1]]
} -result {1 1 1 1 1}

test tempco-garbled-length {a res_xhigh_po with an l that is not a number or an expression fails} -body {
    benchrun::correctLengths "X389 a b c sky130_fd_pr__res_xhigh_po_2p85 l=0.7u" 0.9
} -returnCodes error -match glob -result {garbled l "0.7u"*}

test tempco-missing-length {a res_xhigh_po without an l fails} -body {
    benchrun::correctLengths "X389 a b c sky130_fd_pr__res_xhigh_po_2p85 mult=1" 0.9
} -returnCodes error -match glob -result {no single l in *}

test tempco-no-instance {a netlist without res_xhigh_po is left as it is} -body {
    set netlist [join [list \
        ".subckt lna vdd vss rfin rfout en fc ibias" \
        "Rterm rfin gn 50 l=3" \
        ".ends"] \n]
    lassign [benchrun::correctLengths $netlist 0.9] text count
    list $count [string equal $text $netlist]
} -result {0 1}

puts "tempco.test: R_f alone through the rewrite against the model's formulas"

# R_f from the model's head and body formulas at the kit's tt values
# (sheet 2000 ohm, sw_polycd 0, sw_poly_head_res 1), with its tempcos
proc hand_resistance {width length temp} {
    set sheet 2000.0
    set delta [expr {$temp - 25.0}]
    set weff [expr {$width - 0.056 - 0.0672 * max(0.69 - $width, 0)}]
    set tc1 [expr {-1.47e-3 - 5e-7 * $sheet}]
    set body [expr {$sheet * ($length - 0.0592) / $weff * (1 + $tc1 * $delta + 2.7e-6 * $delta ** 2)}]
    set head [expr {188.2 / ($weff + 1.41) * (1 - 4.3e-4 * $delta - 1.3e-5 * $delta ** 2)}]
    return [expr {$body + 2 * $head}]
}

# DC resistance of one res_xhigh_po line, rewritten or as the kit models it
proc simulated_resistance {name line temp corrected} {
    global runs
    if {$corrected} {
        set line [lindex [benchrun::correctLengths $line [benchrun::bodyScale $temp]] 0]
    }
    set deck [join [concat \
        [list "R_f tempco check"] \
        [benchdeck::header tt $temp 1.8] \
        [list ".param rf_w = 2.85 rf_l = 0.70" \
            $line \
            "Iprobe 0 rfout dc 1u" \
            ".control" "op" "let r_dc = v(rfout) / 1u" "print r_dc" ".endc" ".end"]] \n]
    set output [benchdeck::simulate $deck [file join $runs $name]]
    return [benchdeck::value $output r_dc]
}

set forms {
    schematic {XRf rfout 0 0 sky130_fd_pr__res_xhigh_po w={rf_w} l={rf_l}}
    extracted {X389 rfout 0 0 sky130_fd_pr__res_xhigh_po_2p85 l=0.7}
}

foreach {form line} $forms {
    foreach temp {-40 85} {
        test rf-tempco-$form-$temp "the $form R_f through the rewrite is within 1% of the model's formulas at $temp C" -body {
            set simulated [simulated_resistance $form$temp $line $temp 1]
            set hand [hand_resistance 2.85 0.70 $temp]
            puts [format "  %s, %s C: %.2f ohm, hand %.2f ohm, %+.3f%%" $form $temp \
                $simulated $hand [expr {100 * ($simulated / $hand - 1)}]]
            within_percent $simulated $hand 1
        } -result 1
    }
}

test rf-tempco-past-one-percent {a value 1.1% above the hand value fails the 1% comparison} -body {
    set hand [hand_resistance 2.85 0.70 85]
    list [within_percent [expr {1.011 * $hand}] $hand 1] [within_percent [expr {0.989 * $hand}] $hand 1]
} -result {0 0}

test rf-kit-off-cold {the kit's R_f without the rewrite is more than 1% off at -40 C} -body {
    set simulated [simulated_resistance kit-40 [dict get $forms schematic] -40 0]
    set hand [hand_resistance 2.85 0.70 -40]
    puts [format "  kit model at -40 C: %.2f ohm, hand %.2f ohm, %+.2f%%" \
        $simulated $hand [expr {100 * ($simulated / $hand - 1)}]]
    within_percent $simulated $hand 1
} -result 0

cleanupTests
