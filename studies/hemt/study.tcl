# HEMT feedback study

namespace eval ::hemt {
    variable here [file dirname [file normalize [info script]]]
    variable root [file dirname [file dirname $here]]

    # Case of section 2.4.1 at 10 GHz, with the circuit at 290 K
    variable freq 10e9
    variable temp 16.85

    # L_s of closest approach in the chapter
    variable chapter 0.4e-9

    variable defaults [dict create \
        -td {} \
        -out [file join $root build hemt] \
        -results [file join $here results.md] \
        -circuit [file join $here hemt.spice] \
        -sweep {0 2n 41}]

    # Arguments of make hemt, which the first line of results.md names
    variable makeArguments {-td {1000 2000 3000} -out build/hemt}

    variable usage {usage: tclsh studies/hemt/study.tcl -td {T_D ...} ?-out DIR? ?-results FILE? ?-circuit FILE? ?-sweep {FROM TO STEPS}?}
}

lappend auto_path [file join $::hemt::root lib]
package require danfit

# Parse the command line into settings
proc ::hemt::options {arguments} {
    variable defaults
    variable usage
    if {[llength $arguments] % 2} {
        error "missing value for [lindex $arguments end] ($usage)"
    }
    set options $defaults
    foreach {option value} $arguments {
        if {![dict exists $defaults $option]} {
            error "unknown option \"$option\" ($usage)"
        }
        dict set options $option $value
    }
    return [settings $options $arguments]
}

# Check every setting before anything is written
proc ::hemt::settings {options arguments} {
    set settings [dict create \
        td [temperatures [dict get $options -td]] \
        out [file normalize [dict get $options -out]] \
        results [file normalize [dict get $options -results]] \
        circuit [circuit [dict get $options -circuit]] \
        sweep [sweepRange [dict get $options -sweep]] \
        arguments $arguments]

    set folder [file dirname [dict get $settings results]]
    if {![file isdirectory $folder]} {
        error "no folder $folder for -results"
    }
    if {[file exists [dict get $settings out]] && ![file isdirectory [dict get $settings out]]} {
        error "-out [dict get $settings out] is not a folder"
    }
    return $settings
}

# Drain temperatures in kelvin, each a positive number and none twice
proc ::hemt::temperatures {text} {
    if {[catch {llength $text} count] || $count == 0} {
        error "-td takes a list of drain temperatures in kelvin"
    }
    set result {}
    set labels {}
    foreach value $text {
        if {![::danfit::complex::finite $value]} {
            error "-td \"$value\" is not a number of kelvin"
        }
        if {$value <= 0} {
            error "-td $value is not a temperature above 0 K"
        }
        set label [label $value]
        if {$label in $labels} {
            error "-td $value is given twice"
        }
        lappend labels $label
        lappend result [expr {double($value)}]
    }
    return $result
}

# A drain temperature as it appears in folder and subcircuit names
proc ::hemt::label {td} {
    return [regsub -all {[^0-9A-Za-z]} [format %.10g $td] p]
}

# The equivalent-circuit file, which must define subcircuit hemt
proc ::hemt::circuit {path} {
    if {![file isfile $path]} {
        error "no circuit file $path"
    }
    set channel [open $path]
    set text [read $channel]
    close $channel
    if {![regexp -nocase -line {^\s*\.subckt\s+hemt\s} $text]} {
        error "no subcircuit hemt in $path"
    }
    return [file normalize $path]
}

# FROM TO STEPS of the series-inductor sweep
proc ::hemt::sweepRange {text} {
    if {[catch {llength $text} count] || $count != 3} {
        error "-sweep takes FROM TO STEPS"
    }
    lassign $text low high steps
    set low [::danfit::extract::number $low "-sweep FROM"]
    set high [::danfit::extract::number $high "-sweep TO"]
    if {$low < 0 || $high <= $low} {
        error "-sweep needs 0 <= FROM < TO"
    }
    if {![string is integer -strict $steps] || $steps < 3} {
        error "-sweep STEPS must be a whole number of at least 3"
    }
    return [list $low $high $steps]
}

# Print a progress line
proc ::hemt::say {message} {
    puts "hemt: $message"
    flush stdout
}

