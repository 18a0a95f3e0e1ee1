# danfit test runner

package require Tcl 8.6

namespace eval ::danfit::runner {
    variable here [file dirname [file normalize [info script]]]
    variable root [file dirname $here]

    # Verbosity handed to every test file through TCLTEST_OPTIONS
    variable verbose {start pass skip body error}

    # Listings of the pending file, test name to reason
    variable listed [dict create]
    variable pendingName signoff/pending
    variable usage "usage: tclsh tests/all.tcl ?-dir DIR? ?-pending FILE? ?-match PATTERN? ?-jobs N?"

    # Files waiting, files running (channel to name, start and output), and
    # the number of files left to finish
    variable queue [list]
    variable running [dict create]
    variable left 0

    # Totals over all files
    variable passed 0
    variable failed 0
    variable misses 0
    variable seen [dict create]
    variable stale [list]
}

# Report a usage or setup error and stop
proc ::danfit::runner::fatal {message} {
    puts stderr "all.tcl: $message"
    exit 2
}

# Parse the command line
proc ::danfit::runner::options {arguments} {
    variable here
    variable root
    variable pendingName
    variable usage

    set settings [dict create \
        -dir $here \
        -pending [file join $root signoff pending] \
        -match * \
        -jobs ""]
    if {[llength $arguments] % 2} {
        fatal "missing value for [lindex $arguments end] ($usage)"
    }
    foreach {option value} $arguments {
        if {$option ni {-dir -pending -match -jobs}} {
            fatal "unknown option \"$option\" ($usage)"
        }
        dict set settings $option $value
    }

    # Run as many files at once as there are cores for this process
    set jobs [dict get $settings -jobs]
    if {$jobs eq ""} {
        if {[catch {exec nproc} jobs]} {
            fatal "cannot count the cores with nproc: [lindex [split $jobs \n] 0]"
        }
    }
    if {![string is integer -strict $jobs] || $jobs < 1} {
        fatal "-jobs takes a whole number of at least 1, not \"$jobs\""
    }
    dict set settings -jobs $jobs

    if {[dict exists $arguments -pending]} {
        set pendingName [dict get $arguments -pending]
    }
    dict set settings -dir [file normalize [dict get $settings -dir]]
    dict set settings -pending [file normalize [dict get $settings -pending]]
    return $settings
}

# Read the tests: rows of the pending file
proc ::danfit::runner::readPending {path} {
    variable listed
    variable pendingName

    if {[catch {
        set channel [open $path r]
        set text [read $channel]
        close $channel
    } message options]} {
        set code [dict get $options -errorcode]
        if {[lindex $code 0] eq "POSIX"} {
            set message [lindex $code 2]
        }
        fatal "cannot read pending list $pendingName: $message"
    }

    set number 0
    foreach line [split $text \n] {
        incr number
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "#"} {
            continue
        }
        if {![regexp {^tests:(\S+)\s*(.*)$} $line -> name reason]} {
            continue
        }
        if {$reason eq ""} {
            fatal "$pendingName line $number: tests:$name has no reason"
        }
        if {[dict exists $listed $name]} {
            fatal "$pendingName line $number: tests:$name is listed twice"
        }
        dict set listed $name $reason
    }
}

# Find the test files, never descending into subfolders
proc ::danfit::runner::testFiles {dir pattern} {
    set files [list]
    foreach path [lsort [glob -nocomplain -types f -directory $dir *.test]] {
        if {[string match $pattern [file tail $path]]} {
            lappend files $path
        }
    }
    return $files
}

# Note one named result and print its line
proc ::danfit::runner::record {file outcome name {detail ""}} {
    variable listed
    variable pendingName
    variable seen
    variable stale

    dict lappend seen $name $outcome
    set isListed [dict exists $listed $name]

    switch -- $outcome {
        pass {
            dict incr file passed
            if {$isListed} {
                puts "   PASS   $name (still listed in $pendingName)"
                if {$name ni $stale} {
                    lappend stale $name
                }
            } else {
                puts "   pass   $name"
            }
        }
        fail - skip {
            if {$isListed} {
                dict incr file misses
                puts "   miss   $name (listed: [dict get $listed $name])"
            } else {
                dict incr file failed
                if {$outcome eq "fail"} {
                    puts "   FAIL   $name"
                    foreach line $detail {
                        puts "      | $line"
                    }
                } else {
                    puts "   SKIP   $name ($detail), counted as failed"
                }
            }
        }
    }
    return $file
}

