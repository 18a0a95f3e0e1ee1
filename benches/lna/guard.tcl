# LNA operating point guard

namespace eval benchrun::guard {
    # Nets that every bench prints at its operating point, as ngspice names them
    variable nets {
        v(xdut.gn) v(xdut.gp) v(xdut.vddv) v(xdut.vcas) v(xdut.dp) v(xdut.db)
        v(rfout) v(ibias)
    }

    # Branch current of the supply source, negative while it delivers
    variable supply i(vdd)

    # Distance past vss and vdd that a net may reach, in volts
    variable margin 0.2

    # Files that the benches print the operating point to, by state of en
    variable files {on guard_on.txt off guard_off.txt}
    variable states {on "with en high" off "with en low"}
}

# Guard files that a bench prints to, state to file name
proc benchrun::guard::wanted {bench} {
    variable files
    set wanted [dict create]
    dict for {state name} $files {
        set pattern "^\\s*print\\s+\[^>\]+>\\s*[string map {. \\.} $name]\\s*$"
        if {[regexp -line -- $pattern $bench]} {
            dict set wanted $state $name
        }
    }
    if {![dict exists $wanted on]} {
        error "the bench prints no operating point to [dict get $files on] for the guard"
    }
    return $wanted
}

# Name of a net for the message, v(xdut.gn) as gn
proc benchrun::guard::netName {name} {
    regexp {^v\((?:xdut\.)?([^()]+)\)$} $name -> name
    return $name
}

# Check one operating point, and fail with one line on a net outside the
# supplies or a supply that takes current in
proc benchrun::guard::check {values vdd state} {
    variable nets
    variable supply
    variable margin
    variable states

    if {![::benchrun::number $vdd] || $vdd <= 0} {
        error "supply \"$vdd\" is not a positive number"
    }
    if {![dict exists $states $state]} {
        error "unknown state \"$state\""
    }
    set when [dict get $states $state]

    # Every net and the supply must be printed
    foreach name [concat $nets [list $supply]] {
        if {![dict exists $values $name]} {
            error "the operating point $when has no $name"
        }
    }

    # Take the net farthest outside the supplies
    set low [expr {-$margin}]
    set high [expr {$vdd + $margin}]
    set worst ""
    set distance 0.0
    foreach name $nets {
        set voltage [dict get $values $name]
        set outside [expr {max($low - $voltage, $voltage - $high)}]
        if {$outside > $distance} {
            set worst $name
            set distance $outside
        }
    }
    if {$worst ne ""} {
        error [format "operating point outside the supplies: %s at %.4g V %s, outside %.2f to %.2f V" \
            [netName $worst] [dict get $values $worst] $when $low $high]
    }

    # The source delivers current while en is high, and never takes it in
    set delivered [expr {-double([dict get $values $supply])}]
    if {$delivered < 0} {
        error [format "operating point with the vdd source taking in %.4g mA %s" \
            [expr {-1e3 * $delivered}] $when]
    }
    if {$state eq "on" && $delivered == 0} {
        error "operating point with the vdd source delivering no current $when"
    }
    return $delivered
}

# Take the plot off the names that a guard file holds, op1.v(xdut.gn) or
# tran1.v(xdut.gn)[0] as v(xdut.gn), and return the plot and the values.
# Every name must come from one op plot, the operating point that an
# analysis solved and kept, or from the first point of one transient, which
# is the operating point that it started from, never from whatever plot is
# current.
proc benchrun::guard::fromPlot {values name} {
    if {![dict size $values]} {
        error "ngspice printed no operating point to $name, so the op plot that it reads is missing"
    }
    set plots {}
    set stripped [dict create]
    dict for {key value} $values {
        if {![regexp {^(op[0-9]+)\.(.+)$} $key -> plot net]
                && ![regexp {^(tran[0-9]+)\.(.+)\[0\]$} $key -> plot net]} {
            error "$key in $name is not read from an op plot or the first point of a transient"
        }
        if {$plot ni $plots} {
            lappend plots $plot
        }
        dict set stripped $net $value
    }
    if {[llength $plots] > 1} {
        error "$name mixes the plots [join $plots { and }]"
    }
    return [list [lindex $plots 0] $stripped]
}

# Judge every operating point that a bench printed in a run folder, given
# the files of its states, and return a line for each
proc benchrun::guard::judge {wanted folder vdd} {
    variable states
    set lines {}
    dict for {state name} $wanted {
        set path [file join $folder $name]
        if {![file isfile $path]} {
            error "ngspice wrote no operating point to $path"
        }
        set printed [::benchrun::printedValues [::benchrun::readText $path] "operating point"]
        lassign [fromPlot $printed $name] plot values
        set delivered [check $values $vdd $state]
        set voltages {}
        foreach net {v(xdut.gn) v(xdut.gp) v(xdut.vcas) v(rfout)} {
            lappend voltages [format "%s %.3f V" [netName $net] [dict get $values $net]]
        }
        lappend lines [format "operating point %s (%s): %s, supply %.4g mA" \
            [dict get $states $state] $plot [join $voltages ", "] [expr {1e3 * $delivered}]]
    }
    return $lines
}
