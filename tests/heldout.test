# Held-out proof of eq. (2.1) at M1

package require tcltest
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path [file join $root lib]
package require danfit

set cases [file join $root tests cases heldout m1.txt]
set runs [file join $root build tests heldout]

# Limit of the proof, in dB
set limit 0.25

source [file join $root tests sizes.tcl]

set m1 [dict merge [m1Bias] [list check $cases out [file join $runs m1]]]

puts "heldout.test: M1 [dict get $m1 w] um in [dict get $m1 nf] fingers at [danfit::bias::current [dict get $m1 id]], tt, 27 C"
set result [danfit::extract::run $m1]
set gate [danfit::extract::reported $result]
set rows [dict get $result $gate check]
puts [danfit::report::table $result]

test heldout-count {twelve impedances, nine with |Im Gamma_s| of 0.3 or more} -body {
    set steep 0
    foreach row $rows {
        if {abs([lindex [dict get $row gamma] 1]) >= 0.3} {
            incr steep
        }
    }
    list [llength $rows] [expr {$steep >= 8}]
} -result {12 1}

test heldout-off-grid {every held-out impedance lies off every grid point} -body {
    set nearest 1.0
    foreach row $rows {
        dict for {pass points} [dict get $result $gate grid] {
            if {$pass in {extension inside}} {
                continue
            }
            foreach point $points {
                lassign $point g b
                set distance [danfit::complex::abs [danfit::complex::sub [dict get $row gamma] \
                    [danfit::complex::gamma [list $g $b]]]]
                set nearest [expr {min($nearest, $distance)}]
            }
        }
    }
    puts [format "  nearest grid point %.4f away in Gamma" $nearest]
    expr {$nearest > 0.005}
} -result 1

test heldout-inside {the fitted optimum lies inside the fine pass} -body {
    dict get $result $gate grid inside
} -result 1

test heldout-proof "eq. (2.1) from the reference fit within $limit dB of the direct runs" -body {
    set worst [danfit::extract::worst $rows]
    puts [format "  worst %+.2e dB at %s" [dict get $worst error_db] [dict get $worst name]]
    danfit::extract::within $rows $limit
} -result 1

test heldout-linear "the four-parameter fit also predicts within $limit dB" -body {
    set worst 0
    foreach row $rows {
        set predicted [danfit::fit::predict [dict get $result $gate linear] [dict get $row gamma]]
        set error [expr {10 * log10($predicted / [dict get $row direct])}]
        set worst [expr {max($worst, abs($error))}]
    }
    puts [format "  worst %.2e dB" $worst]
    expr {$worst <= $limit}
} -result 1

# Rows for the judge with chosen errors
proc rows {args} {
    set result {}
    set k 0
    foreach error $args {
        lappend result [dict create name p[incr k] error_db $error]
    }
    return $result
}

test heldout-judge-limit {0.2499 dB passes and 0.2501 dB fails, of either sign} -body {
    list [danfit::extract::within [rows 0.1 0.2499] $limit] \
        [danfit::extract::within [rows 0.1 0.2501] $limit] \
        [danfit::extract::within [rows 0.1 -0.2501] $limit]
} -result {1 0 0}

test heldout-judge-order {the worst row is found in either order} -body {
    list [dict get [danfit::extract::worst [rows 0.02 -0.3]] name] \
        [dict get [danfit::extract::worst [rows -0.3 0.02]] name]
} -result {p2 p1}

test heldout-judge-empty {no rows fails} -body {
    danfit::extract::within {} $limit
} -returnCodes error -result {no check rows to judge}

test heldout-judge-garbled {a row without a number fails} -body {
    danfit::extract::worst [list {name p1 error_db 0.1} {name p2 error_db nan?}]
} -returnCodes error -match glob -result {check row without a number*}

test heldout-check-garbled {a garbled check file fails before any run} -setup {
    set path [file join $runs garbled.txt]
    file mkdir $runs
    set channel [open $path w]
    puts $channel "p1 50 0\np2 fifty 0"
    close $channel
} -body {
    danfit::extract::run [dict merge $m1 [list check $path out [file join $runs garbled]]]
} -returnCodes error -match glob -result {garbled line 2 of *}

test heldout-check-missing {a missing check file fails} -body {
    danfit::extract::run [dict merge $m1 [list check [file join $runs none.txt]]]
} -returnCodes error -match glob -result {no check file *}

cleanupTests
