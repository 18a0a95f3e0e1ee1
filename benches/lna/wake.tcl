# LNA wake bench post script

source [file join [file dirname [file normalize [info script]]] bursts.tcl]

# Fit through danfit's least squares
lappend auto_path [file join [file dirname [file dirname [file dirname [file normalize [info script]]]]] lib]
package require danfit

namespace eval benchrun::wake {
    # Bands of the gain and of the supply current about their settled values
    variable gainBand 1.0
    variable currentBand 0.05

    # Least time points in a fit window
    variable leastPoints 6

    # Largest distance of the en edge from the one the bursts are placed from
    variable edgeTolerance 1e-12

    # Largest supply current of the off state that the wake run starts
    # from, the off-state row's limit
    variable offLimit 5e-6

    # Waveforms that the deck writes, and the burst table written here
    variable settledName settled.txt
    variable wakeName wake.txt
    variable burstsName wake_bursts.txt
    variable settledColumns {v(rfout) i(vdd) v(xdut.gn) v(xdut.gp)}
    variable wakeColumns {v(rfout) i(vdd) v(xdut.gn) v(xdut.gp) v(en) v(fc)}
}

proc benchrun::wake::say {message} {
    puts stderr "wake.tcl: $message"
    flush stderr
}

# Files that a run writes, deleted before it
proc benchrun::wake::outputs {} {
    variable settledName
    variable wakeName
    variable burstsName
    return [list $settledName $wakeName $burstsName]
}

proc benchrun::wake::number {text} {
    return [expr {[string is double -strict $text] && abs(double($text)) < 1e300}]
}

# Read a file that wrdata wrote with one time scale and the vector names,
# and return a dict of columns, time first
proc benchrun::wake::readWaveform {path columns} {
    if {![file isfile $path]} {
        error "no waveform $path"
    }
    set channel [open $path]
    set lines [split [string trim [read $channel]] \n]
    close $channel
    set names [concat time $columns]
    set header [regexp -all -inline {\S+} [lindex $lines 0]]
    if {$header ne $names} {
        error "[file tail $path] holds \"$header\", not \"$names\""
    }
    set data [dict create]
    foreach name $names {
        dict set data $name {}
    }
    set previous ""
    set row 1
    foreach line [lrange $lines 1 end] {
        incr row
        set fields [regexp -all -inline {\S+} $line]
        if {[llength $fields] != [llength $names]} {
            error "[file tail $path] line $row has [llength $fields] fields, not [llength $names]"
        }
        foreach name $names field $fields {
            if {![number $field]} {
                error "[file tail $path] line $row has \"$field\" for $name"
            }
            dict lappend data $name [expr {double($field)}]
        }
        set time [lindex $fields 0]
        if {$previous ne "" && $time <= $previous} {
            error "[file tail $path] line $row goes back in time to $time s"
        }
        set previous $time
    }
    if {[llength [dict get $data time]] < 2} {
        error "[file tail $path] holds fewer than two time points"
    }
    return $data
}

# Amplitude of the tone in one window, fitted by least squares to an offset,
# a drift and the tone's cosine and sine on the simulator's own points
proc benchrun::wake::amplitude {times values start end} {
    variable leastPoints
    set omega [expr {2.0 * acos(-1) * $::benchrun::bursts::frequency}]
    set middle [expr {($start + $end) / 2.0}]
    set scale [expr {$end - $start}]
    set slack [expr {1e-6 * $scale}]
    set rows {}
    set inside {}
    foreach time $times value $values {
        if {$time < $start - $slack || $time > $end + $slack} {
            continue
        }
        lappend rows [list 1.0 [expr {($time - $middle) / $scale}] \
                          [expr {cos($omega * $time)}] [expr {sin($omega * $time)}]]
        lappend inside $value
    }
    if {[llength $rows] < $leastPoints} {
        error [format "the window at %.3f ns holds %d time points, fewer than %d" \
            [expr {$start * 1e9}] [llength $rows] $leastPoints]
    }
    if {[catch {::danfit::fit::leastSquares $rows $inside} fit]} {
        error [format "the fit of the window at %.3f ns fails: %s" [expr {$start * 1e9}] $fit]
    }
    lassign $fit offset drift cosine sine
    return [expr {hypot($cosine, $sine)}]
}

