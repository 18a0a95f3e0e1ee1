# Extraction over corners

namespace eval ::danfit::corners {
    # Settings of the corners command itself
    variable own {corners temps temp jobs out}

    # Extraction settings handed on to every run
    variable passed {device w l nf id vds freq rg check terminations}

    variable defaultOut [file join build danfit corners]
    variable summaryName corners.csv

    # The command line that every run starts
    variable program [file join [file dirname [file dirname $::danfit::library]] bin danfit]

    # State of the pool while it runs
    variable commands {}
    variable labels {}
    variable waiting {}
    variable running 0
    variable outcomes [dict create]
}

# Print a progress line
proc ::danfit::corners::say {message} {
    puts stderr "danfit: corners: $message"
    flush stderr
}

# Count of cores of this machine
proc ::danfit::corners::cores {} {
    return [exec nproc]
}

# A job limit as a whole number of at least 1
proc ::danfit::corners::jobCount {text} {
    if {![string is integer -strict $text] || $text < 1} {
        error "-jobs \"$text\" is not a whole number of at least 1"
    }
    return [expr {int($text)}]
}

# Cut a job limit to the count of cores
proc ::danfit::corners::cut {limit} {
    set limit [jobCount $limit]
    set cores [cores]
    if {$limit > $cores} {
        say "-jobs $limit cut to $cores, the count of cores"
        return $cores
    }
    return $limit
}

# A count with the singular or plural noun
proc ::danfit::corners::plural {count singular pluralForm} {
    if {$count == 1} {
        return "$count $singular"
    }
    return "$count $pluralForm"
}

# Label of one run, as in "ss 27 C"
proc ::danfit::corners::label {corner temp} {
    return [format "%s %g C" $corner $temp]
}

# Check every setting and plan one run per corner and temperature
proc ::danfit::corners::settings {options} {
    variable own
    variable passed
    variable defaultOut

    # Split own settings from those of the runs
    set plan [dict create corners {} temps {} temp 27 jobs {} out $defaultOut]
    set extract [dict create]
    foreach {key value} $options {
        if {$key in $own} {
            dict set plan $key $value
        } elseif {$key in $passed} {
            dict set extract $key $value
        } else {
            error "\"-$key\" is not a setting of corners"
        }
    }
    dict with plan {}

    # Fill in and check the lists and the job limit
    if {![string is list $corners] || ![llength $corners]} {
        error "-corners is required, as a list such as {tt ss ff}"
    }
    if {$temps eq ""} {
        set temps [list $temp]
    }
    if {![string is list $temps]} {
        error "-temps \"$temps\" is not a list"
    }
    if {$jobs eq ""} {
        set jobs [cores]
    }
    dict set plan jobs [jobCount $jobs]
    if {$out eq ""} {
        error "-out needs a folder"
    }

    # Check each run as extract would, before any of them starts
    set runs {}
    set folders {}
    foreach corner $corners {
        foreach temp $temps {
            set folder [file join $out [format "%s_%gC" $corner \
                [::danfit::extract::number $temp -temp]]]
            set options [dict merge $extract [dict create corner $corner temp $temp out $folder]]
            ::danfit::extract::settings $options
            set name [label $corner [::danfit::extract::number $temp -temp]]
            if {$folder in $folders} {
                error "$name is listed twice"
            }
            lappend folders $folder
            lappend runs [dict create corner $corner temp $temp label $name \
                folder $folder options $options]
        }
    }
    dict set plan runs $runs
    return $plan
}

# The command line of one run
proc ::danfit::corners::command {run} {
    variable program
    set arguments {}
    dict for {key value} [dict get $run options] {
        lappend arguments -$key $value
    }
    return [list [info nameofexecutable] $program extract {*}$arguments]
}

# Run command lines, at most limit of them at once, and return the count
# of workers and one outcome per command (status ok or failed, reason, seconds)
proc ::danfit::corners::pool {commandLines names limit} {
    variable commands $commandLines
    variable labels $names
    variable waiting {}
    variable running 0
    variable outcomes [dict create]

    set count [llength $commands]
    set workers [cut $limit]
    if {$workers > $count} {
        set workers $count
    }
    say "starting [plural $count run runs] on [plural $workers worker workers]"
    for {set i 0} {$i < $count} {incr i} {
        lappend waiting $i
    }

    # Keep the workers busy until the last run ends
    fill $workers
    while {$running > 0} {
        vwait [namespace current]::running
        fill $workers
    }

    set result {}
    for {set i 0} {$i < $count} {incr i} {
        lappend result [dict get $outcomes $i]
    }
    return [dict create workers $workers outcomes $result]
}

# Start waiting commands while a worker is free
proc ::danfit::corners::fill {workers} {
    variable waiting
    variable running
    while {$running < $workers && [llength $waiting]} {
        set i [lindex $waiting 0]
        set waiting [lrange $waiting 1 end]
        start $i
    }
}

# Start one command with its stderr merged into the pipe
proc ::danfit::corners::start {i} {
    variable commands
    variable labels
    variable running
    variable outcomes

    set name [lindex $labels $i]
    set started [clock milliseconds]
    if {[catch {
        open |[list {*}[lindex $commands $i] </dev/null 2>@1] r
    } channel]} {
        say "$name failed"
        dict set outcomes $i [dict create status failed \
            reason "could not start: $channel" seconds 0]
        return
    }
    fconfigure $channel -blocking 0 -buffering line
    dict set outcomes $i [dict create status running reason {} started $started]
    incr running
    say "$name started"
    fileevent $channel readable [list [namespace current]::heard $i $channel]
}

