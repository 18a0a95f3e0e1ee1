# Gain proof of (2-3) at M1

package require tcltest
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path [file join $root lib]
package require danfit

set cases [file join $root tests cases gains m1.txt]
set runs [file join $root build tests gainproof]

# Limit of the proof, in dB
set limit 0.3

source [file join $root tests sizes.tcl]

# M1 at the bias of the held-out proof, between the terminations of the case file
set m1 [dict merge [m1Bias] [list terminations $cases out [file join $runs m1]]]

puts "gainproof.test: M1 [dict get $m1 w] um in [dict get $m1 nf] fingers at [danfit::bias::current [dict get $m1 id]], tt, 27 C"
set result [danfit::extract::run $m1]
set rows [dict get $result terminations]
set s [dict get $result sparam s]
puts [danfit::report::table $result]

# The row of one named pair
proc pair {name} {
    foreach row $::rows {
        if {[dict get $row name] eq $name} {
            return $row
        }
    }
    error "no pair $name in $::cases"
}

test gainproof-op {the first pair's source is Gamma_op of this extraction, with a stable load} -body {
    set gammaOp [danfit::complex::gamma [list [dict get $result drawn reference gop] \
        [dict get $result drawn reference bop]]]
    set distance [danfit::complex::abs [danfit::complex::sub [dict get [pair op] gamma1] $gammaOp]]
    puts [format "  Gamma_1 %.2e from Gamma_op, |Gamma_in| %.4f, |Gamma_out| %.4f" $distance \
        [dict get [pair op] gamma_in] [dict get [pair op] gamma_out]]
    list [expr {$distance < 1e-5}] [dict get [pair op] stable]
} -result {1 1}

test gainproof-pairs {four stable pairs, and the match pair unstable with no gain} -body {
    set stable [lmap row [danfit::gains::judged $rows] {dict get $row name}]
    list $stable [dict get [pair match] stable] [expr {[dict get [pair match] gamma_in] > 1}] \
        [dict get [pair match] exact] [dict get [pair match] ac]
} -result {{op resistive capacitive mixed} 0 1 {} {}}

test gainproof-proof "(2-3) from .sp within $limit dB of the terminated .ac run" -body {
    set worst [danfit::extract::worst [danfit::gains::judged $rows]]
    puts [format "  worst %+.2e dB at %s" [dict get $worst error_db] [dict get $worst name]]
    danfit::extract::within [danfit::gains::judged $rows] $limit
} -result 1

test gainproof-swapped {S with its ports swapped fails the proof} -body {
    set pairs [lmap row $rows {dict filter $row key name z1 z2 gamma1 gamma2}]
    set voltages [lmap row $rows {dict get $row voltage}]
    set swapped [danfit::gains::check [danfit::twoport::swap $s] [dict get $result drawn reference] \
        $pairs $voltages]
    set judged [danfit::gains::judged $swapped]
    if {[llength $judged]} {
        set worst [danfit::extract::worst $judged]
        puts [format "  %d stable pairs, worst %+.2f dB at %s" [llength $judged] \
            [dict get $worst error_db] [dict get $worst name]]
    }
    expr {[llength $judged] && [danfit::extract::within $judged $limit]}
} -result 0

test gainproof-k-below-1 {M1 has K below 1, so (2.8) is not defined, and the noise match is unstable} -body {
    set gains [dict get $result gains]
    puts [format "  K %.4f, U %.2f, |Gamma_in| %.4f at the noise match" [dict get $gains k] \
        [dict get $gains u] [dict get $gains noise_match gamma_in]]
    list [expr {[dict get $gains k] < 1}] [dict get $gains gain_match defined] \
        [dict get $gains noise_match stable] [dict get $gains noise_match unilateral]
} -result {1 0 0 {}}

test gainproof-fifty {at 50 ohm both ports, (2-3) and (2-4) are |S21|^2} -body {
    set fifty [dict get $result gains fifty]
    set s21 [danfit::complex::abs2 [lindex $s 2]]
    list [expr {abs([dict get $fifty exact] / $s21 - 1) < 1e-12}] \
        [expr {abs([dict get $fifty unilateral] / $s21 - 1) < 1e-12}]
} -result {1 1}

test gainproof-files {the run folder holds sparam.csv and gains.csv with every pair} -body {
    set channel [open [file join $runs m1 gains.csv]]
    set lines [split [string trim [read $channel]] \n]
    close $channel
    set channel [open [file join $runs m1 sparam.csv]]
    set matrices [lsort -unique [lmap line [lrange [split [string trim [read $channel]] \n] 1 end] {
        lindex [split $line ,] 0
    }]]
    close $channel
    list [lmap line [lrange $lines 1 end] {lindex [split $line ,] 0}] $matrices
} -result {{fifty gain_match noise_match op resistive capacitive mixed match} {abcd s y z}}

test gainproof-chart {danfit circles draws M1's Smith chart from the run folder} -body {
    set chart [danfit::circles::run [list from [file join $runs m1] quiet 1]]
    puts [danfit::circles::table $chart]
    file size [dict get $chart png]
} -match regexp -result {^[0-9]{5,}$}

cleanupTests
