# Noise-parameter extraction

namespace eval ::danfit::extract {
    variable defaults {
        device nfet_01v8 w {} l 0.15 nf 1 id {} vds 0.9 freq 915e6
        corner tt temp 27 rg auto out {} check {} terminations {} quiet 0
        subckt {} source-l {}
    }

    # Reference impedance of Gamma and eq. (2.1)
    variable z0 50.0
}

# Print a progress line
proc ::danfit::extract::say {settings message} {
    if {![dict get $settings quiet]} {
        puts stderr "danfit: $message"
        flush stderr
    }
}

# A number with an optional SPICE scale suffix (2m, 915meg, 1e-3)
proc ::danfit::extract::number {text name} {
    set scales {t 1e12 g 1e9 meg 1e6 k 1e3 m 1e-3 u 1e-6 n 1e-9 p 1e-12 f 1e-15}
    set lower [string tolower [string trim $text]]
    if {![regexp {^([-+]?(?:[0-9]+\.?[0-9]*|\.[0-9]+)(?:e[-+]?[0-9]+)?)(meg|[tgkmunpf])?$} $lower -> mantissa suffix]} {
        error "$name \"$text\" is not a number"
    }
    set value [expr {double($mantissa)}]
    if {$suffix ne ""} {
        set value [expr {$value * [dict get $scales $suffix]}]
    }
    return $value
}

# Check and complete the settings of one extraction
proc ::danfit::extract::settings {options} {
    variable defaults
    set settings [merged $defaults $options]
    dict with settings {}

    ::danfit::kit::device $device subckt
    ::danfit::kit::checkCorner $corner
    dict set settings part [part $subckt]
    foreach key {w l nf} {
        if {$subckt ne "" && [dict exists $options $key]} {
            error "-$key applies to a kit device, not to a subcircuit"
        }
    }
    if {$subckt ne ""} {
        dict set settings l ""
        dict set settings nf ""
    }
    set required [expr {$subckt eq "" ? {w id} : {}}]
    foreach key $required {
        if {[dict get $settings $key] eq ""} {
            error "-$key is required"
        }
    }
    foreach key {w l nf id vds freq temp} {
        if {[dict get $settings $key] ne ""} {
            dict set settings $key [number [dict get $settings $key] -$key]
        }
    }
    dict with settings {}
    if {$subckt eq ""} {
        if {$nf < 1 || $nf != int($nf)} {
            error "-nf $nf is not a whole number of fingers"
        }
        dict set settings nf [expr {int($nf)}]
    }
    foreach key {w l id freq} {
        set value [dict get $settings $key]
        if {$value ne "" && $value <= 0} {
            error "-$key must be positive"
        }
    }
    if {$vds <= 0 || $vds > $::danfit::kit::vgsMax} {
        error "-vds $vds is outside 0 to $::danfit::kit::vgsMax V (give its magnitude for a pfet)"
    }
    if {$temp < -55 || $temp > 150} {
        error "-temp $temp is outside -55 to 150 C"
    }
    if {[dict get $settings source-l] ne ""} {
        set inductance [number [dict get $settings source-l] -source-l]
        if {$inductance <= 0} {
            error "-source-l must be a positive inductance"
        }
        dict set settings source-l $inductance
    }
    if {$subckt eq ""} {
        ::danfit::kit::checkSize $device $w $l [dict get $settings nf]
    }
    dict set settings sign [::danfit::kit::device $device sign]
    dict set settings instance \
        m.xdut_intrinsic.[::danfit::kit::device $device inner]
    dict set settings gateResistance [gateResistance $settings]
    if {$out eq ""} {
        set name [expr {$subckt eq "" ? $device : [dict get $settings part name]}]
        dict set settings out [file join build danfit \
            [format "%s_%s_%gC" $name $corner $temp]]
    }
    if {$check ne ""} {
        dict set settings checkPoints [readCheck $check]
    } else {
        dict set settings checkPoints {}
    }
    if {$terminations ne ""} {
        dict set settings terminations [::danfit::gains::readTerminations $terminations $::danfit::extract::z0]
    }
    return $settings
}

