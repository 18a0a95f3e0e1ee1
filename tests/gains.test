# Gains, stability and the .sp reader against hand values

package require tcltest
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path [file join $root lib]
package require danfit

set runs [file join $root build tests gains]
file delete -force $runs
file mkdir $runs

# True when a number lies within a relative tolerance of a hand value
proc near {value expected {tolerance 1e-9}} {
    return [expr {abs($value - $expected) <= $tolerance * abs($expected)}]
}

# A stable device with real S: S11 0.5, S12 0.05, S21 2, S22 0.4.
# Delta = 0.2 - 0.1 = 0.1 and K = (1 - 0.25 - 0.16 + 0.01) / (2 x 0.1) = 3.
set stable {{0.5 0} {0.05 0} {2 0} {0.4 0}}

# A device with K below 1: S11 0.9, S12 0.2, S21 3, S22 0.8.
# Delta = 0.72 - 0.6 = 0.12 and K = (1 - 0.81 - 0.64 + 0.0144) / 1.2 = -0.363.
set risky {{0.9 0} {0.2 0} {3 0} {0.8 0}}

# Noise parameters for the cases: F_op 1.5, R_n 10 ohm, Gamma_op 0.5
set noisy {fop 1.5 rn 10.0 gop 0.00666666666666667 bop 0.0}

puts "gains.test: (2-3), (2-4), K, U and the cases from small S matrices"

test gains-transducer {(2-3) at Gamma_1 0.2 and Gamma_2 -0.1 by hand} -body {
    # (1 - 0.1)(1 + 0.04) - (0.2)(-0.1)(0.05)(2) = 0.938, so
    # G = 4 (1 - 0.04)(1 - 0.01) / 0.938^2 = 3.8016 / 0.879844 = 4.320766
    set g [danfit::gains::transducer $stable {0.2 0} {-0.1 0}]
    puts [format "  (2-3) %.9f" $g]
    near $g [expr {3.8016 / 0.879844}]
} -result 1

test gains-unilateral {(2-4) at the same pair by hand} -body {
    # 4 x (0.96 / 0.81) x (0.99 / 1.0816) = 4.339250
    set g [danfit::gains::unilateral $stable {0.2 0} {-0.1 0}]
    puts [format "  (2-4) %.9f" $g]
    near $g [expr {4 * 0.96 / 0.81 * 0.99 / 1.0816}]
} -result 1

test gains-reflections {Gamma_in and Gamma_out by hand} -body {
    # 0.5 + 0.1 x (-0.1) / 1.04 and 0.4 + 0.1 x 0.2 / 0.9
    list [near [danfit::complex::re [danfit::gains::gammaIn $stable {-0.1 0}]] [expr {0.5 - 0.01 / 1.04}]] \
        [near [danfit::complex::re [danfit::gains::gammaOut $stable {0.2 0}]] [expr {0.4 + 0.02 / 0.9}]]
} -result {1 1}

test gains-stability {K, |Delta|, U and the maximum available gain by hand} -body {
    set k [danfit::gains::rollett $stable]
    set u [danfit::gains::merit $stable]
    set maximum [danfit::gains::maximum $stable]
    puts [format "  K %.6f, U %.6f, MAG %.6f" $k $u [dict get $maximum gain]]
    # U = 0.5 x 0.05 x 2 x 0.4 / (0.75 x 0.84), MAG = 40 (3 - sqrt 8)
    list [near $k 3.0] [near [danfit::complex::abs [danfit::gains::delta $stable]] 0.1] \
        [near $u [expr {0.02 / 0.63}]] [dict get $maximum kind] \
        [near [dict get $maximum gain] [expr {40 * (3 - sqrt(8))}]]
} -result {1 1 1 available 1}

test gains-match {K above 1: (2.8) is |S21|^2 / ((1 - |S11|^2)(1 - |S22|^2)) beside the exact (2-3)} -body {
    set case [danfit::gains::gainMatch $stable $noisy]
    # 4 / (0.75 x 0.84), and (2-3) = 2.52 / (0.63 - 0.02)^2
    puts [format "  (2.8) %.6f, (2-3) %.6f, |Gamma_in| %.4f, |Gamma_out| %.4f" \
        [dict get $case unilateral] [dict get $case exact] [dict get $case gamma_in] [dict get $case gamma_out]]
    list [dict get $case defined] [dict get $case stable] \
        [near [dict get $case unilateral] [expr {4 / 0.63}]] \
        [near [dict get $case exact] [expr {2.52 / 0.61 ** 2}]]
} -result {1 1 1 1}