# Write the wrapper that sets td, and return its file and subcircuit name
proc ::hemt::wrapper {folder circuit td} {
    set name hemt_td[label $td]
    set path [file join $folder $name.spice]
    set channel [open $path w]
    puts $channel [join [list \
        "* HEMT at a drain temperature of [format %.10g $td] K" \
        "* Written by studies/hemt/study.tcl" \
        ".include \"$circuit\"" \
        "" \
        ".subckt $name gate drain source" \
        "X1 gate drain source hemt td=[format %.12g $td]" \
        ".ends $name"] \n]
    close $channel
    return [list $path $name]
}

# Extract one drain temperature and sweep L_s through its run
proc ::hemt::case {settings td} {
    variable freq
    variable temp
    set folder [file join [dict get $settings out] td[label $td]]
    file delete -force $folder
    file mkdir $folder
    set subckt [wrapper $folder [dict get $settings circuit] $td]

    # Extract at L_s = 0
    set extractFolder [file join $folder extract]
    say [format "T_d %g K: extracting %s at %g GHz and %g C into %s" \
        $td [lindex $subckt 1] [expr {$freq / 1e9}] $temp $extractFolder]
    set extraction [::danfit::extract::run [dict create subckt $subckt \
        freq $freq temp $temp out $extractFolder quiet 1]]
    if {![dict get $extraction bias skipped]} {
        error "T_d $td K: the extraction ran a bias stage, so the circuit did not sit at 0 V"
    }
    set figures [figures $extraction]
    say [format "T_d %g K: F_op %.4f (NF_op %.3f dB), R_n %.2f ohm, Gamma_op %.4f at %.2f deg, S11 %.4f at %.2f deg" \
        $td {*}[lmap key {fop nfop rn gamma_mag gamma_deg s11_mag s11_deg} {dict get $figures $key}]]

    set feedback [approach $settings $td $extractFolder [file join $folder feedback]]
    return [dict create td $td extraction $extraction feedback $feedback figures $figures]
}

# Sweep the series inductor through one extraction, failing at an edge
proc ::hemt::approach {settings td extractFolder feedbackFolder} {
    lassign [dict get $settings sweep] low high steps
    say [format "T_d %g K: sweeping L_s from %g to %g nH in %d points into %s" \
        $td [expr {1e9 * $low}] [expr {1e9 * $high}] $steps $feedbackFolder]
    set feedback [::danfit::feedback::run [dict create from $extractFolder \
        sweep-series-l [list [format %.12g $low] [format %.12g $high] $steps] \
        out $feedbackFolder quiet 1]]
    set sweep [dict get $feedback sweep]
    set inductance [dict get $sweep inductance]
    if {[dict get $sweep edge] || $inductance <= $low || $inductance >= $high} {
        error [format "T_d %g K: the least |S11* - Gamma_op| lies at the edge of the sweep (L_s %.4g nH of %g to %g nH), so widen -sweep" \
            $td [expr {1e9 * $inductance}] [expr {1e9 * $low}] [expr {1e9 * $high}]]
    }
    say [format "T_d %g K: closest approach at L_s %.4f nH, |S11* - Gamma_op| %.4f" \
        $td [expr {1e9 * $inductance}] [dict get $sweep distance]]
    return $feedback
}

# Figures of the extraction at L_s = 0
proc ::hemt::figures {extraction} {
    set params [dict get $extraction [::danfit::extract::reported $extraction] reference]
    lassign [::danfit::report::polar [::danfit::fit::gammaOp $params]] gammaMag gammaDeg
    lassign [::danfit::report::polar [lindex [dict get $extraction sparam s] 0]] s11Mag s11Deg
    return [dict create fop [dict get $params fop] \
        nfop [::danfit::fit::decibels [dict get $params fop]] rn [dict get $params rn] \
        gamma_mag $gammaMag gamma_deg $gammaDeg s11_mag $s11Mag s11_deg $s11Deg]
}