# Forward the progress lines of a run and close it at its end. Only lines
# that begin with "danfit: " are forwarded, because the run's table comes
# through the same pipe and corners.csv replaces it.
proc ::danfit::corners::heard {i channel} {
    variable labels
    variable outcomes

    while {[gets $channel line] >= 0} {
        if {[string match "danfit: *" $line]} {
            puts stderr "\[[lindex $labels $i]\] $line"
            flush stderr
            dict set outcomes $i reason [string range $line 8 end]
        }
    }
    if {[eof $channel]} {
        finish $i $channel
    }
}

# Note how a run ended and free its worker
proc ::danfit::corners::finish {i channel} {
    variable labels
    variable running
    variable outcomes

    fileevent $channel readable {}
    fconfigure $channel -blocking 1
    set status ok
    if {[catch {close $channel} message options]} {
        set status failed
        set code [dict get $options -errorcode]
        set reason [dict get $outcomes $i reason]
        if {[lindex $code 0] eq "CHILDKILLED"} {
            set reason "killed by [lindex $code 2]"
        } elseif {[lindex $code 0] ne "CHILDSTATUS"} {
            set reason [lindex [split $message \n] 0]
        } elseif {$reason eq ""} {
            set reason "exited [lindex $code 2]"
        }
        dict set outcomes $i reason $reason
    } else {
        dict set outcomes $i reason {}
    }
    set seconds [expr {([clock milliseconds] - [dict get $outcomes $i started]) / 1000.0}]
    dict set outcomes $i status $status
    dict set outcomes $i seconds $seconds

    set name [lindex $labels $i]
    if {$status eq "ok"} {
        say [format "%s done in %.0f s" $name $seconds]
    } else {
        say "$name failed"
    }
    incr running -1
}

# Name every failed run of a pool, each as "WHAT LABEL failed: reason",
# the last one through the error
proc ::danfit::corners::failed {what labels outcomes} {
    set failures {}
    foreach label $labels outcome $outcomes {
        if {[dict get $outcome status] ne "ok"} {
            lappend failures "$what $label failed: [dict get $outcome reason]"
        }
    }
    if {[llength $failures]} {
        foreach line [lrange $failures 0 end-1] {
            puts stderr "danfit: $line"
        }
        error [lindex $failures end]
    }
}

# The reported row of a run's results.csv, as a dict by column
proc ::danfit::corners::reportedRow {folder} {
    set path [file join $folder $::danfit::report::resultsName]
    set channel [open $path]
    set lines [split [string trim [read $channel]] \n]
    close $channel
    set header [split [lindex $lines 0] ,]
    set rows [lmap line [lrange $lines 1 end] {
        set row [dict create]
        foreach column $header field [split $line ,] {
            dict set row $column $field
        }
        set row
    }]

    # Take the drawn gate where there is one
    foreach gate {drawn intrinsic} {
        foreach row $rows {
            if {[dict get $row gate] eq $gate && [dict get $row method] eq "reference"} {
                return $row
            }
        }
    }
    error "no reference row in $path"
}

# Write corners.csv beside the run folders
proc ::danfit::corners::writeSummary {out runs rows} {
    variable summaryName
    set lines [list [join [list corner temp_c {*}$::danfit::report::columns] ,]]
    foreach run $runs row $rows {
        lappend lines [join [list [dict get $run corner] \
            [format %g [::danfit::extract::number [dict get $run temp] -temp]] \
            {*}[lmap column $::danfit::report::columns {dict get $row $column}]] ,]
    }
    set path [file join $out $summaryName]
    set channel [open $path.partial w]
    puts $channel [join $lines \n]
    close $channel
    file rename -force $path.partial $path
    return $path
}

# The terminal table over all runs
proc ::danfit::corners::table {runs rows} {
    set layout "%-6s %6s %7s %7s %7s %7s %7s %7s %8s %8s %7s %7s %9s"
    lappend lines [format $layout corner temp V_GS gm f_T F_op NF_op R_n G_op B_op |G_op| angle residual]
    lappend lines [format $layout "" C V mS GHz "" dB ohm mS mS "" deg dB]
    foreach run $runs row $rows {
        set sign [::danfit::kit::device [dict get $row device] sign]
        lappend lines [format "%-6s %6g %7.4f %7.3f %7.2f %7.4f %7.3f %7.2f %8.4f %8.4f %7.4f %7.2f %9.2e" \
            [dict get $run corner] [dict get $row temp_c] \
            [expr {$sign * [dict get $row vgs_v]}] [expr {1e3 * [dict get $row gm_s]}] \
            [expr {[dict get $row ft_hz] / 1e9}] [dict get $row fop] [dict get $row nfop_db] \
            [dict get $row rn_ohm] [expr {1e3 * [dict get $row gop_s]}] \
            [expr {1e3 * [dict get $row bop_s]}] [dict get $row gamma_op_mag] \
            [dict get $row gamma_op_deg] [dict get $row residual_db]]
    }
    return [join $lines \n]
}

# Run the extraction at every corner and temperature and return the table
proc ::danfit::corners::run {options} {
    variable summaryName
    set plan [settings $options]
    set out [dict get $plan out]
    set runs [dict get $plan runs]

    # Clear a summary of an earlier run so that a failure leaves none
    file mkdir $out
    set summary [file join $out $summaryName]
    file delete $summary $summary.partial

    set result [pool [lmap run $runs {command $run}] \
        [lmap run $runs {dict get $run label}] [dict get $plan jobs]]

    # Name every failed run, the last one through the error
    failed corner [lmap run $runs {dict get $run label}] [dict get $result outcomes]

    set rows [lmap run $runs {reportedRow [dict get $run folder]}]
    set path [writeSummary $out $runs $rows]
    say "summary in $path"
    return [table $runs $rows]
}