test gains-match-noise {(2.9) is eq. (2.1) at Gamma_1 = S11*, not at S11} -body {
    # S11 0.3+0.4j gives K = (1 - 0.25 - 0.16 + 0.026) / 0.2 = 3.08. With
    # Gamma_op 0.3+0.4j, |S11* - Gamma_op|^2 = 0.64, so
    # F = 1.5 + 4 x 0.2 x 0.64 / ((1 - 0.25) x 1.85) = 1.5 + 0.512 / 1.3875
    set device {{0.3 0.4} {0.05 0} {2 0} {0.4 0}}
    set parameters {fop 1.5 rn 10.0 gop 0.008108108108108108 bop -0.008648648648648649}
    set case [danfit::gains::gainMatch $device $parameters]
    puts [format "  K %.4f, F %.6f" [danfit::gains::rollett $device] [dict get $case factor]]
    list [near [danfit::gains::rollett $device] 3.08] [near [dict get $case factor] [expr {1.5 + 0.512 / 1.3875}]]
} -result {1 1}

test gains-k-edge {K just above 1 defines (2.8), and K just below does not} -body {
    # With S11 0.5, S21 2, S22 0.4, K = (0.63 - 0.8 S12 + 4 S12^2) / (4 S12),
    # which is 1 at S12 = 0.15
    set above [danfit::gains::gainMatch {{0.5 0} {0.1499 0} {2 0} {0.4 0}} $noisy]
    set below [danfit::gains::gainMatch {{0.5 0} {0.1501 0} {2 0} {0.4 0}} $noisy]
    list [dict get $above defined] [dict get $below defined] [dict get $below reason]
} -result {1 0 {K 0.9994 is below 1}}

test gains-unstable-edge {|Gamma_out| just below 1 is stable and just above is not} -body {
    # With S12 = 0, Gamma_out is S22 whatever the source
    set below [danfit::gains::at {{0.5 0} {0 0} {2 0} {0.9999 0}} {0 0} {0 0}]
    set above [danfit::gains::at {{0.5 0} {0 0} {2 0} {1.0001 0}} {0 0} {0 0}]
    list [dict get $below stable] [near [dict get $below exact] 4.0] \
        [dict get $above stable] [dict get $above exact]
} -result {1 1 0 {}}

test gains-passive-edge {a termination of |Gamma| 0.9999 is taken} -body {
    expr {[danfit::gains::transducer $stable {0 0.9999} {0 0}] > 0}
} -result 1

test gains-k-below-1 {K below 1: (2.8) is not defined and gives no number} -body {
    set case [danfit::gains::gainMatch $risky $noisy]
    puts "  [dict get $case reason]"
    list [dict get $case defined] [dict exists $case unilateral] [dict get $case reason] \
        [dict get [danfit::gains::maximum $risky] kind] \
        [near [dict get [danfit::gains::maximum $risky] gain] 15.0]
} -result {0 0 {K -0.363 is below 1} stable 1}

test gains-unstable {a termination that makes |Gamma_out| above 1 has no gain} -body {
    # Gamma_out = 0.8 + 0.6 x 0.9 / (1 - 0.81) = 3.64
    set at [danfit::gains::at $risky {0.9 0} {0 0}]
    list [dict get $at stable] [near [dict get $at gamma_out] [expr {0.8 + 0.54 / 0.19}]] \
        [dict get $at exact] [dict get $at unilateral]
} -result {0 1 {} {}}

test gains-noise-match {(2.10) beside (2-3) and (2.11) at Gamma_op 0.5 and S22*} -body {
    set case [danfit::gains::noiseMatch $stable $noisy]
    # (2.10) = 4 (1 - 0.25) / ((1 - 0.25)^2 (1 - 0.16)) = 4 / (0.75 x 0.84)
    list [near [dict get $case unilateral] [expr {4 / 0.63}]] \
        [near [dict get $case factor] 1.5] [dict get $case stable]
} -result {1 1 1}

test gains-passive {a termination of |Gamma| 1 or more fails} -body {
    danfit::gains::transducer $stable {1.0 0} {0 0}
} -returnCodes error -match glob -result {gains::transducer: |Gamma| 1 is not below 1*}

test gains-garbled-matrix {a garbled S matrix fails} -body {
    danfit::gains::rollett {{0.5 0} {x 0} {2 0}}
} -returnCodes error -match glob -result {gains::rollett: S is not a 2 by 2 complex matrix}

test gains-ac {the power gain of a terminated run by hand} -body {
    # 50 ohm both sides and half the EMF across the load is 0 dB, and
    # 4 x 100 x Re(1/(25 - 25j)) x |0.3 + 0.1j|^2 = 400 x 0.02 x 0.1 = 0.8
    list [near [danfit::gains::acGain {50 0} {50 0} {0.5 0}] 1.0] \
        [near [danfit::gains::acGain {100 50} {25 -25} {0.3 0.1}] 0.8]
} -result {1 1}