# Start one test file in its own tclsh
proc ::danfit::runner::launch {path} {
    variable verbose

    set ::env(TCLTEST_OPTIONS) [list -verbose $verbose]
    set command [list [info nameofexecutable] $path </dev/null 2>@1]
    return [open |$command r]
}

# Collect the exit status of a finished test file
proc ::danfit::runner::finish {channel} {
    fconfigure $channel -blocking 1
    if {![catch {close $channel} message options]} {
        return 0
    }
    set code [dict get $options -errorcode]
    switch -- [lindex $code 0] {
        CHILDSTATUS {
            return [lindex $code 2]
        }
        CHILDKILLED {
            return "killed by [lindex $code 2]"
        }
        default {
            return "ended with \"$message\""
        }
    }
}

# Read the output of one test file and note each named result
proc ::danfit::runner::readResults {lines} {
    set file [dict create passed 0 failed 0 misses 0 named 0 skipped 0 summary {}]
    set block {}

    foreach line $lines {
        # Close a failure block once its own name comes back
        if {[llength $block] && [regexp {^==== (.*) FAILED$} $line -> name]
                && [string first "$name " [lindex $block 0]] == 0} {
            set file [record $file fail $name [lrange $block 1 end]]
            dict incr file named
            set block {}
            continue
        }
        if {[llength $block]} {
            lappend block $line
            continue
        }

        # Recognise tcltest verbose lines
        if {[regexp {^==== (.*) FAILED$} $line -> heading]} {
            set block [list $heading $line]
        } elseif {[regexp {^\+\+\+\+ (.*) PASSED$} $line -> name]} {
            set file [record $file pass $name]
        } elseif {[regexp {^\+\+\+\+ (.*) SKIPPED: (.*)$} $line -> name reason]} {
            set file [record $file skip $name $reason]
            dict incr file skipped
        } elseif {[regexp {^---- .* start$} $line] || [string trim $line] eq ""} {
            continue
        } elseif {[regexp {^.*:\tTotal\t(\d+)\tPassed\t(\d+)\tSkipped\t(\d+)\tFailed\t(\d+)$} \
                $line -> total pass skip fail]} {
            dict set file summary [dict create \
                total $total passed $pass skipped $skip failed $fail]
        } else {
            puts "      | $line"
        }
    }

    # Keep an unterminated failure block visible
    foreach line [lrange $block 1 end] {
        puts "      | $line"
    }
    return $file
}

# Decide whether a test file ran to the end
proc ::danfit::runner::problems {file status} {
    set summary [dict get $file summary]
    if {![string is integer -strict $status]} {
        return [list $status]
    }
    if {![llength $summary]} {
        return [list "exited $status with no tcltest summary"]
    }

    set problems [list]
    if {[dict get $summary total] == 0} {
        lappend problems "ran no tests"
    }
    if {$status != 0 && [dict get $summary failed] == 0} {
        lappend problems "exited $status although no test failed"
    }
    set unnamed [expr {[dict get $summary failed] - [dict get $file named]
        + [dict get $summary skipped] - [dict get $file skipped]}]
    if {$unnamed > 0} {
        lappend problems "$unnamed failed or skipped tests could not be named"
    }
    return $problems
}

# Start the next waiting file, if any
proc ::danfit::runner::startNext {} {
    variable queue
    variable running

    if {![llength $queue]} {
        return
    }
    set queue [lassign $queue path]
    set channel [launch $path]
    fconfigure $channel -blocking 0
    dict set running $channel [dict create path $path start [clock milliseconds] output ""]
    fileevent $channel readable [list ::danfit::runner::collect $channel]
    puts "   started [file tail $path]"
    flush stdout
}

# Take what a running file printed, and report it once it has ended
proc ::danfit::runner::collect {channel} {
    variable running
    variable left

    set text [read $channel]
    dict set running $channel output "[dict get $running $channel output]$text"
    if {![eof $channel]} {
        return
    }
    fileevent $channel readable {}
    set entry [dict get $running $channel]
    dict unset running $channel
    set status [finish $channel]
    set seconds [expr {([clock milliseconds] - [dict get $entry start]) / 1000.0}]
    report [dict get $entry path] [split [dict get $entry output] \n] $status $seconds
    incr left -1
    startNext
}