# Value of a waveform at a time, by linear interpolation
proc benchrun::wake::valueAt {times values time} {
    if {$time < [lindex $times 0] || $time > [lindex $times end]} {
        error [format "%.3f ns lies outside the run" [expr {$time * 1e9}]]
    }
    set index 0
    while {[lindex $times $index+1] < $time} {
        incr index
    }
    lassign [lrange $times $index $index+1] t1 t2
    lassign [lrange $values $index $index+1] v1 v2
    if {$t2 == $t1} {
        return $v1
    }
    return [expr {$v1 + ($v2 - $v1) * ($time - $t1) / ($t2 - $t1)}]
}

# First time after a given one at which a waveform crosses a level, rising
# or falling
proc benchrun::wake::crossing {times values level direction after} {
    set sign [expr {$direction eq "rise" ? 1.0 : -1.0}]
    for {set i 1} {$i < [llength $times]} {incr i} {
        set t2 [lindex $times $i]
        if {$t2 <= $after} {
            continue
        }
        set below [expr {$sign * ([lindex $values $i-1] - $level)}]
        set above [expr {$sign * ([lindex $values $i] - $level)}]
        if {$below < 0 && $above >= 0} {
            set t1 [lindex $times $i-1]
            return [expr {$t1 + ($t2 - $t1) * (-$below) / ($above - $below)}]
        }
    }
    return ""
}

# Time from which every later burst stays within the gain band, as the end
# of that burst's window, or "" when the last burst lies outside
proc benchrun::wake::gainSettled {rows} {
    variable gainBand
    set outside -1
    set index 0
    foreach row $rows {
        if {abs([lindex $row 2]) > $gainBand} {
            set outside $index
        }
        incr index
    }
    if {$outside == [llength $rows] - 1} {
        return ""
    }
    return [lindex $rows $outside+1 0]
}

# Time from which the current stays within its band about the settled
# value, interpolated on the step out of the band, or "" when the last point
# lies outside
proc benchrun::wake::currentSettled {times currents settled} {
    variable currentBand
    set last -1
    set index 0
    foreach current $currents {
        if {abs($current - $settled) > $currentBand * $settled} {
            set last $index
        }
        incr index
    }
    if {$last == [llength $currents] - 1} {
        return ""
    }
    if {$last < 0} {
        return [lindex $times 0]
    }
    set e1 [expr {[lindex $currents $last] / $settled - 1.0}]
    set e2 [expr {[lindex $currents $last+1] / $settled - 1.0}]
    set level [expr {$e1 > 0 ? $currentBand : -$currentBand}]
    lassign [lrange $times $last $last+1] t1 t2
    return [expr {$t1 + ($t2 - $t1) * ($e1 - $level) / ($e1 - $e2)}]
}

# Charge drawn above the settled current from a time to the end of the run
proc benchrun::wake::charge {times currents settled from} {
    set total 0.0
    set previousTime $from
    set previousExcess [expr {[valueAt $times $currents $from] - $settled}]
    foreach time $times current $currents {
        if {$time <= $from} {
            continue
        }
        set excess [expr {$current - $settled}]
        set total [expr {$total + ($time - $previousTime) * ($excess + $previousExcess) / 2.0}]
        set previousTime $time
        set previousExcess $excess
    }
    return $total
}

# Amplitude of every burst window against the settled one, as rows of
# window end, amplitude and offset in dB
proc benchrun::wake::burstRows {times outputs windows settledAmplitude} {
    set rows {}
    foreach window $windows {
        lassign $window start end
        if {$end > [lindex $times end]} {
            error [format "the run ends at %.1f ns, before the burst window at %.1f ns" \
                [expr {[lindex $times end] * 1e9}] [expr {$start * 1e9}]]
        }
        set amplitude [amplitude $times $outputs $start $end]
        if {$amplitude <= 0} {
            error [format "no tone in the burst window at %.1f ns" [expr {$start * 1e9}]]
        }
        lappend rows [list $end $amplitude [expr {20.0 * log10($amplitude / $settledAmplitude)}]]
    }
    return $rows
}

# Write the burst table beside the waveforms
proc benchrun::wake::writeRows {path rows edge} {
    set channel [open $path w]
    puts $channel "end_ns amplitude_mv offset_db"
    foreach row $rows {
        lassign $row end amplitude offset
        puts $channel [format "%.3f %.5f %.4f" [expr {($end - $edge) * 1e9}] [expr {$amplitude * 1e3}] $offset]
    }
    close $channel
}