test gains-judge-limit {0.2999 dB passes and 0.3001 dB fails, of either sign} -body {
    set rows [list {name a error_db 0.1} {name b error_db 0.2999}]
    set over [list {name a error_db 0.1} {name b error_db 0.3001}]
    set under [list {name a error_db -0.3001} {name b error_db 0.1}]
    list [danfit::extract::within $rows 0.3] [danfit::extract::within $over 0.3] \
        [danfit::extract::within $under 0.3]
} -result {1 0 0}

test gains-judge-unstable {an unstable pair is left out of the judged rows} -body {
    set rows [list {name a stable 1 error_db 0.1} {name b stable 0}]
    lmap row [danfit::gains::judged $rows] {dict get $row name}
} -result a

# Values of a .sp run of the stable device, as the log prints them
proc spLog {args} {
    set matrices [dict create s $::stable y [danfit::twoport::s2y $::stable] z [danfit::twoport::s2z $::stable]]
    set lines {}
    dict for {matrix values} $matrices {
        foreach element {1_1 1_2 2_1 2_2} value $values {
            lappend lines "sp_${matrix}_${element}_re = [lindex $value 0]" \
                "sp_${matrix}_${element}_im = [lindex $value 1]"
        }
    }
    lappend lines "sp_sopt_re = 0.5" "sp_sopt_im = 0" "sp_spice_nfmin = 1" \
        "sp_spice_rn = 10" "sp_spice_nf = 2"
    foreach {pattern replacement} $args {
        set lines [lmap line $lines {regsub $pattern $line $replacement}]
    }
    return [danfit::session::values [join $lines \n]]
}

test gains-sp-read {the .sp reader gives back S and converts ABCD} -body {
    set sparam [danfit::sparam::read [spLog] sp]
    list [danfit::twoport::difference [dict get $sparam s] $stable] \
        [expr {[danfit::twoport::difference [danfit::twoport::abcd2s [dict get $sparam abcd]] $stable] < 1e-12}]
} -result {0.0 1}

test gains-sp-missing {a missing .sp line fails} -body {
    danfit::sparam::read [spLog {^sp_s_2_1_im = .*$} {}] sp
} -returnCodes error -result {ngspice printed no "sp_s_2_1_im" line}

test gains-sp-garbled {a garbled .sp line fails} -body {
    danfit::sparam::read [spLog {^(sp_s_1_1_re) = .*$} {\1 = nan}] sp
} -returnCodes error -result {ngspice printed a garbled "sp_s_1_1_re = nan" line}

test gains-sp-ports {a Y that does not belong to S fails} -body {
    danfit::sparam::read [spLog {^(sp_y_1_1_re) = .*$} {\1 = 0.5}] sp
} -returnCodes error -match glob -result {ngspice's Y differs from the one converted from its S by *}

test gains-ac-missing {a missing .ac line fails} -body {
    danfit::gains::readAc [danfit::session::values "t1_vl_re = 0.1\nt1_vl_im = 0"] 2
} -returnCodes error -result {ngspice printed no "t2_vl_re" line}

# Write a terminations file and read it back
proc terminations {text} {
    set path [file join $::runs terminations.txt]
    set channel [open $path w]
    puts $channel $text
    close $channel
    return [danfit::gains::readTerminations $path]
}

test gains-terminations {a terminations file gives Gamma_1 and Gamma_2 against 50 ohm} -body {
    # 30 - j40 ohm is exactly -0.5j
    set pair [lindex [terminations "# source, then load\npair 50 0 30 -40"] 0]
    list [dict get $pair name] [danfit::complex::format [dict get $pair gamma1]] \
        [danfit::complex::format [dict get $pair gamma2]]
} -result {pair 0+0j 0-0.5j}

test gains-terminations-garbled {a garbled terminations line fails} -body {
    terminations "a 50 0 50 0\nb 50 zero 50 0"
} -returnCodes error -match glob -result {garbled line 2 of *}

test gains-terminations-infinite {an infinite or quoted number fails as a garbled line} -body {
    list [catch {terminations "a 50 Inf 50 0"} one] [string match {garbled line 1 of *} $one] \
        [catch {terminations "a \"50 0 50 0"} two] [string match {garbled line 1 of *} $two]
} -result {1 1 1 1}

test gains-terminations-short {a line of four fields fails} -body {
    terminations "a 50 0 50"
} -returnCodes error -match glob -result {garbled line 1 of *}

test gains-terminations-negative {a source resistance of 0 fails} -body {
    terminations "a 0 10 50 0"
} -returnCodes error -match glob -result {line 1 of *: R1 and R2 must be positive}

test gains-terminations-missing {a missing terminations file fails} -body {
    danfit::gains::readTerminations [file join $runs none.txt]
} -returnCodes error -match glob -result {no terminations file *}

cleanupTests
