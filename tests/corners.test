# Extraction over corners in a pool of workers

package require tcltest
namespace import ::tcltest::*

set here [file dirname [file normalize [info script]]]
set root [file dirname $here]
lappend auto_path [file join $root lib]
package require danfit

cd $root
set runs [file join $root build tests corners]
file mkdir $runs

# Run bin/danfit with stderr merged into stdout and return its status and lines
proc danfit {args} {
    global root
    set command [list [info nameofexecutable] [file join $root bin danfit] {*}$args]
    set channel [open |[list {*}$command </dev/null 2>@1] r]
    set lines {}
    while {[gets $channel line] >= 0} {
        puts "  | $line"
        flush stdout
        lappend lines $line
    }
    set status 0
    if {[catch {close $channel} message options]} {
        set code [dict get $options -errorcode]
        if {[lindex $code 0] eq "CHILDSTATUS"} {
            set status [lindex $code 2]
        } else {
            set status $message
        }
    }
    return [list $status $lines]
}

# Write a child for the pool tests. It marks itself active, counts the
# active children for a fixed number of polls, and records the peak. The
# polls are counted rather than timed so that a loaded machine only
# stretches the test.
proc write_child {folder} {
    file delete -force $folder
    file mkdir [file join $folder active] [file join $folder done]
    set path [file join $folder child.tcl]
    set channel [open $path w]
    puts $channel {
        lassign $argv folder index
        set marker [file join $folder active $index]
        close [open $marker w]
        set peak 0
        for {set i 0} {$i < 3000} {incr i} {
            set count [llength [glob -nocomplain -directory [file join $folder active] *]]
            if {$count > $peak} {
                set peak $count
            }
        }
        file delete $marker
        set channel [open [file join $folder done $index] w]
        puts $channel $peak
        close $channel
        puts stderr "danfit: child $index saw $peak active"
    }
    close $channel
    return $path
}

# Run count children through the pool and return workers, peak and finished count
proc pool_children {folder count limit} {
    set child [write_child $folder]
    set commands {}
    set names {}
    for {set i 0} {$i < $count} {incr i} {
        lappend commands [list [info nameofexecutable] $child $folder $i]
        lappend names "child $i"
    }
    set result [danfit::corners::pool $commands $names $limit]

    # Read the peaks that the children wrote
    set peak 0
    set finished 0
    foreach path [glob -nocomplain -directory [file join $folder done] *] {
        set channel [open $path]
        set seen [string trim [read $channel]]
        close $channel
        incr finished
        if {$seen > $peak} {
            set peak $seen
        }
    }
    set statuses [lsort -unique [lmap outcome [dict get $result outcomes] {dict get $outcome status}]]
    puts "  $count children, limit $limit, [dict get $result workers] workers, peak $peak active, $finished finished"
    return [list [dict get $result workers] $peak $finished $statuses]
}

# A column of corners.csv by the first header of that name
proc summary_column {path name} {
    set channel [open $path]
    set lines [split [string trim [read $channel]] \n]
    close $channel
    set index [lsearch -exact [split [lindex $lines 0] ,] $name]
    return [lmap line [lrange $lines 1 end] {lindex [split $line ,] $index}]
}

set cores [exec nproc]
puts "corners.test: pool of tclsh children on $cores cores, then danfit corners"

# The limit of 3 is itself cut on a machine of fewer cores
test corners-pool-limit {six children under a limit of 3 never run more than 3 at once} -body {
    set limit [expr {min(3, $cores)}]
    lassign [pool_children [file join $runs pool_limit] 6 3] workers peak finished statuses
    list [expr {$workers == $limit}] [expr {$peak <= $limit}] $finished $statuses
} -result {1 1 6 ok}

test corners-pool-serial {a limit of 1 runs the children one after the other} -body {
    lassign [pool_children [file join $runs pool_serial] 3 1] workers peak finished statuses
    list $workers $peak $finished $statuses
} -result {1 1 3 ok}

test corners-pool-cut {a limit above the count of cores is cut to it} -body {
    set limit [expr {$cores + 2}]
    lassign [pool_children [file join $runs pool_cut] $limit $limit] workers peak finished statuses
    list [expr {$workers == $cores}] [expr {$peak <= $cores}] [expr {$finished == $limit}] $statuses
} -result {1 1 1 ok}

