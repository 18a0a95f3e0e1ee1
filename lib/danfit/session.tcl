# ngspice session

namespace eval ::danfit::session {
    # Output lines that fail a run wherever they appear
    variable fatal {
        {^\s*Error\M}
        {^\s*ERROR\M}
        {could not find a valid modelname}
        {Simulation interrupted}
        {[Ss]ingular matrix}
        {[Tt]imestep too small}
        {no such vector}
        {[Cc]annot alter}
        {[Nn]o convergence}
        {[Gg]min stepping failed}
        {[Ss]ource stepping failed}
        {doAnalyses:}
        {unknown subckt}
        {[Uu]nable to find definition}
    }

    variable deckName extract.sp
    variable logName ngspice.log
    variable errorName ngspice.err
}

# True for a plain finite number
proc ::danfit::session::number {text} {
    if {![regexp {^[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?$} $text]} {
        return 0
    }
    return [expr {abs(double($text)) < 1e300}]
}

# Put the kit's ngspice init into a run folder as .spiceinit. ngspice reads
# the one in its working folder before SPICE_USERINIT_DIR or HOME, so no
# init of the caller's can take its place. A run that signoff starts keeps
# the init that signoff names in SPICE_USERINIT_DIR, which is the sign-off's.
proc ::danfit::session::init {folder} {
    if {[info exists ::env(SIGNOFF_DIR)] && [info exists ::env(SPICE_USERINIT_DIR)]} {
        return
    }
    set text [::danfit::kit::init]
    file mkdir $folder
    set channel [open [file join $folder .spiceinit] w]
    puts $channel "* ngspice init copied by danfit from [::danfit::kit::initFile]"
    puts -nonewline $channel $text
    close $channel
}

# Run ngspice in batch, one thread, on a deck in its folder with the kit's
# init. Standard output goes to the log, and standard error to a file of its
# own or, where none is named, to the log too. Returns the exit status.
proc ::danfit::session::batch {folder deckName logName {errorName ""}} {
    if {[auto_execok ngspice] eq ""} {
        error "ngspice is not on PATH"
    }
    init $folder
    if {$errorName eq ""} {
        set streams [list >& $logName]
    } else {
        set streams [list > $logName 2> $errorName]
    }
    set here [pwd]
    cd $folder
    set failed [catch {exec env OMP_NUM_THREADS=1 ngspice -b $deckName {*}$streams} message options]
    cd $here
    if {!$failed} {
        return 0
    }
    set code [dict get $options -errorcode]
    if {[lindex $code 0] ne "CHILDSTATUS"} {
        error "ngspice did not run: [lindex [split $message \n] 0]"
    }
    return [lindex $code 2]
}

# Command line that runs a deck in batch in its folder, one thread, with the
# kit's init, for a pool of runs; standard output and error go to files
proc ::danfit::session::commandLine {folder deckName logName errorName} {
    if {[auto_execok ngspice] eq ""} {
        error "ngspice is not on PATH"
    }
    init $folder
    return [list sh -c {cd "$1" && exec env OMP_NUM_THREADS=1 ngspice -b "$2" > "$3" 2> "$4"} \
        sh $folder $deckName $logName $errorName]
}

# Run one deck in batch in its folder and return its log. Standard error goes
# to a file of its own, because ngspice's model warnings on it would
# otherwise split the printed lines of standard output.
proc ::danfit::session::run {folder deck} {
    variable deckName
    variable logName
    variable errorName
    file mkdir $folder
    set channel [open [file join $folder $deckName] w]
    puts -nonewline $channel $deck
    close $channel

    set status [batch $folder $deckName $logName $errorName]
    foreach name [list $errorName $logName] {
        set channel [open [file join $folder $name]]
        set text($name) [read $channel]
        close $channel
        check $text($name) [file join $folder $name]
    }
    if {$status} {
        error "ngspice exited with an error (see [file join $folder $logName])"
    }
    return $text($logName)
}

# Fail on the first fatal line of a log
proc ::danfit::session::check {log path} {
    variable fatal
    foreach line [split $log \n] {
        foreach pattern $fatal {
            if {[regexp $pattern $line]} {
                error "ngspice: [string trim $line] (see $path)"
            }
        }
    }
}

# Every "name = value" line of a log, as a dict; the last one of a name wins
proc ::danfit::session::values {log} {
    set result [dict create]
    foreach line [split $log \n] {
        if {[regexp {^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*(\S+)\s*$} $line -> name value]} {
            dict set result $name $value
        }
    }
    return $result
}

# One expected number from the values
proc ::danfit::session::get {values name} {
    if {![dict exists $values $name]} {
        error "ngspice printed no \"$name\" line"
    }
    set value [dict get $values $name]
    if {![number $value]} {
        error "ngspice printed a garbled \"$name = $value\" line"
    }
    return [expr {double($value)}]
}

# Several expected numbers under a prefix, as a dict by suffix
proc ::danfit::session::getAll {values prefix names} {
    set result [dict create]
    foreach name $names {
        dict set result $name [get $values ${prefix}$name]
    }
    return $result
}
