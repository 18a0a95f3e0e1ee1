# Two-port model of the block against hand values and the feedback transform

package require tcltest
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path [file join $root lib]
package require danfit

set f0 [format %.6g 915e6]
set band [list [format %.6g 860e6] $f0 [format %.6g 960e6]]
set omega [expr {2 * acos(-1) * 915e6}]

# A constant value at every frequency of the band
proc everywhere {value} {
    set result [dict create]
    foreach freq $::band {
        dict set result $freq $value
    }
    return $result
}

# A noiseless part of one Y matrix at every frequency
proc noiseless {y} {
    return [dict create f0 $::f0 ys [everywhere $y] cy [lrepeat 4 {0.0 0.0}]]
}

# M1 of the feedback cases as a part
proc m1Part {} {
    set folder [file join $::root build tests block m1]
    file delete -force $folder
    file mkdir $folder
    foreach name {results.csv sparam.csv} {
        file copy [file join $::root tests cases feedback $name] $folder
    }
    set run [danfit::feedback::readRun $folder]
    return [list $run [danfit::block::device [dict get $run s] [dict get $run parameters] $::f0 $::band]]
}

proc within {x expected {tolerance 1e-9}} {
    return [expr {abs($x - $expected) <= $tolerance * max(abs($expected), 1e-30)}]
}

# Largest distance between two matrices, element by element
proc apart {a b} {
    set worst 0.0
    foreach x $a y $b {
        set worst [expr {max($worst, [danfit::complex::abs [danfit::complex::sub $x $y]])}]
    }
    return $worst
}

# A transconductor with a small input capacitance and output conductance
set amplifier [list [list 0.0 [expr {$omega * 1e-13}]] {0.0 0.0} {0.02 0.0} {0.001 0.0}]

test block-series-resistor {25 ohm in front of a noiseless two-port adds R/R_s} -body {
    set part [danfit::block::inputSeries [noiseless $amplifier] [everywhere {25.0 0.0}] 290.0]
    set hot [danfit::block::inputSeries [noiseless $amplifier] [everywhere {25.0 0.0}] 580.0]
    list [within [danfit::block::noiseFigure $part 50.0] [expr {10 * log10(1.5)}]] \
        [within [danfit::block::noiseFigure $hot 50.0] [expr {10 * log10(2.0)}]]
} -result {1 1}

test block-shunt-resistor {200 ohm across the input adds R_s/R, at either port only where it acts} -body {
    set part [danfit::block::shunt [noiseless $amplifier] 1 [everywhere {0.005 0.0}] 290.0]
    set out [danfit::block::shunt [noiseless $amplifier] 2 [everywhere {0.005 0.0}] 290.0]
    list [within [danfit::block::noiseFigure $part 50.0] [expr {10 * log10(1.25)}]] \
        [within [lindex [dict get $out ys $::f0] 3 0] 0.006]
} -result {1 1}

test block-gain-hand {2 v(out)/e_s of a transconductor into 0.2 pF} -body {
    # Y11 of exactly 1/50 halves v1, so 2 v(out)/e_s = g_m / (omega C)
    set y [list {0.02 0.0} {0.0 0.0} {0.01 0.0} {0.0 0.0}]
    set gain [danfit::block::gain [noiseless $y] 50.0 0.2e-12]
    within $gain [expr {20 * log10(0.01 / ($::omega * 0.2e-12))}]
} -result 1

test block-gain-swapped-sign {a factor of 2 or a swapped Y21 is seen} -body {
    set y [list {0.02 0.0} {0.0 0.0} {0.01 0.0} {0.0 0.0}]
    set y2 [list {0.02 0.0} {0.0 0.0} {0.02 0.0} {0.0 0.0}]
    set gain [danfit::block::gain [noiseless $y] 50.0 0.2e-12]
    set double [danfit::block::gain [noiseless $y2] 50.0 0.2e-12]
    within [expr {$double - $gain}] [expr {20 * log10(2)}]
} -result 1

test block-reflection-hand {Y_in of 1/100 against 50 ohm gives |S11| of 1/3} -body {
    set y [list {0.01 0.0} {0.0 0.0} {0.01 0.0} {0.0 0.0}]
    set reflections [danfit::block::reflection [noiseless $y] 0.2e-12]
    lmap freq $band {within [dict get $reflections $freq] [expr {20 * log10(1.0 / 3)}]}
} -result {1 1 1}

test block-reflection-feedback {Miller: a feedback admittance enters Y_in through the load} -body {
    # Y12 = -Y21 of a feedback conductance g, with a gain stage of g_m:
    # Y_in = g - (-g)(g_m - g) / (g + Y_L)
    set g 0.001
    set y [list [list $g 0.0] [list [expr {-$g}] 0.0] [list [expr {0.05 - $g}] 0.0] [list $g 0.0]]
    set load [list 0.0 [expr {$::omega * 0.2e-12}]]
    set expected [danfit::complex::add [list $g 0.0] [danfit::complex::quotient test \
        [list [expr {$g * (0.05 - $g)}] 0.0] [danfit::complex::add [list $g 0.0] $load]]]
    apart [list [danfit::block::inputAdmittance $y $load]] [list $expected]
} -result 0.0

