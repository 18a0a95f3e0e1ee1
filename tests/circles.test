# Circles and the Smith chart against hand values

package require tcltest
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path [file join $root lib]
package require danfit

set cases [file join $root tests cases circles]
set runs [file join $root build tests circles]
file delete -force $runs
file mkdir $runs

# True when two complex numbers lie within a distance
proc near {z expected {tolerance 1e-6}} {
    return [expr {[danfit::complex::abs [danfit::complex::sub $z $expected]] <= $tolerance}]
}

# Noise parameters of Gamma_op 0.3+0.4j against 50 ohm, F_op 1.5, R_n 10 ohm:
# Y_op = 0.02 (0.7 - 0.4j) / (1.3 + 0.4j) = 8.108108 - 8.648649j mS
set noisy {fop 1.5 rn 10.0 gop 0.008108108108108108 bop -0.008648648648648649}

# S11 0.3+0.4j, S12 0.05, S21 2, S22 0.4, so (2-4) at its maximum is
# 4 / ((1 - 0.25)(1 - 0.16)) = 6.349206
set device {{0.3 0.4} {0.05 0} {2 0} {0.4 0}}

# K below 1: S11 0.9, S12 0.2, S21 3, S22 0.8, Delta 0.12
set risky {{0.9 0} {0.2 0} {3 0} {0.8 0}}

# Copy the hand-written run folder to a folder of its own
proc runFolder {name} {
    set folder [file join $::runs $name]
    file mkdir $folder
    foreach file {results.csv sparam.csv} {
        file copy -force [file join $::cases $file] $folder
    }
    return $folder
}

# Run the command line, and return the exit code and the danfit lines
proc command {args} {
    set code [catch {exec tclsh [file join $::root bin danfit] circles {*}$args 2>@1} message]
    set lines [lsearch -all -inline -regexp [split $message \n] {^danfit: }]
    return [list $code [lindex $lines end]]
}

puts "circles.test: constant-F, constant-G and stability circles, and the chart"

test circles-noise-hand {the F = 2 circle by hand} -body {
    # N = (2 - 1.5) |1.3 + 0.4j|^2 / (4 x 10/50) = 0.5 x 1.85 / 0.8 = 1.15625,
    # centre (0.3 + 0.4j) / 2.15625, radius sqrt(N (N + 1 - 0.25)) / 2.15625
    set circle [danfit::circles::noise $noisy 2.0]
    puts [format "  centre %s, radius %.6f" [danfit::complex::format [dict get $circle centre]] [dict get $circle radius]]
    list [near [dict get $circle centre] {0.1391304347826087 0.1855072463768116} 1e-12] \
        [near [list [dict get $circle radius] 0] [list [expr {sqrt(1.15625 * 1.90625) / 2.15625}] 0] 1e-12]
} -result {1 1}

test circles-noise-on-circle {eq. (2.1) gives F = 2 at every point of that circle} -body {
    set worst 0
    foreach point [danfit::circles::points [danfit::circles::noise $noisy 2.0] 72] {
        set worst [expr {max($worst, abs([danfit::fit::predict $noisy $point] - 2.0))}]
    }
    puts [format "  largest distance from F = 2: %.2e" $worst]
    expr {$worst < 1e-9}
} -result 1

test circles-gain-hand {the G = 4 circle of (2-4) with Gamma_2 = S22* by hand} -body {
    # g1 = 4 / 6.349206 = 0.63, centre 0.63 (0.3 - 0.4j) / (1 - 0.25 x 0.37),
    # radius sqrt(0.37) x 0.75 / 0.9075
    set circle [danfit::circles::gain $device 4.0]
    puts [format "  centre %s, radius %.6f" [danfit::complex::format [dict get $circle centre]] [dict get $circle radius]]
    list [near [dict get $circle centre] [list [expr {0.63 * 0.3 / 0.9075}] [expr {-0.63 * 0.4 / 0.9075}]] 1e-12] \
        [expr {abs([dict get $circle radius] - sqrt(0.37) * 0.75 / 0.9075) < 1e-12}]
} -result {1 1}