# Figures of one run folder at a supply
proc benchrun::wake::figures {folder vdd} {
    variable settledName
    variable wakeName
    variable burstsName
    variable settledColumns
    variable wakeColumns
    variable edgeTolerance
    variable offLimit
    variable gainBand
    variable currentBand

    if {![number $vdd] || $vdd <= 0} {
        error "supply \"$vdd\" is not a positive number"
    }
    set settled [readWaveform [file join $folder $settledName] $settledColumns]
    set wake [readWaveform [file join $folder $wakeName] $wakeColumns]
    set windows [::benchrun::bursts::windows]

    # Settled current and amplitude from the enabled operating point
    set current [expr {-[lindex [dict get $settled i(vdd)] 0]}]
    if {$current <= 0} {
        error "the settled run starts with the supply delivering no current"
    }
    set settledAmplitude [amplitude [dict get $settled time] [dict get $settled v(rfout)] \
                              {*}[lindex $windows 0]]
    say [format "settled: %.4f mA, output %.4f mV at 915 MHz" [expr {$current * 1e3}] \
        [expr {$settledAmplitude * 1e3}]]

    # Start from the off state
    set start [expr {abs([lindex [dict get $wake i(vdd)] 0])}]
    if {$start > $offLimit} {
        error [format "the wake run starts with %.4g uA drawn, more than the %g uA of the off state" \
            [expr {$start * 1e6}] [expr {$offLimit * 1e6}]]
    }

    # en edge and fc fall of the wake run
    set times [dict get $wake time]
    set edge [crossing $times [dict get $wake v(en)] [expr {$vdd / 2.0}] rise 0]
    if {$edge eq ""} {
        error "en never rises through [expr {$vdd / 2.0}] V"
    }
    if {abs($edge - $::benchrun::bursts::edge) > $edgeTolerance} {
        error [format "en rises at %.4f ns, but the bursts are placed from %.4f ns" \
            [expr {$edge * 1e9}] [expr {$::benchrun::bursts::edge * 1e9}]]
    }
    set fall [crossing $times [dict get $wake v(fc)] [expr {$vdd / 2.0}] fall $edge]
    if {$fall eq ""} {
        error "fc never falls through [expr {$vdd / 2.0}] V after the en edge"
    }
    set length [expr {([lindex $times end] - $edge) * 1e9}]

    # Gain from the bursts
    set rows [burstRows $times [dict get $wake v(rfout)] $windows $settledAmplitude]
    writeRows [file join $folder $burstsName] $rows $edge
    set inside [gainSettled $rows]
    if {$inside eq ""} {
        say [format "the gain is not within %g dB at the last burst (%+.2f dB), so wake_ns is the run's length" \
            $gainBand [lindex $rows end 2]]
        set wakeNs $length
    } else {
        set wakeNs [expr {($inside - $edge) * 1e9}]
        set index [lsearch -exact -index 0 $rows $inside]
        set spacing [expr {$index > 0 ? ($inside - [lindex $rows $index-1 0]) * 1e9 : $wakeNs}]
        say [format "gain within %g dB from %.1f ns, resolved to the burst spacing of %.1f ns there" \
            $gainBand $wakeNs $spacing]
    }

    # Supply current
    set currents {}
    foreach value [dict get $wake i(vdd)] {
        lappend currents [expr {-$value}]
    }
    set steady [currentSettled $times $currents $current]
    if {$steady eq ""} {
        say [format "the supply current is not within %g%% at the end of the run (%.4f mA), so settle_ns is the run's length" \
            [expr {100 * $currentBand}] [expr {[lindex $currents end] * 1e3}]]
        set settleNs $length
    } else {
        set settleNs [expr {max(0.0, ($steady - $edge) * 1e9)}]
    }
    set chargeNc [expr {[charge $times $currents $current $edge] * 1e9}]

    # Gate voltages at the fall of fc, beside their settled values
    set values [dict create \
        wake_ns [format %.4g $wakeNs] \
        settle_ns [format %.4g $settleNs] \
        wake_charge_nc [format %.4g $chargeNc]]
    foreach net {gn gp} {
        dict set values ${net}_fc_v [format %.5g [valueAt $times [dict get $wake v(xdut.$net)] $fall]]
        dict set values ${net}_on_v [format %.5g [lindex [dict get $settled v(xdut.$net)] 0]]
    }
    dict set values idd_on_ma [format %.5g [expr {$current * 1e3}]]
    dict set values out_mv [format %.5g [expr {$settledAmplitude * 1e3}]]
    return $values
}