# The subcircuit of -subckt FILE NAME, whose ports must be gate, drain and
# source in that order, as a dict of file and name; empty for a kit device
proc ::danfit::extract::part {subckt} {
    if {$subckt eq ""} {
        return {}
    }
    if {[catch {llength $subckt} count] || $count != 2} {
        error "-subckt takes a file and a subcircuit name"
    }
    lassign $subckt path name
    if {![file isfile $path]} {
        error "no subcircuit file $path"
    }
    set ports [ports $path $name {}]
    if {$ports eq ""} {
        error "no subcircuit $name in $path or the files it includes"
    }
    if {[llength $ports] != 3} {
        error "subcircuit $name in $path has [llength $ports] ports, not gate, drain and source"
    }
    return [dict create file [file normalize $path] name $name]
}

# Ports of a subcircuit in a file or in the files that it includes, with
# continuation lines joined; empty where it is not found
proc ::danfit::extract::ports {path name seen} {
    set path [file normalize $path]
    if {$path in $seen || ![file isfile $path]} {
        return ""
    }
    lappend seen $path
    set channel [open $path]
    set text [read $channel]
    close $channel
    set lines {}
    foreach line [split $text \n] {
        if {[string index $line 0] eq "+" && [llength $lines]} {
            lset lines end "[lindex $lines end] [string range $line 1 end]"
        } else {
            lappend lines $line
        }
    }
    foreach line $lines {
        set fields [regexp -all -inline {\S+} $line]
        set keyword [string tolower [lindex $fields 0]]
        if {$keyword in {.include .inc}} {
            set included [string trim [lindex $fields 1] {"'}]
            if {[file pathtype $included] ne "absolute"} {
                set included [file join [file dirname $path] $included]
            }
            set found [ports $included $name $seen]
            if {$found ne ""} {
                return $found
            }
            continue
        }
        if {$keyword ne ".subckt" || ![string equal -nocase [lindex $fields 1] $name]} {
            continue
        }
        return [lmap field [lrange $fields 2 end] {
            if {[string first = $field] >= 0 || [string tolower $field] eq "params:"} break
            set field
        }]
    }
    return ""
}

# True when the bias stage is skipped: a subcircuit given no current
proc ::danfit::extract::unbiased {settings} {
    return [expr {[dict get $settings subckt] ne "" && [dict get $settings id] eq ""}]
}

# Gate resistance of the drawn fingers: sheet times W_f over L, a third
# of it for a finger contacted at one end, over the finger count
proc ::danfit::extract::gateResistance {settings} {
    dict with settings {}
    if {$rg eq "auto" && $subckt ne ""} {
        return 0.0
    }
    if {$rg eq "auto"} {
        set finger [expr {$w / $nf}]
        return [expr {[::danfit::kit::polySheet] * $finger / $l / 3.0 / $nf}]
    }
    set value [number $rg -rg]
    if {$value < 0} {
        error "-rg must be auto, 0 or a resistance"
    }
    return $value
}

# Lines of a file of impedances, each a name and count numbers, as lists
# of line number, name and numbers. Blank lines and # comments are skipped.
proc ::danfit::extract::records {path kind count} {
    if {![file isfile $path]} {
        error "no $kind file $path"
    }
    set channel [open $path]
    set text [read $channel]
    close $channel
    set records {}
    set lineNumber 0
    foreach line [split $text \n] {
        incr lineNumber
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "#"} {
            continue
        }
        set fields [regexp -all -inline {\S+} $line]
        set numbers [lrange $fields 1 end]
        set finite [lmap x $numbers {::danfit::complex::finite $x}]
        if {[llength $fields] != $count + 1 || 0 in $finite} {
            error "garbled line $lineNumber of $path: \"$line\""
        }
        lappend records [list $lineNumber [lindex $fields 0] $numbers]
    }
    return $records
}

# Source impedances of a check file: lines of "name R X" in ohms
proc ::danfit::extract::readCheck {path} {
    variable z0
    set points {}
    foreach record [records $path check 2] {
        lassign $record lineNumber name numbers
        lassign $numbers resistance reactance
        if {$resistance <= 0} {
            error "line $lineNumber of $path: R must be positive"
        }
        set admittance [::danfit::complex::inverse [list $resistance $reactance]]
        lappend points [dict create name $name z [list $resistance $reactance] \
            y $admittance gamma [::danfit::complex::gamma $admittance [expr {1 / $z0}]]]
    }
    if {![llength $points]} {
        error "no source impedance in $path"
    }
    return $points
}

# Settings from defaults and options, failing on an unknown option
proc ::danfit::extract::merged {defaults options} {
    set settings $defaults
    foreach {key value} $options {
        if {![dict exists $defaults $key]} {
            error "unknown setting \"$key\""
        }
        dict set settings $key $value
    }
    return $settings
}

# Coupling capacitor of 0.1 milliohm at the analysis frequency
proc ::danfit::extract::coupler {settings} {
    return [format %.6g [expr {1 / (2 * acos(-1) * [dict get $settings freq] * 1e-4)}]]
}

# Drain bias, negative for a pfet, and 0 where the bias stage is skipped
proc ::danfit::extract::drain {settings} {
    if {[unbiased $settings]} {
        return 0
    }
    return [format %.6g [expr {[dict get $settings sign] * [dict get $settings vds]}]]
}

# Subcircuit and size of the device on an instance line
proc ::danfit::extract::device {settings} {
    dict with settings {}
    if {$subckt ne ""} {
        return [dict get $settings part name]
    }
    return [format "%s w=%.6g l=%.6g nf=%d" [::danfit::kit::device $device subckt] $w $l $nf]
}

# Lines of one copy of the device named X$name between a drain and a gate
# node, with its source (and the body of a kit device) to ground directly
# or through the ideal inductor of -source-l
proc ::danfit::extract::instance {settings name drain gate} {
    set source 0
    set lines {}
    set inductance [dict get $settings source-l]
    if {$inductance ne ""} {
        set source s$name
        lappend lines "Lsrc$name $source 0 [format %.12g $inductance]"
    }
    if {[dict get $settings subckt] ne ""} {
        set line "X$name $gate $drain $source [device $settings]"
    } else {
        set line "X$name $drain $gate $source $source [device $settings]"
    }
    return [linsert $lines 0 $line]
}

# What is extracted, for the title lines
proc ::danfit::extract::subject {settings} {
    dict with settings {}
    if {$subckt ne ""} {
        set text "subcircuit [dict get $settings part name] of [file tail [dict get $settings part file]]"
    } else {
        set text [format "%s W %g um L %g um nf %d" $device $w $l $nf]
    }
    if {[dict get $settings source-l] ne ""} {
        append text [format ", source inductor %g nH" [expr {1e9 * [dict get $settings source-l]}]]
    }
    return $text
}

# Variants of the gate: intrinsic, and with the drawn gate resistance
proc ::danfit::extract::variants {settings} {
    set variants [list intrinsic 0]
    set resistance [dict get $settings gateResistance]
    if {$resistance > 0} {
        lappend variants drawn $resistance
    }
    return $variants
}

# Netlist of the extraction deck: one noise copy of the device for each
# variant of the gate and one .sp copy, all on the same gate and drain bias.
# The couplers are sized for 0.1 milliohm at the analysis frequency, not
# 1 F, because a 1 F capacitor next to a source of a few kilohms leaves
# ngspice's noise solve ill-conditioned (7e-4 dB of fit residual at M1).
proc ::danfit::extract::netlist {settings} {
    dict with settings {}
    set coupler [coupler $settings]
    set drain [drain $settings]
    set current [expr {$id eq "" ? "no bias" : [format "I_D %g A" $id]}]
    lappend lines \
        [format "danfit extraction: %s, %s, %s, %g C" [subject $settings] $current $corner $temp] \
        {*}[::danfit::kit::section $corner] \
        ".temp $temp"
    if {$subckt ne ""} {
        lappend lines ".include \"[dict get $settings part file]\""
    }
    lappend lines \
        "" \
        "* Gate bias, and the drain bias of the copy that the bias solve reads" \
        "Vg gbias 0 0" \
        "Vd dbias 0 $drain"
    foreach {variant resistance} [variants $settings] {
        set s _$variant
        set supply [expr {$variant eq "intrinsic" ? "dbias" : "dbias$s"}]
        lappend lines "" "* Noise copy, $variant gate, fed through 1 H chokes"
        if {$variant ne "intrinsic"} {
            lappend lines "Vd$s dbias$s 0 $drain"
        }
        lappend lines \
            "Lg$s gbias g$s 1" \
            "Ld$s $supply d$s 1" \
            {*}[instance $settings dut$s d$s g$s]
        if {$variant eq "intrinsic"} {
            lappend lines "Cin$s in$s g$s $coupler"
        } else {
            lappend lines "Rg$s gx$s g$s [format %.12g $resistance]" "Cin$s in$s gx$s $coupler"
        }
        lappend lines \
            "Cout$s d$s out$s $coupler" \
            "Rl$s out$s 0 50 noisy=0" \
            "Is$s 0 in$s dc 0 ac 1" \
            "Rs$s in$s 0 50" \
            "Cs$s in$s 0 1e-30" \
            "Ls$s in$s 0 1e12"
    }

    # One copy between two 50 ohm ports for .sp, with the gate that danfit reports
    set resistance [dict get $settings gateResistance]
    lappend lines "" "* Copy between two 50 ohm ports for .sp" \
        "Vdsp dspbias 0 $drain" \
        "Lgsp gbias gsp 1" \
        "Ldsp dspbias dsp 1" \
        {*}[instance $settings sp dsp gsp]
    if {$resistance > 0} {
        lappend lines "Rgsp gspx gsp [format %.12g $resistance]" "Cp1 p1 gspx $coupler"
    } else {
        lappend lines "Cp1 p1 gsp $coupler"
    }
    lappend lines \
        "Cp2 p2 dsp $coupler" \
        "Vp1 p1 0 dc 0 ac 1 portnum 1 z0 50" \
        "Vp2 p2 0 dc 0 ac 0 portnum 2 z0 50"
    if {[dict get $settings terminations] ne ""} {
        lappend lines {*}[::danfit::gains::netlist $settings]
    }
    return [join $lines \n]
}

# The whole deck: netlist, then one .control block for every stage
proc ::danfit::extract::deck {settings} {
    set lines [list [netlist $settings] "" ".control" \
        "set num_threads=1" \
        "set numdgt=12" \
        "" \
        [::danfit::bias::control $settings]]
    set admittances [lmap point [dict get $settings checkPoints] {dict get $point y}]
    foreach {variant resistance} [variants $settings] {
        lappend lines "" "* Grid of the $variant gate, R_g [format %.4g $resistance] ohm" \
            [::danfit::grid::control $settings $variant]
        if {[llength $admittances]} {
            lappend lines "" "* Direct runs at the check impedances" \
                [::danfit::grid::direct $settings $variant $admittances]
        }
    }
    lappend lines "" "* S-parameters" [::danfit::sparam::control $settings sp]
    if {[dict get $settings terminations] ne ""} {
        lappend lines "" "* Terminated copies" [::danfit::gains::control $settings]
    }
    lappend lines "" "echo \"danfit_done = 1\"" ".endc" ".end" ""
    return [join $lines \n]
}

# Run one extraction and return its result
proc ::danfit::extract::run {options} {
    set settings [settings $options]
    set out [dict get $settings out]
    set partial $out.partial
    file delete -force $partial
    file mkdir $partial

    say $settings "[subject $settings] at [dict get $settings corner], [dict get $settings temp] C: running ngspice in $partial"
    if {[unbiased $settings]} {
        say $settings "bias stage skipped: no -id, so the subcircuit is taken as linear and its ports sit at 0 V"
    }
    set log [::danfit::session::run $partial [deck $settings]]
    set values [::danfit::session::values $log]

    say $settings "reading the bias point"
    set result [dict create settings $settings]
    dict set result bias [::danfit::bias::read $values $settings]

    foreach {variant resistance} [variants $settings] {
        say $settings "reading the grid and fitting ($variant gate, R_g [format %.3g $resistance] ohm)"
        set grid [::danfit::grid::read $values $variant]
        set fine [dict get $grid fine]
        set reference [::danfit::fit::reference $fine]
        dict set grid inside [inside $reference $fine]
        set linear [::danfit::fit::linear $fine]
        dict set result $variant [dict create resistance $resistance grid $grid \
            reference $reference linear $linear \
            uncorrelated [::danfit::fit::uncorrelated $reference]]
        if {[llength [dict get $settings checkPoints]]} {
            set direct [::danfit::grid::readDirect $values $variant \
                [llength [dict get $settings checkPoints]]]
            dict set result $variant check [check $reference [dict get $settings checkPoints] $direct]
        }
    }
    variable z0
    say $settings "reading the S-parameters and gains"
    dict set result sparam [::danfit::sparam::read $values sp $z0]
    set s [dict get $result sparam s]
    set parameters [dict get $result [reported $result] reference]
    dict set result gains [::danfit::gains::summary $s $parameters $z0]
    set pairs [dict get $settings terminations]
    if {[llength $pairs]} {
        set voltages [::danfit::gains::readAc $values [llength $pairs]]
        dict set result terminations [::danfit::gains::check $s $parameters $pairs $voltages $z0]
    }
    if {[::danfit::session::get $values danfit_done] != 1} {
        error "ngspice stopped before the end of the deck"
    }

    say $settings "writing the results"
    ::danfit::report::write $partial $result
    file delete -force $out
    file rename $partial $out
    say $settings "results in $out"
    return $result
}

# Whether the fitted optimum lies within the span of the fine pass
proc ::danfit::extract::inside {parameters points} {
    set gs [lmap point $points {lindex $point 0}]
    set bs [lmap point $points {lindex $point 1}]
    set gop [dict get $parameters gop]
    set bop [dict get $parameters bop]
    return [expr {$gop >= [tcl::mathfunc::min {*}$gs] && $gop <= [tcl::mathfunc::max {*}$gs]
        && $bop >= [tcl::mathfunc::min {*}$bs] && $bop <= [tcl::mathfunc::max {*}$bs]}]
}

# Predicted against direct F at the check impedances
proc ::danfit::extract::check {parameters points direct} {
    variable z0
    set rows {}
    foreach point $points factor $direct {
        set predicted [::danfit::fit::predict $parameters [dict get $point gamma] $z0]
        lappend rows [dict create name [dict get $point name] z [dict get $point z] \
            gamma [dict get $point gamma] direct $factor predicted $predicted \
            error_db [expr {10 * log10($predicted / $factor)}]]
    }
    return $rows
}

# The check row of the largest error in dB, whatever its sign
proc ::danfit::extract::worst {rows} {
    if {![llength $rows]} {
        error "no check rows to judge"
    }
    set result {}
    foreach row $rows {
        if {![dict exists $row error_db] || ![string is double -strict [dict get $row error_db]]} {
            error "check row without a number for error_db: $row"
        }
        if {$result eq "" || abs([dict get $row error_db]) > abs([dict get $result error_db])} {
            set result $row
        }
    }
    return $result
}

# True when every check row lies within a limit in dB
proc ::danfit::extract::within {rows limit} {
    if {![string is double -strict $limit] || $limit <= 0} {
        error "limit \"$limit\" is not a positive number of dB"
    }
    return [expr {abs([dict get [worst $rows] error_db]) <= $limit}]
}

# The parameter set that danfit reports: with the drawn gate if there is one
proc ::danfit::extract::reported {result} {
    if {[dict exists $result drawn]} {
        return drawn
    }
    return intrinsic
}
