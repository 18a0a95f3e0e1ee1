# Test runner tests

package require tcltest 2
namespace import ::tcltest::*

namespace eval ::runnertest {
    variable here [file dirname [file normalize [info script]]]
    variable cases [file join $here cases runner]
}

# Run all.tcl in a child tclsh and keep its status and output lines
proc ::runnertest::run {args} {
    variable here

    set command [list [info nameofexecutable] [file join $here all.tcl] {*}$args]
    set channel [open |[list {*}$command </dev/null 2>@1] r]
    set output [read $channel]
    set status 0
    if {[catch {close $channel} message options]} {
        set code [dict get $options -errorcode]
        if {[lindex $code 0] ne "CHILDSTATUS"} {
            return -options $options $message
        }
        set status [lindex $code 2]
    }
    return [dict create status $status lines [split [string trimright $output \n] \n]]
}

# Run all.tcl on one fixture folder and its own pending list
proc ::runnertest::runCase {name args} {
    variable cases

    set dir [file join $cases $name]
    return [run -dir $dir -pending [file join $dir pending] {*}$args]
}

# Give the exit status as zero or nonzero
proc ::runnertest::exitKind {run} {
    expr {[dict get $run status] == 0 ? "zero" : "nonzero"}
}

# Give the last few output lines
proc ::runnertest::tail {run {count 1}} {
    lrange [dict get $run lines] end-[expr {$count - 1}] end
}

# Count the output lines that match a glob pattern
proc ::runnertest::count {run pattern} {
    llength [lsearch -all -glob [dict get $run lines] $pattern]
}

namespace eval ::runnertest {
    namespace import ::tcltest::*

    # Normal runs
    test runner-1.1 {clean pass names every test and exits 0} -body {
        set run [runCase clean]
        list [exitKind $run] [count $run "*pass*clean-1.?"] [tail $run]
    } -result {zero 2 {{2 passed, 0 failed}}}

    test runner-1.2 {listed miss is printed with its reason and passes the run} -body {
        set run [runCase miss]
        list [exitKind $run] \
            [count $run "*miss-1.2*needs the sized block*"] \
            [tail $run 2]
    } -result [list zero 1 [list \
        "1 listed miss (see [file join $cases miss pending])" \
        "1 passed, 0 failed"]]

    test runner-1.3 {unlisted failures fail the run} -body {
        set run [runCase unlisted]
        list [exitKind $run] [count $run "*FAIL*unlisted-1.?"] [tail $run]
    } -result {nonzero 2 {{0 passed, 2 failed}}}

    test runner-1.4 {rows of other owners are ignored} -body {
        set run [runCase clean]
        count $run "*lna:spec*"
    } -result 0

    # Stale listings
    test runner-2.1 {listed test that passes fails the run} -body {
        set run [runCase stale]
        list [exitKind $run] [count $run "stale listing tests:stale-1.1:*"] [tail $run]
    } -result {nonzero 1 {{1 passed, 1 failed}}}

    test runner-2.2 {listing of a test that never ran fails the run} -body {
        set run [runCase ghost]
        list [exitKind $run] [count $run "stale listing tests:ghost-9.9:*"] [tail $run]
    } -result {nonzero 1 {{1 passed, 1 failed}}}

    # Checks that could not run
    test runner-3.1 {missing pending file is a one-line error} -body {
        set run [run -dir [file join $cases clean] -pending [file join $cases clean absent]]
        list [exitKind $run] [llength [dict get $run lines]] \
            [string match "*cannot read pending list*" [tail $run]]
    } -result {nonzero 1 1}

    test runner-3.2 {file that crashes is broken} -body {
        set run [runCase crash]
        list [exitKind $run] [count $run "*crash.test: BROKEN*"] \
            [count $run "*| fixture crash outside any test"] [tail $run]
    } -result {nonzero 1 1 {{1 passed, 1 failed}}}

