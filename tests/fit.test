# Noise-parameter fits of danfit

package require tcltest
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root lib danfit complex.tcl]
source [file join $root lib danfit fit.tcl]

# Noise parameters of the synthetic cases
set m1 {fop 1.35 rn 28.0 gop 0.09e-3 bop -2.4e-3}
set device {fop 1.2 rn 250.0 gop 0.006e-3 bop -0.3e-3}
set physical {fop 1.35 rn 28.0 gop 4e-3 bop -2.4e-3}

# True when a value lies within a relative tolerance of the expected one
proc within {value expected relative} {
    return [expr {abs($value - $expected) <= $relative * abs($expected)}]
}

# Draw the next number of a fixed linear congruential sequence, in [0, 1)
proc draw {seedName} {
    upvar 1 $seedName seed
    set seed [expr {(1103515245 * $seed + 12345) % 2147483648}]
    return [expr {$seed / 2147483648.0}]
}

# A 9 x 9 grid of eq. (2-5) around a centre, G_s log-spaced over a ratio of
# 2.2 each way and B_s linear over a span each way, F scaled by 1 + noise u
# with u drawn evenly from [-1, 1)
proc synthetic_grid {params gcentre bcentre bspan {noise 0.0}} {
    dict with params {}
    set seed 20250915
    set points [list]
    for {set i -4} {$i <= 4} {incr i} {
        set g [expr {$gcentre * 2.2 ** ($i / 4.0)}]
        for {set j -4} {$j <= 4} {incr j} {
            set b [expr {$bcentre + $bspan * $j / 4.0}]
            set f [expr {$fop + $rn / $g * (($g - $gop) ** 2 + ($b - $bop) ** 2)}]
            set f [expr {$f * (1 + $noise * (2 * [draw seed] - 1))}]
            lappend points [list $g $b $f]
        }
    }
    return $points
}

# Put a list in a fixed shuffled order
proc shuffled {items} {
    set seed 7
    for {set i [expr {[llength $items] - 1}]} {$i > 0} {incr i -1} {
        set j [expr {int([draw seed] * ($i + 1))}]
        set item [lindex $items $i]
        lset items $i [lindex $items $j]
        lset items $j $item
    }
    return $items
}

# List the parameters of a fit that miss the expected ones
proc misses {result expected relative} {
    set missed [list]
    foreach key {fop rn gop bop} {
        set value [dict get $result $key]
        if {![within $value [dict get $expected $key] $relative]} {
            lappend missed $key $value
        }
    }
    return $missed
}

# Print the parameters of a fit on one line
proc report {name result} {
    dict with result {}
    puts [format "  %-9s F_op %.9f R_n %.6f G_op %.6e B_op %.6e residual %.2e dB, max %.2e dB" \
        $name $fop $rn $gop $bop $residual_db $residual_max_db]
}

# Run both fits on a grid and list what misses, fit by fit
proc both_fits {points expected relative} {
    set missed [list]
    foreach name {reference linear} {
        set result [danfit::fit::$name $points]
        report $name $result
        lappend missed $name [misses $result $expected $relative] \
            [expr {[dict get $result residual_max_db] < 1e-6}]
    }
    return $missed
}

puts "fit.test: the solver and least squares on hand systems"

test fit-solve-hand {2x + y = 3, x + 3y = 5 gives 0.8 and 1.4, with a pivot swap} -body {
    lassign [danfit::fit::solve {{2 1} {1 3}} {3 5}] x y
    lassign [danfit::fit::solve {{0 1} {1 0}} {2 3}] u v
    list [within $x 0.8 1e-15] [within $y 1.4 1e-15] $u $v
} -result {1 1 3.0 2.0}

test fit-solve-singular {a singular system fails} -body {
    danfit::fit::solve {{1 2} {2 4}} {1 2}
} -returnCodes error -result {danfit: fit::solve: singular system}

test fit-solve-garbled {a matrix entry that is not a number fails} -body {
    danfit::fit::solve {{1 x} {2 4}} {1 2}
} -returnCodes error -match glob -result {danfit: fit::solve: matrix entry "x" *}

test fit-least-squares-line {the line through (0, 1), (1, 3), (2, 5) and (3, 7) is 2x + 1} -body {
    lassign [danfit::fit::leastSquares {{0 1} {1 1} {2 1} {3 1}} {1 3 5 7}] slope intercept
    list [within $slope 2 1e-14] [within $intercept 1 1e-14]
} -result {1 1}

puts "fit.test: eq. (2-5) and eq. (2.1) against hand values"

