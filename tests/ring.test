# Guard ring check of the M1 row

package require tcltest
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
set checker [file join $root layout lna ring.py]
set cases [file join $root build tests ring]
set python [expr {[info exists env(PYTHON_EXE)] && $env(PYTHON_EXE) ne "" ? $env(PYTHON_EXE) : "python3"}]

# Write the cases afresh from their generator
file delete -force $cases
puts "ring.test: writing the cases into build/tests/ring with $python"
puts [exec $python [file join $root tests cases ring make_cases.py] $cases 2>@1]

# Run the check on one file: exit code, its verdict line and the number of
# lines on stderr
proc ring {path} {
    set errors [file join $::cases stderr.txt]
    set code [catch {exec $::python $::checker $path 2> $errors} output options]
    if {$code} {
        set status [dict get $options -errorcode]
        set code [expr {[lindex $status 0] eq "CHILDSTATUS" ? [lindex $status 2] : $status}]
    }
    set channel [open $errors]
    set stderr [string trimright [read $channel] \n]
    close $channel
    set lines [expr {$stderr eq "" ? 0 : [llength [split $stderr \n]]}]
    set verdict [expr {$code ? $stderr : [lindex [split $output \n] end]}]
    puts "  exit $code, $verdict"
    return [list $code $verdict $lines]
}

proc case {name} {
    return [ring [file join $::cases $name.gds]]
}

puts "ring.test: rings that pass"

test ring-closed {a closed p-tap ring with contacts on every side passes} -body {
    case closed
} -result {0 {ring: pass} 0}

# Use the block's GDS, drawing it first where it is missing
set block [file join $root build gds lna.gds]
if {![file isfile $block]} {
    puts "ring.test: no build/gds/lna.gds, running make layout"
    exec make -C $root layout 2>@1
}

test ring-block {the block's own GDS passes} -body {
    ring $block
} -result {0 {ring: pass} 0}

puts "ring.test: rings with a gap and no ring"

test ring-gap {a ring cut through on its right side fails} -body {
    case gap
} -result {1 {ring: FAIL: the p-tap ring round the M1 row has a gap} 1}

test ring-block-gap {the block's GDS with its tap cut at the middle of the M1 row fails} -body {
    set output [exec $python $checker $block]
    regexp {M1 is the one with \d+ gates at \(([-0-9.]+), [-0-9.]+\) to \(([-0-9.]+),} $output -> x1 x2
    set cut [file join $cases block_gap.gds]
    puts [exec $python [file join $root tests cases ring make_cases.py] -cut $block \
              [expr {($x1 + $x2) / 2.0}] $cut]
    ring $cut
} -result {1 {ring: FAIL: the p-tap ring round the M1 row has a gap} 1}

test ring-open {a ring without its top side fails and names the sides with tap} -body {
    case open
} -result {1 {ring: FAIL: no closed p-tap ring round the M1 row, p-tap only at its left, bottom and right} 1}

test ring-none {a row without a ring fails} -body {
    case noring
} -result {1 {ring: FAIL: no p-tap ring round the M1 row} 1}

test ring-ntap {an n-tap ring fails} -body {
    case ntap
} -result {1 {ring: FAIL: the tap ring round the M1 row is not p-tap (tap under psdm, outside nwell)} 1}

puts "ring.test: contacts on the ring, 1 um bare at most"

test ring-no-contacts {a ring without contacts fails} -body {
    case nocuts
} -result {1 {ring: FAIL: the p-tap ring round the M1 row has no contacts} 1}

test ring-no-side {a ring without contacts on its top side fails} -body {
    case noside
} -result {1 {ring: FAIL: the p-tap ring round the M1 row has no contacts on its top side} 1}

test ring-bare-under {0.99 um without contacts on a side passes} -body {
    case bare_under
} -result {0 {ring: pass} 0}

test ring-bare-over {1.01 um without contacts on a side fails} -body {
    case bare_over
} -result {1 {ring: FAIL: the p-tap ring round the M1 row has 1.010 um without contacts on its left side, more than 1.0 um} 1}

test ring-worst-top {with 1.2 um bare on the left and 1.4 um on top, top is named} -body {
    case worst_top
} -result {1 {ring: FAIL: the p-tap ring round the M1 row has 1.400 um without contacts on its top side, more than 1.0 um} 1}

test ring-worst-left {with 1.4 um bare on the left and 1.2 um on top, left is named} -body {
    case worst_left
} -result {1 {ring: FAIL: the p-tap ring round the M1 row has 1.400 um without contacts on its left side, more than 1.0 um} 1}

puts "ring.test: the M1 row is the nfet row with the most gates, in both orders"

test ring-big-first {rows of 8 and 6 gates, the first ringed, pass on the 8} -body {
    set result [case big_first]
    list {*}$result [regexp {M1 is the one with 8 gates at \(0.000, 0.000\)} [exec $python $checker [file join $cases big_first.gds]]]
} -result {0 {ring: pass} 0 1}

test ring-big-second {rows of 6 and 8 gates, the second ringed, pass on the 8} -body {
    set result [case big_second]
    list {*}$result [regexp {M1 is the one with 8 gates at \(10.000, 0.000\)} [exec $python $checker [file join $cases big_second.gds]]]
} -result {0 {ring: pass} 0 1}

test ring-tie {two rows of 6 gates fail, M1 is not known} -body {
    case tie
} -result {1 {ring: FAIL: two nfet rows have 6 gates each, so the M1 row is not known} 1}

test ring-no-nfet {a pfet row alone fails} -body {
    case pfet
} -result {1 {ring: FAIL: no nfet in cell ring_case, so no M1 row} 1}

puts "ring.test: missing and unreadable files"

test ring-missing {a missing file fails} -body {
    ring [file join $cases missing.gds]
} -result [list 1 "ring: FAIL: no GDS file [file join $cases missing.gds]" 1]

test ring-garbled {a text file named .gds fails} -body {
    case garbled
} -result [list 1 "ring: FAIL: [file join $cases garbled.gds] is not a GDS file, it has no GDS header record" 1]

test ring-truncated {the first half of a GDS file fails} -body {
    case truncated
} -match glob -result [list 1 "ring: FAIL: cannot read [file join $cases truncated.gds]: Unexpected end-of-file *" 1]

test ring-empty {a GDS file without cells fails} -body {
    case empty
} -result [list 1 "ring: FAIL: [file join $cases empty.gds] has 0 top cells, not one" 1]

test ring-usage {the check without a file exits 2 with its usage} -body {
    catch {exec $python $checker 2>@1} message options
    list [lindex [dict get $options -errorcode] 2] [lindex [split $message \n] 0]
} -result {2 {usage: ring.py GDS}}

cleanupTests