test circles-gain-on-circle {(2-4) gives G = 4 at every point of that circle} -body {
    set worst 0
    foreach point [danfit::circles::points [danfit::circles::gain $device 4.0] 72] {
        set g [danfit::gains::unilateral $device $point {0.4 0}]
        set worst [expr {max($worst, abs($g - 4.0))}]
    }
    expr {$worst < 1e-9}
} -result 1

test circles-stability-hand {the source stability circle by hand, stable outside} -body {
    # centre (0.9 - 0.12 x 0.8) / (0.81 - 0.0144), radius 0.6 / 0.7956
    set circle [danfit::circles::stability $risky]
    list [near [dict get $circle centre] [list [expr {0.804 / 0.7956}] 0] 1e-12] \
        [expr {abs([dict get $circle radius] - 0.6 / 0.7956) < 1e-12}] [dict get $circle stable]
} -result {1 1 outside}

test circles-stability-on-circle {|Gamma_out| is 1 on the stability circle inside the chart} -body {
    set worst 0
    set inside 0
    foreach point [danfit::circles::points [danfit::circles::stability $risky] 72] {
        if {[danfit::complex::abs $point] < 1} {
            incr inside
            set out [danfit::complex::abs [danfit::gains::gammaOut $risky $point]]
            set worst [expr {max($worst, abs($out - 1))}]
        }
    }
    list [expr {$inside > 0}] [expr {$worst < 1e-9}]
} -result {1 1}

test circles-noise-below {an F below F_op fails} -body {
    danfit::circles::noise $noisy 1.4
} -returnCodes error -result {circles::noise: F 1.4 lies below F_op 1.5}

test circles-gain-above {a G above the maximum of (2-4) fails} -body {
    danfit::circles::gain $device 7.0
} -returnCodes error -match glob -result {circles::gain: G 8.451 dB lies above the unilateral maximum 8.027 dB}

test circles-out-share {the share of a circle where |Gamma_out| is below 1, by a count of its points} -body {
    # On the risky device, |Gamma_out| = 0.8 + 0.6 Gamma_1 / (1 - 0.9 Gamma_1) for real
    # Gamma_1, which is 1 at Gamma_1 = 0.2 / 0.78. A circle of radius 0.5 about 0
    # therefore has some points on each side.
    set points [danfit::circles::points [dict create centre {0 0} radius 0.5] 72]
    set count 0
    foreach point [lrange $points 0 end-1] {
        if {[danfit::complex::abs [danfit::gains::gammaOut $risky $point]] < 1} {
            incr count
        }
    }
    set along [danfit::circles::along $risky $points {0 0}]
    puts [format "  %d of 72 points below 1, share %.4f" $count [dict get $along out_share]]
    list [expr {$count > 0 && $count < 72}] [expr {[dict get $along out_share] == $count / 72.0}]
} -result {1 1}

test circles-edges {F just above F_op and G just below the maximum give circles, and just past fails} -body {
    set maximum [danfit::circles::unilateralMaximum $device]
    list [expr {[dict get [danfit::circles::noise $noisy 1.5000001] radius] < 1e-3}] \
        [expr {[dict get [danfit::circles::gain $device [expr {$maximum * 0.9999}]] radius] < 0.02}] \
        [catch {danfit::circles::noise $noisy 1.4999999}] \
        [catch {danfit::circles::gain $device [expr {$maximum * 1.0001}]}]
} -result {1 1 1 1}

test circles-along-order {the exact gain along a circle has the same least and greatest in either order} -body {
    set points [danfit::circles::points [danfit::circles::gain $device 4.0] 36]
    set forward [danfit::circles::along $device $points {0.4 0}]
    set backward [danfit::circles::along $device [lreverse $points] {0.4 0}]
    puts [format "  (2-3) from %.4f to %.4f dB" [dict get $forward exact_min] [dict get $forward exact_max]]
    list [expr {[dict get $forward exact_min] < [dict get $forward exact_max]}] \
        [expr {[dict get $forward exact_min] == [dict get $backward exact_min]}] \
        [expr {[dict get $forward exact_max] == [dict get $backward exact_max]}] \
        [expr {[dict get $forward gamma_out_max] == [dict get $backward gamma_out_max]}] \
        [dict get $forward out_share] [dict get $forward stable_share]
} -result {1 1 1 1 1.0 1.0}