# Hand values for F_op 1.35, R_n 28 ohm, G_op 0.09 mS, B_op -2.4 mS.
# At Y_s = 1 mS + j0:
#   x = ((1e-3 - 0.09e-3)^2 + (0 + 2.4e-3)^2) / 1e-3
#     = (0.8281e-6 + 5.76e-6) / 1e-3 = 6.5881e-3
#   F = 1.35 + 28 * 6.5881e-3 = 1.5344668
# At Y_s = 1 mS + j1 mS:
#   x = (0.8281e-6 + (1e-3 + 2.4e-3)^2) / 1e-3 = 12.3881e-3
#   F = 1.35 + 28 * 12.3881e-3 = 1.6968668
# With B_s = 0 the sign of B_op drops out of (B_s - B_op)^2, so the
# swapped sign is checked at 1 mS + j1 mS.
set hand_real 1.5344668
set hand_complex 1.6968668

test fit-hand-factor {eq. (2-5) gives the hand values at 1 mS + j0 and 1 mS + j1 mS} -body {
    set real [danfit::fit::factor $m1 {1e-3 0}]
    set complex [danfit::fit::factor $m1 {1e-3 1e-3}]
    puts [format "  F %.10f and %.10f, hand %s and %s" $real $complex $hand_real $hand_complex]
    list [within $real $hand_real 1e-9] [within $complex $hand_complex 1e-9]
} -result {1 1}

test fit-hand-predict {eq. (2.1) at the reflections of the same sources gives the hand values} -body {
    set real [danfit::fit::predict $m1 [danfit::complex::gamma {1e-3 0}]]
    set complex [danfit::fit::predict $m1 [danfit::complex::gamma {1e-3 1e-3}]]
    puts [format "  F %.10f and %.10f" $real $complex]
    list [within $real $hand_real 1e-9] [within $complex $hand_complex 1e-9]
} -result {1 1}

test fit-hand-doubled-rn {the hand check fails where R_n is doubled} -body {
    set doubled [dict replace $m1 rn 56.0]
    set factor [danfit::fit::factor $doubled {1e-3 0}]
    set predicted [danfit::fit::predict $doubled [danfit::complex::gamma {1e-3 0}]]
    puts [format "  F %.7f and %.7f with R_n doubled" $factor $predicted]
    list [within $factor $hand_real 1e-9] [within $predicted $hand_real 1e-9]
} -result {0 0}

test fit-hand-swapped-bop {the hand check fails at 1 mS + j1 mS where B_op's sign is swapped} -body {
    set swapped [dict replace $m1 bop 2.4e-3]
    set factor [danfit::fit::factor $swapped {1e-3 1e-3}]
    set predicted [danfit::fit::predict $swapped [danfit::complex::gamma {1e-3 1e-3}]]
    set blind [danfit::fit::factor $swapped {1e-3 0}]
    puts [format "  F %.7f and %.7f with B_op swapped, %.7f at B_s = 0" $factor $predicted $blind]
    list [within $factor $hand_complex 1e-9] [within $predicted $hand_complex 1e-9] \
        [within $blind $hand_real 1e-9]
} -result {0 0 1}

test fit-decibels {2 is 3.0103 dB and 1 is 0 dB} -body {
    list [within [danfit::fit::decibels 2] 3.0102999566 1e-10] [danfit::fit::decibels 1]
} -result {1 0.0}

puts "fit.test: both fits on exact synthetic grids"

test fit-exact-m1 {both fits recover F_op 1.35, R_n 28, G_op 0.09 mS, B_op -2.4 mS within 1e-6} -body {
    both_fits [synthetic_grid $m1 0.099e-3 -2.1e-3 2.8e-3] $m1 1e-6
} -result {reference {} 1 linear {} 1}

test fit-exact-m1-shuffled {the shuffled grid gives the same recovery} -body {
    set points [synthetic_grid $m1 0.099e-3 -2.1e-3 2.8e-3]
    set mixed [shuffled $points]
    puts "  first points [lrange [lmap point $mixed {lsearch -exact $points $point}] 0 8]"
    both_fits $mixed $m1 1e-6
} -result {reference {} 1 linear {} 1}

test fit-exact-reference-details {the reference fit's B_s vertices agree, R_n first matches, 81 points} -body {
    set result [danfit::fit::reference [synthetic_grid $m1 0.099e-3 -2.1e-3 2.8e-3]]
    puts [format "  spread %.2e S, R_n first %.6f" [dict get $result bspread] [dict get $result rn_first]]
    list [dict keys $result] [expr {[dict get $result bspread] < 1e-12}] \
        [within [dict get $result rn_first] 28 1e-6] [dict get $result count]
} -result {{fop rn gop bop bspread rn_first residual_db residual_max_db count} 1 1 81}

