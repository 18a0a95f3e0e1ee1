# Figures of the block's benches on stand-in networks

package require tcltest
namespace import ::tcltest::*
source [file join [file dirname [file normalize [info script]]] benchdeck.tcl]

set runs [file join $benchdeck::root build tests benches]

# An amplifier stand-in: a given input network, a VCVS to the output
proc amplifier {input gain} {
    return [benchdeck::stand_in $input "Eout rfout vss rfin vss $gain" "Rbias vdd ibias 1k"]
}

# Run the ac bench at tt, 27 C, 1.8 V on a stand-in
proc ac_figures {name input gain} {
    global runs
    set deck [benchdeck::assemble [benchdeck::read benches/lna/ac.sp] tt 27 1.8 \
        [amplifier $input $gain]]
    set output [benchdeck::simulate $deck [file join $runs $name]]
    set s11 [benchdeck::value $output s11_max_db]
    set gain [benchdeck::value $output gain_db]
    puts [format "  %s: s11_max_db %.4f, gain_db %.4f" $name $s11 $gain]
    return [list $s11 $gain]
}

# |S11| in dB of a load Z = R + jX against 50 ohm
proc s11_db {resistance reactance} {
    set numerator [expr {hypot($resistance - 50.0, $reactance)}]
    set denominator [expr {hypot($resistance + 50.0, $reactance)}]
    return [expr {20 * log10($numerator / $denominator)}]
}

puts "benches.test: ac bench against hand calculations"

test ac-resistive {100 ohm input and a VCVS of 5 give S11 -9.54 dB and gain 16.48 dB} -body {
    lassign [ac_figures resistive "Rin rfin vss 100" 5] s11 gain
    set expected_gain [expr {20 * log10(2 * 5 * 100.0 / 150.0)}]
    list [benchdeck::agree $s11 [s11_db 100 0] 0.01] [benchdeck::agree $gain $expected_gain 0.01]
} -result {1 1}

test ac-worst-high {a series inductor makes S11 worst at 960 MHz} -body {
    lassign [ac_figures inductive "Rin rfin x 50\nLin x vss 10n" 1] s11
    set pi [expr {acos(-1)}]
    set high [s11_db 50 [expr {2 * $pi * 960e6 * 10e-9}]]
    set low [s11_db 50 [expr {2 * $pi * 860e6 * 10e-9}]]
    puts [format "  hand: %.4f dB at 960 MHz, %.4f dB at 860 MHz" $high $low]
    benchdeck::agree $s11 $high 0.01
} -result 1

test ac-worst-low {a series capacitor makes S11 worst at 860 MHz} -body {
    lassign [ac_figures capacitive "Rin rfin x 50\nCin x vss 3p" 1] s11
    set pi [expr {acos(-1)}]
    set low [s11_db 50 [expr {-1 / (2 * $pi * 860e6 * 3e-12)}]]
    set high [s11_db 50 [expr {-1 / (2 * $pi * 960e6 * 3e-12)}]]
    puts [format "  hand: %.4f dB at 860 MHz, %.4f dB at 960 MHz" $low $high]
    benchdeck::agree $s11 $low 0.01
} -result 1

test ac-grid-only {a short to vss at 865 MHz, between two points of the 10 MHz grid, is not counted} -body {
    set pi [expr {acos(-1)}]
    set capacitance 0.01e-12
    set inductance [expr {1 / ((2 * $pi * 865e6) ** 2 * $capacitance)}]
    lassign [ac_figures notch "Rin rfin vss 50\nLs rfin x $inductance\nCs x y $capacitance\nRloss y vss 1" 1] s11

    # Hand S11 of 50 ohm beside the series LC and 1 ohm, worst on the grid
    set worst -1e9
    for {set k 0} {$k <= 10} {incr k} {
        set omega [expr {2 * $pi * (860e6 + 10e6 * $k)}]
        set x [expr {$omega * $inductance - 1 / ($omega * $capacitance)}]
        set conductance [expr {1 / 50.0 + 1 / (1 + $x * $x)}]
        set susceptance [expr {-$x / (1 + $x * $x)}]
        set squared [expr {$conductance ** 2 + $susceptance ** 2}]
        set worst [expr {max($worst, [s11_db [expr {$conductance / $squared}] [expr {-$susceptance / $squared}]])}]
    }
    set notch [s11_db [expr {50.0 / 51.0}] 0]
    puts [format "  hand: worst %.4f dB on the grid, %.4f dB at 865 MHz" $worst $notch]
    list [benchdeck::agree $s11 $worst 0.01] [expr {$s11 < -10.0}]
} -result {1 1}

puts "benches.test: dc bench against a hand calculation"

# Run the dc bench once on a stand-in whose 1 kohm switched load takes
# exactly 1.8 mA and whose bias switch carries the pin current
set cells [benchdeck::stand_in \
    "Sload vdd vss en vss switch" \
    "Sbias vdd ibias en vss switch" \
    "Rin rfin vss 50" \
    "Rout rfout vss 1k" \
    ".model switch sw vt=0.9 vh=0.1 ron=1k roff=1e12"]
set deck [benchdeck::assemble [benchdeck::read benches/lna/dc.sp] tt 27 1.8 $cells]
set dcOutput [benchdeck::simulate $deck [file join $runs dc]]

test dc-currents {a 1 kohm switched load gives 1.8 mA plus the 0.1 mA bias, and picoamperes off} -body {
    set idd [benchdeck::value $dcOutput idd_ma]
    set ioff [benchdeck::value $dcOutput ioff_ua]
    puts [format "  idd_ma %.5f (hand 1.9), ioff_ua %.3e (hand 3.6e-06)" $idd $ioff]
    list [benchdeck::agree $idd 1.9 0.01] [benchdeck::agree $ioff 3.6e-6 0.2e-6]
} -result {1 1}

test dc-mirror-ratio {the mirror ratio is the load current over the pin current} -body {
    set ratio [benchdeck::value $dcOutput mirror_ratio]
    set pin [benchdeck::value $dcOutput ipin_ua]
    set hand [expr {1800.0 / $pin}]
    puts [format "  mirror_ratio %.5f, hand 1800 uA / %.4f uA = %.5f" $ratio $pin $hand]
    list [benchdeck::agree $pin 100 5] [benchdeck::agree $ratio $hand [expr {0.001 * $hand}]]
} -result {1 1}

puts "benches.test: noise bench against a hand calculation"

# A matched noisy 50 ohm input gives F = 1 + T / 290 at the circuit temperature
foreach temp {27 85} {
    test noise-matched-$temp "a 50 ohm termination at $temp C gives F = 1 + T/290" -body {
        set cells [amplifier "Rterm rfin gn 50\nVgn gn vss 0" 5]
        set deck [benchdeck::assemble [benchdeck::read benches/lna/noise.sp] tt $temp 1.8 $cells]
        set output [benchdeck::simulate $deck [file join $runs noise-$temp]]
        set nf [benchdeck::value $output nf_db]
        set hand [expr {10 * log10(1 + ($temp + 273.15) / 290.0)}]
        puts [format "  %s C: nf_db %.4f, hand %.4f" $temp $nf $hand]
        benchdeck::agree $nf $hand 0.01
    } -result 1
}

cleanupTests
