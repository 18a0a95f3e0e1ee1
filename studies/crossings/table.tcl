# Corner crossings table

namespace eval ::crossings {
    # Figures of the table, by row of values.csv, with their formats
    variable figures {
        s11 %.2f gain %.2f nf %.2f idd %.3f ioff %.2e mirror %.2f wire_share %.4f
    }

    # Binding rows of the block. idd is judged at the nominal supply only.
    variable binding {s11 gain nf idd ioff mirror}
    variable nominal 1.8

    variable usage {usage: tclsh studies/crossings/table.tcl OUT ... (each OUT a signoff sim folder with OUT.log beside it)}
}

# Print a progress line
proc ::crossings::say {message} {
    puts stderr "table.tcl: $message"
    flush stderr
}

proc ::crossings::readText {path} {
    if {![file isfile $path]} {
        error "no file $path"
    }
    set channel [open $path]
    set text [read $channel]
    close $channel
    return $text
}

# Read values.csv of one single-point run, row name to value
proc ::crossings::values {folder} {
    set path [file join $folder spec values.csv]
    set lines [split [string trim [readText $path]] \n]
    if {[lindex $lines 0] ne "row,where,value,unit,netlist"} {
        error "$path has no values.csv header"
    }
    set values [dict create]
    set points {}
    foreach line [lrange $lines 1 end] {
        set fields [split $line ,]
        lassign $fields row where value
        if {[llength $fields] != 5 || ![string is double -strict $value]} {
            error "garbled line \"$line\" in $path"
        }
        if {[dict exists $values $row]} {
            error "row $row appears twice in $path, so the run is not one point"
        }
        dict set values $row $value
        if {$where ni $points} {
            lappend points $where
        }
    }
    if {[llength $points] != 1} {
        error "$path holds [llength $points] points, not one"
    }
    return $values
}

# Read the verdict lines that signoff sim printed, row name to status
proc ::crossings::verdicts {folder} {
    set path $folder.log
    set verdicts [dict create]
    foreach line [split [readText $path] \n] {
        if {[regexp {^row (\w+), (\w+):} $line -> row status]} {
            dict set verdicts $row $status
        }
    }
    if {![dict size $verdicts]} {
        error "$path holds no verdict line"
    }
    return $verdicts
}

# Take corner, process, passives, temperature and supply from a run's header
proc ::crossings::conditions {folder} {
    set headers [glob -nocomplain [file join $folder spec ac * header.spice]]
    if {[llength $headers] != 1} {
        error "$folder has [llength $headers] ac headers, not one"
    }
    set text [readText [lindex $headers 0]]
    set patterns {
        corner {^\*\s+(\S+)\s}
        process {/corners/(\w+)\.spice}
        res {/rescap/res_(\w+)__cap_\w+\.spice}
        cap {/rescap/res_\w+__cap_(\w+)\.spice}
        temp {^\.temp\s+(\S+)}
        vdd {^\.param\s+vdd=(\S+)}
    }
    set conditions [dict create]
    dict for {name pattern} $patterns {
        if {![regexp -line $pattern $text -> value]} {
            error "no $name in [lindex $headers 0]"
        }
        dict set conditions $name $value
    }
    return $conditions
}

# Make one table line for a run folder
proc ::crossings::line {folder} {
    variable figures
    variable binding
    variable nominal
    set values [values $folder]
    set verdicts [verdicts $folder]
    set conditions [conditions $folder]
    dict with conditions {}

    # Format the figures
    set cells [list $corner $process "$res / $cap" $temp $vdd]
    foreach {row format} $figures {
        if {![dict exists $values $row]} {
            error "no $row in [file join $folder spec values.csv]"
        }
        lappend cells [format $format [dict get $values $row]]
    }

    # Take signoff's verdict of each binding row
    set missed {}
    foreach row $binding {
        if {$row eq "idd" && $vdd != $nominal} {
            continue
        }
        if {![dict exists $verdicts $row]} {
            error "no verdict for $row in $folder.log"
        }
        switch -- [dict get $verdicts $row] {
            met {}
            missed { lappend missed $row }
            default { error "verdict \"[dict get $verdicts $row]\" of $row in $folder.log" }
        }
    }
    lappend cells [expr {[llength $missed] ? "missed [join $missed {, }]" : "all held"}]
    return "| [join $cells { | }] |"
}

proc ::crossings::main {arguments} {
    variable usage
    if {![llength $arguments]} {
        error $usage
    }
    set lines {
        "Written by studies/crossings/table.tcl from the runs' values.csv files and printed verdicts."
        ""
        "| Corner | Process | Res / cap | Temp (C) | vdd (V) | s11_max_db | gain_db | nf_db | idd_ma | ioff_ua | mirror_ratio | wire_share | Binding rows |"
        "|---|---|---|---|---|---|---|---|---|---|---|---|---|"
    }
    foreach folder $arguments {
        say "reading $folder"
        lappend lines [line [file normalize $folder]]
    }
    puts [join $lines \n]
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {::crossings::main $argv} message]} {
        puts stderr "table.tcl: $message"
        exit 1
    }
}