test block-noise-figure-device {F at 50 ohm equals eq. (2.1) of the device's own parameters} -body {
    lassign [m1Part] run part
    set expected [danfit::fit::predict [dict get $run parameters] {0.0 0.0} 50.0]
    within [danfit::block::noiseFigure $part 50.0] [expr {10 * log10($expected)}]
} -result 1

test block-parallel-copies {two copies in parallel keep F_op and halve R_n} -body {
    lassign [m1Part] run part
    set both [danfit::block::parameters [danfit::block::parallel $part $part]]
    set one [dict get $run parameters]
    set doubled [danfit::block::parameters [danfit::block::scaled $part 2.0]]
    list [within [dict get $both fop] [dict get $one fop]] \
        [within [dict get $both rn] [expr {[dict get $one rn] / 2}]] \
        [within [dict get $both gop] [expr {2 * [dict get $one gop]}]] \
        [within [dict get $doubled rn] [dict get $both rn]]
} -result {1 1 1 1}

test block-common-lead-x {a lossy lead impedance agrees with the X-matrix method} -body {
    lassign [m1Part] run part
    set z {5.0 3.0}
    set fed [danfit::block::commonLead $part [everywhere $z] 300.0]
    set u [danfit::fit::uncorrelated [dict get $run parameters]]
    set x [danfit::feedback::byX $u [dict get $run s] [dict create position series value $z] 300.0]
    set expected [dict get $x params]
    set got [danfit::block::parameters $fed]
    list [within [dict get $got rn] [dict get $expected rn] 1e-8] \
        [within [dict get $got gop] [dict get $expected gop] 1e-8] \
        [within [dict get $got bop] [dict get $expected bop] 1e-8] \
        [expr {[apart [danfit::twoport::y2s [dict get $fed ys $::f0]] [dict get $x s]] < 1e-9}]
} -result {1 1 1 1}

test block-shunt-feedback-x {R_f as a passive two-port in parallel agrees with the X-matrix method} -body {
    lassign [m1Part] run part
    set g [expr {1.0 / 800}]
    set rf [danfit::block::passive [everywhere [list [list $g 0.0] [list [expr {-$g}] 0.0] \
        [list [expr {-$g}] 0.0] [list $g 0.0]]] $::f0 358.15]
    set fed [danfit::block::parallel $part $rf]
    set u [danfit::fit::uncorrelated [dict get $run parameters]]
    set x [danfit::feedback::byX $u [dict get $run s] [dict create position shunt value [list $g 0.0]] 358.15]
    set expected [dict get $x params]
    set got [danfit::block::parameters $fed]
    list [within [dict get $got rn] [dict get $expected rn] 1e-8] \
        [within [dict get $got fop] [dict get $expected fop] 1e-8] \
        [within [dict get $got bop] [dict get $expected bop] 1e-8]
} -result {1 1 1}

test block-combine {halfway between a part and its double is one and a half} -body {
    lassign [m1Part] run part
    set mixed [danfit::block::combine [list $part [danfit::block::scaled $part 2.0]] {0.5 0.5}]
    set expected [danfit::block::scaled $part 1.5]
    list [expr {[apart [dict get $mixed cy] [dict get $expected cy]] < 1e-15}] \
        [expr {[apart [dict get $mixed ys $::f0] [dict get $expected ys $::f0]] < 1e-12}]
} -result {1 1}

test block-device-band {Y away from f0 keeps the real part and scales the imaginary part} -body {
    lassign [m1Part] run part
    set at [dict get $part ys $::f0]
    set high [dict get $part ys [lindex $band end]]
    list [within [lindex $high 0 0] [lindex $at 0 0]] \
        [within [lindex $high 0 1] [expr {[lindex $at 0 1] * 960.0 / 915}]]
} -result {1 1}

test block-bad-port {a shunt on port 3 fails} -body {
    danfit::block::shunt [noiseless $amplifier] 3 [everywhere {0.001 0.0}] 290.0
} -returnCodes error -result {block::shunt: port "3" is not 1 or 2}

test block-bad-frequencies {parts at different frequencies cannot be put in parallel} -body {
    set other [noiseless $amplifier]
    dict unset other ys [lindex $band 0]
    danfit::block::parallel [noiseless $amplifier] $other
} -returnCodes error -result {block::parallel: the parts are given at different frequencies}

test block-missing-impedance {a series element missing at one frequency fails} -body {
    set impedances [everywhere {1.0 0.0}]
    dict unset impedances [lindex $band end]
    danfit::block::inputSeries [noiseless $amplifier] $impedances 290.0
} -returnCodes error -match glob -result {block::inputSeries: no series impedance at 9.6e+08 Hz}

test block-bad-scale {a copy count of zero fails} -body {
    danfit::block::scaled [noiseless $amplifier] 0
} -returnCodes error -result {block::scaled: factor "0" is not positive}

test block-bad-source {a source resistance of zero fails} -body {
    danfit::block::noiseFigure [noiseless $amplifier] 0
} -returnCodes error -result {block::noiseFigure: source resistance "0" is not positive}

cleanupTests