    test runner-3.3 {file that exits without a summary is broken} -body {
        set run [runCase nosummary]
        list [exitKind $run] [count $run "*quiet.test: BROKEN*"] [tail $run]
    } -result {nonzero 1 {{1 passed, 1 failed}}}

    test runner-3.4 {unlisted skipped test fails the run} -body {
        set run [runCase skip]
        list [exitKind $run] [count $run "*SKIP*skip-1.2*"] [tail $run]
    } -result {nonzero 1 {{1 passed, 1 failed}}}

    test runner-3.5 {folder without test files is a one-line error} -body {
        set run [runCase empty]
        list [exitKind $run] [llength [dict get $run lines]] \
            [string match "*no test files*" [tail $run]]
    } -result {nonzero 1 1}

    test runner-3.6 {unknown option is a one-line error} -body {
        set run [runCase clean -verbose all]
        list [exitKind $run] [llength [dict get $run lines]] \
            [string match "*unknown option*-verbose*" [tail $run]]
    } -result {nonzero 1 1}

    test runner-3.7 {option without a value is a one-line error} -body {
        set run [runCase clean -match]
        list [exitKind $run] [llength [dict get $run lines]]
    } -result {nonzero 1}

    # Several files and file selection
    test runner-4.1 {every file runs in turn} -body {
        set run [runCase two]
        list [exitKind $run] [count $run "-- *.test"] [tail $run]
    } -result {zero 2 {{1 passed, 0 failed}}}

    test runner-4.2 {-match runs only the named files} -body {
        set run [runCase two -match alpha*]
        list [exitKind $run] [count $run "-- *.test"] [count $run "*beta*"] \
            [count $run "1 listing * left unjudged by -match"] [tail $run]
    } -result {zero 1 0 1 {{1 passed, 0 failed}}}

    test runner-4.3 {fixture folders are never searched from tests} -body {
        set run [run -dir $here -pending [file join $cases clean pending] -match clean*]
        list [exitKind $run] [string match "*no test files*" [tail $run]]
    } -result {nonzero 1}

    # Files at once
    variable root [file dirname $here]

    # Run the pair of files that each wait for the other, with no marks left
    # from an earlier run
    proc runPair {jobs} {
        variable root
        file delete -force [file join $root build tests runner pair]
        return [runCase pair -jobs $jobs]
    }

    # Lines between a file's heading and its count line
    proc block {run name} {
        set lines [dict get $run lines]
        set first [lsearch -exact $lines "-- $name.test"]
        set last [lsearch -glob $lines "   $name.test: *"]
        return [lrange $lines $first+1 $last-1]
    }

    test runner-5.1 {two jobs run two files at once} -body {
        set run [runPair 2]
        list [exitKind $run] [count $run "-- *.test"] [count $run "   started *.test"] [tail $run]
    } -result {zero 2 2 {{2 passed, 0 failed}}}

    test runner-5.2 {one job runs the files in turn, so neither sees the other} -body {
        set run [runPair 1]
        list [exitKind $run] [count $run "*FAIL*-1.1"] [tail $run]
    } -result {nonzero 1 {{1 passed, 1 failed}}}

    test runner-5.3 {each file's lines are printed together, under its own heading} -body {
        set run [runPair 2]
        list [block $run alpha] [block $run beta]
    } -result {{{   pass   alpha-1.1}} {{   pass   beta-1.1}}}

    test runner-5.4 {each count line gives the file's time} -body {
        set run [runPair 2]
        count $run "   *.test: 1 passed, 0 failed (*.* s)"
    } -result 2

    test runner-5.5 {a job count that is not a whole number of at least 1 is a one-line error} -body {
        set zero [runCase clean -jobs 0]
        set word [runCase clean -jobs many]
        list [exitKind $zero] [llength [dict get $zero lines]] [tail $zero] \
            [exitKind $word] [llength [dict get $word lines]]
    } -result {nonzero 1 {{all.tcl: -jobs takes a whole number of at least 1, not "0"}} nonzero 1}
}

cleanupTests