# Lines of the table of one drain temperature
proc ::hemt::table {case} {
    variable chapter
    set figures [dict get $case figures]
    set sweep [dict get $case feedback sweep]
    set after [dict get $case feedback after params]
    return [list \
        [format "## T_d = %g K" [dict get $case td]] \
        "" \
        "| Figure | Value | Unit |" \
        "| --- | --- | --- |" \
        [format "| F_op at L_s = 0 | %.4f | |" [dict get $figures fop]] \
        [format "| NF_op at L_s = 0 | %.3f | dB |" [dict get $figures nfop]] \
        [format "| R_n at L_s = 0 | %.2f | ohm |" [dict get $figures rn]] \
        [format "| \\|Gamma_op\\| at L_s = 0 | %.4f | |" [dict get $figures gamma_mag]] \
        [format "| Angle of Gamma_op at L_s = 0 | %.2f | deg |" [dict get $figures gamma_deg]] \
        [format "| \\|S11\\| at L_s = 0 | %.4f | |" [dict get $figures s11_mag]] \
        [format "| Angle of S11 at L_s = 0 | %.2f | deg |" [dict get $figures s11_deg]] \
        [format "| L_s of closest approach | %.3f | nH |" [expr {1e9 * [dict get $sweep inductance]}]] \
        [format "| \\|S11* - Gamma_op\\| there | %.4f | |" [dict get $sweep distance]] \
        [format "| NF_op there | %.3f | dB |" [::danfit::fit::decibels [dict get $after fop]]] \
        [format "| L_s of the chapter, for comparison only | %.1f | nH |" [expr {1e9 * $chapter}]]]
}

# The command that ran the study, as a reader would type it
proc ::hemt::command {arguments} {
    set words [list tclsh studies/hemt/study.tcl]
    foreach argument $arguments {
        if {$argument eq "" || [regexp {\s} $argument]} {
            lappend words "\"$argument\""
        } else {
            lappend words $argument
        }
    }
    return [join $words " "]
}

# Text of results.md
proc ::hemt::document {settings cases} {
    variable freq
    variable temp
    variable makeArguments
    variable chapter
    set command [command [dict get $settings arguments]]
    set date [clock format [clock seconds] -format %Y-%m-%d]
    if {[dict get $settings arguments] eq $makeArguments} {
        set first "Written by studies/hemt/study.tcl via `make hemt`, which runs `$command`."
        set run "`make hemt` of $date"
    } else {
        set first "Written by studies/hemt/study.tcl with `$command`."
        set run "the run of $date"
    }
    lassign [dict get $settings sweep] low high steps
    set lines [list $first "" "# HEMT case at 10 GHz" "" \
        "The figures below are those of $run." \
        [format "Each drain temperature T_d was extracted at %g GHz with the circuit at %g C (%g K) and no bias stage." \
            [expr {$freq / 1e9}] $temp [expr {$temp + 273.15}]] \
        [format "The ideal series inductor L_s in the source lead was swept from %g to %g nH in %d points, and its closest approach was refined between them." \
            [expr {1e9 * $low}] [expr {1e9 * $high}] $steps] \
        [format "The chapter's %.1f nH is given for comparison only, because it comes from measured noise parameters and the L_s here depends on the assumed T_d." \
            [expr {1e9 * $chapter}]]]
    foreach case $cases {
        lappend lines "" {*}[table $case]
    }
    return [join $lines \n]\n
}

# Run every drain temperature and write results.md
proc ::hemt::run {settings} {
    set cases {}
    foreach td [dict get $settings td] {
        lappend cases [case $settings $td]
    }

    # Write results.md through a partial file
    set results [dict get $settings results]
    set partial $results.partial
    set channel [open $partial w]
    puts -nonewline $channel [document $settings $cases]
    close $channel
    file rename -force $partial $results
    say "results in $results"
    return $cases
}

proc ::hemt::main {arguments} {
    set start [clock milliseconds]
    if {[catch {
        run [options $arguments]
    } message]} {
        puts stderr "study.tcl: [lindex [split $message \n] 0]"
        exit 1
    }
    say [format "done in %.1f s" [expr {([clock milliseconds] - $start) / 1000.0}]]
}

if {[file normalize $::argv0] eq [file normalize [info script]]} {
    ::hemt::main $::argv
}