test corners-cut-message {the cut is reported on a progress line} -body {
    danfit::corners::cut [expr {$cores + 5}]
} -result $cores -match glob -errorOutput "danfit: corners: -jobs [expr {$cores + 5}] cut to $cores, *\n"

test corners-pool-failures {failed children are named with their reason and the others still run} -body {
    set folder [file join $runs pool_failures]
    set child [write_child $folder]
    set talking [file join $folder talking.tcl]
    set channel [open $talking w]
    puts $channel {puts stderr "danfit: no input"; exit 3}
    close $channel
    set silent [file join $folder silent.tcl]
    set channel [open $silent w]
    puts $channel {exit 2}
    close $channel
    set tclsh [info nameofexecutable]
    set commands [list \
        [list $tclsh $child $folder 0] \
        [list $tclsh $talking] \
        [list $tclsh $silent] \
        [list [file join $folder no_such_program]]]
    set result [danfit::corners::pool $commands {good reason silent missing} 2]
    set outcomes [dict get $result outcomes]
    foreach outcome $outcomes {
        puts "  [dict get $outcome status] [dict get $outcome reason]"
    }
    list {*}[lmap outcome $outcomes {dict get $outcome status}] \
        [dict get [lindex $outcomes 1] reason] \
        [dict get [lindex $outcomes 2] reason] \
        [string match "could not start: *" [dict get [lindex $outcomes 3] reason]]
} -result {ok failed failed failed {no input} {exited 2} 1}

test corners-unknown {an unknown corner fails on one line before any run starts} -body {
    set folder [file join $runs unknown]
    file delete -force $folder
    lassign [danfit corners -corners {tt nokit} -w 240 -nf 96 -id 2.3m -out $folder] status lines
    list $status [llength $lines] [lindex $lines 0] [file exists $folder]
} -result {1 1 {danfit: unknown corner "nokit": use one of tt, ss, ff, sf, fs} 0}

test corners-jobs-zero {-jobs 0 fails on one line} -body {
    set folder [file join $runs jobs]
    file delete -force $folder
    lassign [danfit corners -corners tt -jobs 0 -w 240 -nf 96 -id 2.3m -out $folder] status lines
    list $status $lines [file exists $folder]
} -result {1 {{danfit: -jobs "0" is not a whole number of at least 1}} 0}

test corners-jobs-word {-jobs x fails on one line} -body {
    set folder [file join $runs jobs]
    file delete -force $folder
    lassign [danfit corners -corners tt -jobs x -w 240 -nf 96 -id 2.3m -out $folder] status lines
    list $status $lines [file exists $folder]
} -result {1 {{danfit: -jobs "x" is not a whole number of at least 1}} 0}

test corners-failed-run {a run that fails names its corner and leaves no corners.csv} -body {
    set folder [file join $runs failed]
    file delete -force $folder
    file mkdir $folder

    # Leave an earlier summary that the failed run must remove
    close [open [file join $folder corners.csv] w]
    lassign [danfit corners -corners ss -w 240 -nf 96 -id 5 -out $folder] status lines
    list $status [string match "danfit: corner ss 27 C failed: no gate voltage reaches *" \
        [lindex $lines end]] [file exists [file join $folder corners.csv]]
} -result {1 1 0}

# The ff corner prints model warnings on standard error at every analysis,
# which must not split the lines that danfit reads
test corners-two {tt and ff at 27 C on two workers give two rows and different F_op} -body {
    set folder [file join $runs two]
    file delete -force $folder
    set started [clock milliseconds]
    lassign [danfit corners -corners {tt ff} -temps 27 -jobs 2 -w 240 -nf 96 -id 2.3m -out $folder] status lines
    set seconds [expr {([clock milliseconds] - $started) / 1000.0}]
    set summary [file join $folder corners.csv]
    set corners [summary_column $summary corner]
    lassign [summary_column $summary fop] tt ff
    puts [format "  wall %.1f s, F_op tt %s, ff %s" $seconds $tt $ff]
    list $status $corners [expr {$ff != $tt}]
} -result {0 {tt ff} 1}

cleanupTests