test circles-window {the zoomed window holds Gamma_op and S11* and does not hang on the order of the circles} -body {
    set run [danfit::circles::readRun $cases]
    set circles [danfit::circles::build $run [danfit::circles::settings [list from $cases]]]
    set chart [danfit::circles::chart $run $circles]
    set forward [danfit::circles::window $chart $circles]
    set backward [danfit::circles::window $chart [lreverse $circles]]
    lassign [dict get $forward centre] x y
    set half [dict get $forward half]
    set inside [lmap marker [dict get $chart markers] {
        lassign [dict get $marker point] px py
        expr {abs($px - $x) <= $half && abs($py - $y) <= $half}
    }]
    puts [format "  window %.4f%+.4fj, half %.4f" $x $y $half]
    list [expr {$forward eq $backward}] [lrange $inside 0 1]
} -result {1 {1 1}}

test circles-command {danfit circles draws the hand-written run} -body {
    set folder [runFolder chart]
    set outcome [command -from $folder]
    set channel [open [file join $folder circles.csv]]
    set rows [lrange [split [string trim [read $channel]] \n] 1 end]
    close $channel
    set signatures [lmap name {smith.png smith_zoom.png} {
        set channel [open [file join $folder $name] rb]
        set signature [read $channel 8]
        close $channel
        expr {$signature eq "\x89PNG\r\n\x1a\n"}
    }]
    puts "  [lindex $outcome 1]"
    list [lindex $outcome 0] [llength $rows] [lsort -unique [lmap row $rows {lindex [split $row ,] 0}]] \
        $signatures
} -result {0 9 {gain noise stability} {1 1}}

test circles-command-levels {the chosen steps give one circle each} -body {
    set result [danfit::circles::run [list from [runFolder levels] noise {0.5 1} gain 3 quiet 1]]
    lmap circle [dict get $result circles] {format "%s %.3f" [dict get $circle kind] \
        [expr {[dict get $circle level] eq "" ? 0 : [dict get $circle level]}]}
} -result {{noise 2.261} {noise 2.761} {gain 5.027} {stability 0.000}}

test circles-missing-folder {a run folder that does not exist fails on one line} -body {
    command -from [file join $runs none]
} -match glob -result {1 {danfit: no run folder *}}

test circles-missing-sparam {a run folder without sparam.csv fails} -body {
    set folder [runFolder nosparam]
    file delete [file join $folder sparam.csv]
    danfit::circles::run [list from $folder quiet 1]
} -returnCodes error -match glob -result {no sparam.csv in *}

test circles-garbled-results {a garbled number in results.csv fails} -body {
    set folder [runFolder garbled]
    set path [file join $folder results.csv]
    set channel [open $path]
    set text [read $channel]
    close $channel
    set channel [open $path w]
    puts -nonewline $channel [string map {,1.5,10, ,1.5x,10,} $text]
    close $channel
    danfit::circles::run [list from $folder quiet 1]
} -returnCodes error -match glob -result {results.csv in *: fop is "1.5x"}

test circles-missing-element {a sparam.csv without S21 fails} -body {
    set folder [runFolder nos21]
    set path [file join $folder sparam.csv]
    set channel [open $path]
    set lines [lsearch -all -inline -not [split [read $channel] \n] s,21,*]
    close $channel
    set channel [open $path w]
    puts -nonewline $channel [join $lines \n]
    close $channel
    danfit::circles::run [list from $folder quiet 1]
} -returnCodes error -match glob -result {sparam.csv in * has no S21}

test circles-bad-step {a step that is not a positive number fails} -body {
    command -from [runFolder steps] -noise {0.5 -1}
} -result {1 {danfit: -noise takes steps in dB above 0, not "-1"}}

cleanupTests