test fit-exact-swapped-bop {a grid around B_op +2.4 mS is fitted at +2.4 mS} -body {
    set swapped [dict replace $m1 bop 2.4e-3]
    set points [shuffled [synthetic_grid $swapped 0.099e-3 2.7e-3 2.8e-3]]
    set missed [both_fits $points $swapped 1e-6]
    list $missed [expr {[dict get [danfit::fit::reference $points] bop] > 0}] \
        [expr {[dict get [danfit::fit::linear $points] bop] > 0}]
} -result {{reference {} 1 linear {} 1} 1 1}

test fit-exact-device {both fits recover G_op 0.006 mS, B_op -0.3 mS, R_n 250, F_op 1.2 within 1e-6} -body {
    both_fits [shuffled [synthetic_grid $device 0.0066e-3 -0.27e-3 0.35e-3]] $device 1e-6
} -result {reference {} 1 linear {} 1}

puts "fit.test: both fits on grids with F perturbed by up to 0.1%"

test fit-noisy-physical {with 0.1% on F the residual is below 0.01 dB and the parameters within 2%} -body {
    set points [synthetic_grid $physical 4.4e-3 -2.1e-3 2.8e-3 0.001]
    set results [list]
    foreach name {reference linear} {
        set result [danfit::fit::$name $points]
        report $name $result
        set residual [dict get $result residual_db]
        lappend results $name [misses $result $physical 0.02] \
            [expr {$residual > 0 && $residual < 0.01}]
    }
    set results
} -result {reference {} 1 linear {} 1}

# Where F_op - 1 is far above 4 R_n G_op, F changes along G_s by less than
# the perturbation, so G_op is only printed here.
test fit-noisy-m1 {on the M1 grid with 0.1% on F, F_op, R_n and B_op stay within 2%} -body {
    set points [synthetic_grid $m1 0.099e-3 -2.1e-3 2.8e-3 0.001]
    set results [list]
    foreach name {reference linear} {
        set result [danfit::fit::$name $points]
        report $name $result
        set missed [misses $result $m1 0.02]
        if {[dict exists $missed gop]} {
            set missed [dict remove $missed gop]
        }
        set residual [dict get $result residual_db]
        lappend results $name $missed [expr {$residual > 0 && $residual < 0.01}]
    }
    set results
} -result {reference {} 1 linear {} 1}

puts "fit.test: the uncorrelated form"

# For F_op 1.35, R_n 28 ohm, G_op 4 mS, B_op -2.4 mS:
#   G_gamma = 0.35 / 56 - 4e-3 = 2.25e-3 S, B_gamma = 2.4e-3 S
#   G_n1 = 28 (4e-3 - 2.25e-3)(4e-3 + 2.25e-3) = 3.0625e-4 S
test fit-uncorrelated-hand {the uncorrelated form gives the hand values} -body {
    set form [danfit::fit::uncorrelated $physical]
    puts "  $form"
    list [dict keys $form] [within [dict get $form gn1] 3.0625e-4 1e-12] \
        [within [dict get $form ggamma] 2.25e-3 1e-12] [within [dict get $form bgamma] 2.4e-3 1e-15]
} -result {{rn gn1 ggamma bgamma} 1 1 1}

test fit-uncorrelated-round-trip {the parameters come back from the uncorrelated form within 1e-12} -body {
    set results [list]
    foreach params [list $physical {fop 1.05 rn 12.0 gop 2.5e-3 bop 1.1e-3} {fop 1.0 rn 50.0 gop 1e-3 bop 0.0}] {
        lappend results [misses [danfit::fit::correlated [danfit::fit::uncorrelated $params]] $params 1e-12]
    }
    set results
} -result {{} {} {}}

test fit-uncorrelated-factor {F from E_n, I_n1 and Y_gamma equals eq. (2-5) at two sources} -body {
    set form [danfit::fit::uncorrelated $physical]
    dict with form {}
    set results [list]
    foreach ys {{1e-3 0} {7e-3 -4e-3}} {
        set sum [danfit::complex::add $ys [list $ggamma $bgamma]]
        set uncorrelated [expr {1 + ($gn1 + $rn * [danfit::complex::abs2 $sum]) / [lindex $ys 0]}]
        set factor [danfit::fit::factor $physical $ys]
        puts [format "  Y_s %s: %.12f and %.12f" [danfit::complex::format $ys] $uncorrelated $factor]
        lappend results [within $uncorrelated $factor 1e-12]
    }
    set results
} -result {1 1}