# Print one ended test file's results and tally them
proc ::danfit::runner::report {path lines status seconds} {
    variable passed
    variable failed
    variable misses

    set tail [file tail $path]
    puts "-- $tail"
    set file [readResults $lines]
    set problems [problems $file $status]

    # Take the pass count from the summary when names were not printed
    set filePassed [dict get $file passed]
    set summary [dict get $file summary]
    if {[llength $summary] && [dict get $summary passed] > $filePassed} {
        set filePassed [dict get $summary passed]
    }

    # Tally and print the counts of the file
    set fileFailed [dict get $file failed]
    set fileMisses [dict get $file misses]
    incr passed $filePassed
    incr failed $fileFailed
    incr misses $fileMisses
    set counts "$filePassed passed, $fileFailed failed"
    if {$fileMisses} {
        append counts ", [plural $fileMisses {listed miss} {listed misses}]"
    }
    set took [format "%.1f s" $seconds]
    if {[llength $problems]} {
        incr failed
        puts "   $tail: BROKEN, [join $problems {, }] ($counts, $took)"
    } else {
        puts "   $tail: $counts ($took)"
    }
    flush stdout
}

# Run every file, as many at once as the jobs allow
proc ::danfit::runner::runAll {files jobs} {
    variable queue
    variable left

    set queue $files
    set left [llength $files]
    for {set k 0} {$k < $jobs} {incr k} {
        startNext
    }
    while {$left > 0} {
        vwait ::danfit::runner::left
    }
}

# Name a path relative to the project root where possible
proc ::danfit::runner::shown {path} {
    variable root

    set parts [file split $path]
    set rootParts [file split $root]
    set length [llength $rootParts]
    if {[lrange $parts 0 $length-1] eq $rootParts && [llength $parts] > $length} {
        return [file join {*}[lrange $parts $length end]]
    }
    return $path
}

# Choose the singular or plural form of a count
proc ::danfit::runner::plural {count singular pluralForm} {
    if {$count == 1} {
        return "$count $singular"
    }
    return "$count $pluralForm"
}

# Find listings that no longer match a failing test
proc ::danfit::runner::judgeListings {matchGiven} {
    variable listed
    variable pendingName
    variable seen
    variable stale
    variable failed

    set unjudged 0
    foreach name [dict keys $listed] {
        if {$name in $stale} {
            puts "stale listing tests:$name: the test passes, remove its row from $pendingName"
            incr failed
        } elseif {![dict exists $seen $name]} {
            if {$matchGiven} {
                incr unjudged
                continue
            }
            puts "stale listing tests:$name: no test of that name ran"
            incr failed
        }
    }

    # Only a full run can show that a listed test is gone
    if {$unjudged} {
        puts "[plural $unjudged listing listings] in $pendingName left unjudged by -match"
    }
}

# Run every test file and print the verdict
proc ::danfit::runner::main {arguments} {
    variable root
    variable pendingName
    variable passed
    variable failed
    variable misses

    set settings [options $arguments]
    readPending [dict get $settings -pending]

    set dir [dict get $settings -dir]
    set files [testFiles $dir [dict get $settings -match]]
    if {![llength $files]} {
        fatal "no test files matching \"[dict get $settings -match]\" in [shown $dir]"
    }

    # Run the files from the project root so their relative paths agree
    cd $root
    set jobs [dict get $settings -jobs]
    puts "running [plural [llength $files] {test file} {test files}] from [shown $dir],\
        [plural $jobs {file at a time} {files at a time}]"
    flush stdout
    set start [clock milliseconds]
    runAll $files $jobs

    judgeListings [dict exists $arguments -match]

    puts [format "tests took %.1f s" [expr {([clock milliseconds] - $start) / 1000.0}]]
    if {$misses} {
        puts "[plural $misses {listed miss} {listed misses}] (see $pendingName)"
    }
    puts "$passed passed, $failed failed"
    exit [expr {$failed == 0 ? 0 : 1}]
}

::danfit::runner::main $argv