test fit-uncorrelated-not-physical {the M1 parameters give a negative G_n1 and fail} -body {
    danfit::fit::uncorrelated $m1
} -returnCodes error -match glob -result {danfit: fit::uncorrelated: F_op - 1 = 0.35* exceeds 4 R_n G_op = 0.01008*not physical}

test fit-correlated-negative {a negative G_n1 fails in the inverse} -body {
    danfit::fit::correlated {rn 28 gn1 -1e-4 ggamma 1e-3 bgamma 0}
} -returnCodes error -result {danfit: fit::correlated: gn1 -0.0001 is negative}

puts "fit.test: faulty grids and parameters"

test fit-empty-grid {an empty grid fails in both fits} -body {
    list [catch {danfit::fit::reference {}} first] $first [catch {danfit::fit::linear {}} second] $second
} -result {1 {danfit: fit::reference: the grid is empty or not a list} 1 {danfit: fit::linear: the grid is empty or not a list}}

test fit-short-point {a point of two numbers fails} -body {
    set points [lreplace [synthetic_grid $m1 0.099e-3 -2.1e-3 2.8e-3] 5 5 {1e-4 2e-3}]
    danfit::fit::reference $points
} -returnCodes error -result {danfit: fit::reference: point "1e-4 2e-3" is not {G_s B_s F}}

test fit-garbled-number {a point with a word for F fails} -body {
    set points [lreplace [synthetic_grid $m1 0.099e-3 -2.1e-3 2.8e-3] 5 5 {1e-4 2e-3 high}]
    danfit::fit::linear $points
} -returnCodes error -result {danfit: fit::linear: F "high" is not a finite number}

test fit-two-conductances {a grid with two distinct G_s values fails in both fits} -body {
    set points [lmap point [synthetic_grid $m1 0.099e-3 -2.1e-3 2.8e-3] {
        if {[lindex $point 0] > 0.1e-3} {lset point 0 0.2e-3} else {lset point 0 0.05e-3}
        set point
    }]
    set messages [list]
    foreach name {reference linear} {
        catch {danfit::fit::$name $points} message
        lappend messages $message
    }
    set messages
} -result {{danfit: fit::reference: the grid has 2 distinct G_s values, at least 3 are needed} {danfit: fit::linear: the grid has 2 distinct G_s values, at least 3 are needed}}

test fit-concave {F falling as a concave parabola in B_s fails in both fits} -body {
    set points [lmap point [synthetic_grid $m1 0.099e-3 -2.1e-3 2.8e-3] {
        lset point 2 [expr {2.0 - 2e4 * ([lindex $point 1] + 2.1e-3) ** 2}]
    }]
    set messages [list]
    foreach name {reference linear} {
        catch {danfit::fit::$name $points} message
        puts "  $message"
        lappend messages $message
    }
    list [string match "danfit: fit::reference: the parabola in B_s at G_s * opens downward *" [lindex $messages 0]] \
        [string match "danfit: fit::linear: the coefficient of G_s^2 + B_s^2 is -*, not positive" [lindex $messages 1]]
} -result {1 1}

test fit-predict-unit-reflection {a source reflection of magnitude 1 fails} -body {
    danfit::fit::predict $m1 {0.6 -0.8}
} -returnCodes error -result {danfit: fit::predict: |gamma_s| 1.0 is not below 1}

test fit-missing-key {parameters without bop fail} -body {
    danfit::fit::factor {fop 1.35 rn 28 gop 0.09e-3} {1e-3 0}
} -returnCodes error -result {danfit: fit::factor: params has no key bop}

test fit-garbled-parameter {a parameter that is not a number fails} -body {
    danfit::fit::predict {fop 1.35 rn 28ohm gop 0.09e-3 bop -2.4e-3} {0.5 0}
} -returnCodes error -result {danfit: fit::predict: rn "28ohm" is not a finite number}

test fit-decibels-zero {the decibels of 0 and of a word fail} -body {
    list [catch {danfit::fit::decibels 0} first] $first [catch {danfit::fit::decibels one} second] $second
} -result {1 {danfit: fit::decibels: factor 0.0 is not positive} 1 {danfit: fit::decibels: factor "one" is not a finite number}}

cleanupTests
