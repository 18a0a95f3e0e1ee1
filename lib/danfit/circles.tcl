# Constant-F, constant-G and stability circles

namespace eval ::danfit::circles {
    namespace import ::danfit::complex::add ::danfit::complex::sub \
        ::danfit::complex::mul ::danfit::complex::div ::danfit::complex::conj \
        ::danfit::complex::abs ::danfit::complex::abs2 ::danfit::complex::scale
    variable defaults {from {} out {} noise {0.25 0.5 1 2} gain {1 3 6 10} points 360 quiet 0}
    variable circlesName circles.csv
    variable columns {
        kind level_db centre_re centre_im radius gamma_in_mag gamma_out_max
        out_share stable_share exact_min_db exact_max_db u note
    }
}

# Fail with the name of the step
proc ::danfit::circles::fail {name message} {
    error "circles::$name: $message"
}

# Constant-F circle of a noise factor, from the noise parameters
proc ::danfit::circles::noise {parameters factor {z0 50.0}} {
    set fop [dict get $parameters fop]
    if {$factor < $fop} {
        fail noise [format "F %.6g lies below F_op %.6g" $factor $fop]
    }
    set gammaOp [::danfit::fit::gammaOp $parameters $z0]
    set rn [expr {[dict get $parameters rn] / $z0}]
    set n [expr {($factor - $fop) * [abs2 [add {1.0 0.0} $gammaOp]] / (4 * $rn)}]
    return [dict create centre [scale $gammaOp [expr {1 / (1 + $n)}]] \
        radius [expr {sqrt($n * ($n + 1 - [abs2 $gammaOp])) / (1 + $n)}]]
}

# Unilateral gain (2-4) at its maximum over Gamma_2, as a ratio
proc ::danfit::circles::unilateralMaximum {s} {
    lassign [::danfit::twoport::check unilateralMaximum $s] s11 s12 s21 s22
    if {[abs $s11] >= 1 || [abs $s22] >= 1} {
        fail gain "|S11| or |S22| is not below 1, so (2-4) has no maximum"
    }
    return [expr {[abs2 $s21] / ((1 - [abs2 $s11]) * (1 - [abs2 $s22]))}]
}

# Constant-G circle of (2-4) with Gamma_2 = S22*, for a gain ratio
proc ::danfit::circles::gain {s level} {
    lassign [::danfit::twoport::check gain $s] s11 s12 s21 s22
    set g1 [expr {$level / [unilateralMaximum $s]}]
    if {$g1 > 1 || $g1 <= 0} {
        fail gain [format "G %.4g dB lies above the unilateral maximum %.4g dB" \
            [expr {10 * log10($level)}] [expr {10 * log10([unilateralMaximum $s])}]]
    }
    set size [abs2 $s11]
    set denominator [expr {1 - $size * (1 - $g1)}]
    return [dict create centre [scale [conj $s11] [expr {$g1 / $denominator}]] \
        radius [expr {sqrt(1 - $g1) * (1 - $size) / $denominator}]]
}

# Source stability circle, where |Gamma_out| = 1, and the side that is stable
proc ::danfit::circles::stability {s} {
    lassign [::danfit::twoport::check stability $s] s11 s12 s21 s22
    set delta [::danfit::gains::delta $s]
    set denominator [expr {[abs2 $s11] - [abs2 $delta]}]
    if {$denominator == 0} {
        fail stability "|S11| equals |Delta|, so the circle is a line"
    }
    set centre [scale [conj [sub $s11 [mul $delta [conj $s22]]]] [expr {1 / $denominator}]]
    set radius [expr {[abs [mul $s12 $s21]] / abs($denominator)}]

    # The origin is stable when |S22| < 1
    set origin [expr {[abs $centre] < $radius}]
    set stable [expr {$origin == ([abs $s22] < 1) ? "inside" : "outside"}]
    return [dict create centre $centre radius $radius stable $stable]
}

# Points of a circle, the first repeated at the end
proc ::danfit::circles::points {circle count} {
    lassign [dict get $circle centre] x y
    set radius [dict get $circle radius]
    set result {}
    for {set k 0} {$k <= $count} {incr k} {
        set angle [expr {2 * acos(-1) * $k / $count}]
        lappend result [list [expr {$x + $radius * cos($angle)}] [expr {$y + $radius * sin($angle)}]]
    }
    return $result
}

# Stability and exact gain along the points of a circle with a given
# Gamma_2; points on or past the rim have no termination
proc ::danfit::circles::along {s points gamma2} {
    set gammaIn [abs [::danfit::gains::gammaIn $s $gamma2]]
    set outMax 0
    set outBelow 0
    set stable 0
    set passive 0
    set exact {}
    foreach point [lrange $points 0 end-1] {
        if {[abs $point] >= 1} {
            continue
        }
        incr passive
        set at [::danfit::gains::at $s $point $gamma2]
        set outMax [expr {max($outMax, [dict get $at gamma_out])}]
        if {[dict get $at gamma_out] < 1} {
            incr outBelow
        }
        if {[dict get $at stable]} {
            incr stable
            lappend exact [::danfit::gains::decibels [dict get $at exact]]
        }
    }
    set result [dict create gamma_in $gammaIn gamma_out_max $outMax \
        out_share [expr {$passive ? double($outBelow) / $passive : 0.0}] \
        stable_share [expr {$passive ? double($stable) / $passive : 0.0}] exact_min "" exact_max ""]
    if {[llength $exact]} {
        dict set result exact_min [tcl::mathfunc::min {*}$exact]
        dict set result exact_max [tcl::mathfunc::max {*}$exact]
    }
    return $result
}

# Rows of a CSV file of a run folder as dicts by column, every field
# named in required present and every number field a number. Lines that
# begin with # are comments.
proc ::danfit::circles::readCsv {path required numbers} {
    if {![file isfile $path]} {
        error "no [file tail $path] in [file dirname $path]"
    }
    set channel [open $path]
    set text [read $channel]
    close $channel
    set header {}
    set rows {}
    set lineNumber 0
    foreach line [split $text \n] {
        incr lineNumber
        if {[string trim $line] eq "" || [regexp {^\s*#} $line]} {
            continue
        }
        set fields [split [string trim $line] ,]
        if {$header eq ""} {
            set header $fields
            foreach column $required {
                if {$column ni $header} {
                    error "[file tail $path] has no column $column"
                }
            }
            continue
        }
        if {[llength $fields] != [llength $header]} {
            error "garbled line $lineNumber of $path"
        }
        set row [dict create]
        foreach column $header field $fields {
            dict set row $column $field
        }
        foreach column $numbers {
            if {![string is double -strict [dict get $row $column]]} {
                error "garbled line $lineNumber of $path: $column is \"[dict get $row $column]\""
            }
        }
        lappend rows $row
    }
    if {![llength $rows]} {
        error "no rows in $path"
    }
    return $rows
}

# Noise parameters of the reported gate, the run's settings and S
proc ::danfit::circles::readRun {folder} {
    set numbers {fop rn_ohm gop_s bop_s freq_hz}
    set rows [readCsv [file join $folder results.csv] \
        [concat device w_um l_um nf id_a corner temp_c gate method $numbers] {}]
    set gates [lsort -unique [lmap row $rows {dict get $row gate}]]
    set gate [expr {"drawn" in $gates ? "drawn" : "intrinsic"}]
    set chosen {}
    foreach row $rows {
        if {[dict get $row gate] eq $gate && [dict get $row method] in {reference transformed}} {
            set chosen $row
        }
    }
    if {$chosen eq ""} {
        error "results.csv in $folder has no reference or transformed row of the $gate gate"
    }
    foreach column $numbers {
        if {![string is double -strict [dict get $chosen $column]]} {
            error "results.csv in $folder: $column is \"[dict get $chosen $column]\""
        }
    }
    set run [dict create gate $gate row $chosen parameters [dict create \
        fop [dict get $chosen fop] rn [dict get $chosen rn_ohm] \
        gop [dict get $chosen gop_s] bop [dict get $chosen bop_s]]]

    # S in the order 11 12 21 22, each element once
    set elements [dict create]
    foreach row [readCsv [file join $folder sparam.csv] {matrix element re im} {re im}] {
        if {[dict get $row matrix] eq "s"} {
            set element [dict get $row element]
            if {[dict exists $elements $element]} {
                error "sparam.csv in $folder holds S$element twice"
            }
            dict set elements $element [list [dict get $row re] [dict get $row im]]
        }
    }
    set s {}
    foreach element {11 12 21 22} {
        if {![dict exists $elements $element]} {
            error "sparam.csv in $folder has no S$element"
        }
        lappend s [dict get $elements $element]
    }
    dict set run s [::danfit::twoport::matrix {*}$s]
    return $run
}

# Check and complete the settings of one drawing
proc ::danfit::circles::settings {options} {
    variable defaults
    set settings [::danfit::extract::merged $defaults $options]
    if {[dict get $settings from] eq ""} {
        error "-from is required (the folder of a danfit extract run)"
    }
    if {![file isdirectory [dict get $settings from]]} {
        error "no run folder [dict get $settings from]"
    }
    foreach key {noise gain} {
        foreach step [dict get $settings $key] {
            if {![string is double -strict $step] || $step <= 0} {
                error "-$key takes steps in dB above 0, not \"$step\""
            }
        }
    }
    set count [dict get $settings points]
    if {![string is integer -strict $count] || $count < 36} {
        error "-points must be a whole number of at least 36"
    }
    if {[dict get $settings out] eq ""} {
        dict set settings out [dict get $settings from]
    }
    return $settings
}

# One row of circles.csv
proc ::danfit::circles::row {fields} {
    variable columns
    return [::danfit::report::csvLine [lmap column $columns {
        if {[dict exists $fields $column]} {dict get $fields $column} else {list}
    }]]
}

# Every circle of a run: constant NF steps above NF_op, constant unilateral
# G steps below the maximum of (2-4), and the source stability circle
proc ::danfit::circles::build {run settings} {
    set s [dict get $run s]
    set parameters [dict get $run parameters]
    set count [dict get $settings points]
    set load [conj [lindex $s 3]]
    set u [::danfit::gains::merit $s]
    set circles {}

    set nfop [::danfit::fit::decibels [dict get $parameters fop]]
    foreach step [dict get $settings noise] {
        set level [expr {$nfop + $step}]
        set circle [noise $parameters [expr {10 ** ($level / 10.0)}]]
        set points [points $circle $count]
        set along [along $s $points $load]
        lappend circles [dict merge $circle [dict create kind noise level $level points $points \
            gamma_out_max [dict get $along gamma_out_max] out_share [dict get $along out_share] \
            label [format "NF %.2f dB" $level]]]
    }

    set maximum [::danfit::gains::decibels [unilateralMaximum $s]]
    foreach step [dict get $settings gain] {
        set level [expr {$maximum - $step}]
        set circle [gain $s [expr {10 ** ($level / 10.0)}]]
        set points [points $circle $count]
        lappend circles [dict merge $circle [along $s $points $load] [dict create kind gain \
            level $level points $points u $u label [format "G_U %.1f dB" $level]]]
    }

    set circle [stability $s]
    lappend circles [dict merge $circle [dict create kind stability level "" \
        points [points $circle $count] label "|\u0393_out| = 1" \
        note "|Gamma_out| below 1 [dict get $circle stable]"]]
    return $circles
}

# Write circles.csv into a folder
proc ::danfit::circles::write {folder circles} {
    variable columns
    variable circlesName
    set lines [list [join $columns ,]]
    foreach circle $circles {
        lassign [dict get $circle centre] x y
        set fields [dict create kind [dict get $circle kind] level_db [dict get $circle level] \
            centre_re $x centre_im $y radius [dict get $circle radius]]
        foreach {column key} {gamma_in_mag gamma_in gamma_out_max gamma_out_max
                out_share out_share stable_share stable_share exact_min_db exact_min exact_max_db exact_max u u note note} {
            if {[dict exists $circle $key]} {
                dict set fields $column [dict get $circle $key]
            }
        }
        if {[dict get $circle kind] eq "gain" && [dict get $circle stable_share] == 0} {
            dict set fields note "no stable point with Gamma_2 = S22*"
        }
        lappend lines [row $fields]
    }
    set path [file join $folder $circlesName]
    ::danfit::report::writeFile $path.partial $lines
    file rename -force $path.partial $path
    return $path
}

# U as text, a dash where it is not defined
proc ::danfit::circles::merit {s} {
    set u [::danfit::gains::merit $s]
    if {$u eq ""} {
        return -
    }
    return [format %.3g $u]
}

# The chart of a run: every circle, Gamma_op, S11* and the 50 ohm centre
proc ::danfit::circles::chart {run circles} {
    set row [dict get $run row]
    set parameters [dict get $run parameters]
    set s [dict get $run s]
    set subject [dict get $row device]
    if {[string is double -strict [dict get $row w_um]]} {
        append subject [format " W %g um L %g um nf %s" [dict get $row w_um] [dict get $row l_um] \
            [dict get $row nf]]
    }
    if {[string is double -strict [dict get $row id_a]]} {
        append subject ", [::danfit::bias::current [dict get $row id_a]]"
    }
    if {[dict get $row method] eq "transformed"} {
        append subject " with feedback"
    }
    set title [format "%s, %s %s C, %g MHz, %s gate: K %.3g, U %s" \
        $subject [dict get $row corner] [dict get $row temp_c] [expr {[dict get $row freq_hz] / 1e6}] \
        [dict get $run gate] [::danfit::gains::rollett $s] [merit $s]]
    set curves [lmap circle $circles {
        dict create style [dict get $circle kind] label [dict get $circle label] \
            points [dict get $circle points]
    }]
    set gammaOp [::danfit::fit::gammaOp $parameters]
    set markers [list \
        [dict create label "\u0393_op" point $gammaOp] \
        [dict create label "S11*" point [conj [lindex $s 0]]] \
        [dict create label "50 \u03a9" point {0.0 0.0}]]
    return [dict create title $title curves $curves markers $markers]
}

# Square window around Gamma_op, S11*, the smallest NF circle and every G
# circle, with a margin of a fifth on each side
proc ::danfit::circles::window {chart circles} {
    set boxes {}
    foreach marker [lrange [dict get $chart markers] 0 1] {
        lappend boxes [list [dict get $marker point] 0.0]
    }
    set smallest {}
    foreach circle $circles {
        switch -- [dict get $circle kind] {
            gain {
                lappend boxes [list [dict get $circle centre] [dict get $circle radius]]
            }
            noise {
                if {$smallest eq "" || [dict get $circle radius] < [dict get $smallest radius]} {
                    set smallest $circle
                }
            }
        }
    }
    if {$smallest ne ""} {
        lappend boxes [list [dict get $smallest centre] [dict get $smallest radius]]
    }
    set xs {}
    set ys {}
    foreach box $boxes {
        lassign $box centre radius
        lassign $centre x y
        lappend xs [expr {$x - $radius}] [expr {$x + $radius}]
        lappend ys [expr {$y - $radius}] [expr {$y + $radius}]
    }
    set left [tcl::mathfunc::min {*}$xs]
    set right [tcl::mathfunc::max {*}$xs]
    set bottom [tcl::mathfunc::min {*}$ys]
    set top [tcl::mathfunc::max {*}$ys]
    set half [expr {min(1.1, max(0.05, 0.6 * max($right - $left, $top - $bottom)))}]
    return [dict create centre [list [expr {($left + $right) / 2}] [expr {($bottom + $top) / 2}]] \
        half $half]
}

# Draw the circles of one run folder
proc ::danfit::circles::run {options} {
    set settings [settings $options]
    set say [expr {![dict get $settings quiet]}]
    set from [dict get $settings from]
    set out [dict get $settings out]
    if {$say} {
        puts stderr "danfit: reading the run in $from"
    }
    set run [readRun $from]
    set circles [build $run $settings]
    file mkdir $out
    set path [write $out $circles]
    if {$say} {
        puts stderr "danfit: [llength $circles] circles in $path, drawing the Smith chart"
    }
    set chart [chart $run $circles]
    set png [::danfit::smith::draw $out $chart]
    set zoom [::danfit::smith::draw $out [dict merge $chart \
        [dict create window [window $chart $circles]]] smith_zoom]
    if {$say} {
        puts stderr "danfit: Smith charts in $png and $zoom"
    }
    return [dict create run $run circles $circles csv $path png $png zoom $zoom]
}

# The terminal table of the circles
proc ::danfit::circles::table {result} {
    lappend lines [format "%-10s %9s %9s %9s %8s %10s %11s %11s %8s %17s" \
        kind level "centre re" "centre im" radius |Gamma_in| |Gamma_out| |Gamma_out| stable "(2-3) along"]
    lappend lines [format "%-10s %9s %9s %9s %8s %10s %11s %11s %8s %17s" \
        "" dB "" "" "" "" max "share < 1" share dB]
    foreach circle [dict get $result circles] {
        set level [dict get $circle level]
        if {$level ne ""} {
            set level [format %.3f $level]
        }
        set fields [list [dict get $circle kind] $level \
            {*}[lmap x [dict get $circle centre] {format %.4f $x}] [format %.4f [dict get $circle radius]]]
        foreach key {gamma_in gamma_out_max out_share stable_share} {
            if {[dict exists $circle $key]} {
                lappend fields [format %.4f [dict get $circle $key]]
            } else {
                lappend fields ""
            }
        }
        set range ""
        if {[dict exists $circle exact_min] && [dict get $circle exact_min] ne ""} {
            set range [format "%.2f to %.2f" [dict get $circle exact_min] [dict get $circle exact_max]]
        } elseif {[dict get $circle kind] eq "gain"} {
            set range "no stable point"
        } elseif {[dict get $circle kind] eq "stability"} {
            set range "stable [dict get $circle stable]"
        }
        lappend lines [format "%-10s %9s %9s %9s %8s %10s %11s %11s %8s %17s" {*}$fields $range]
    }
    lappend lines "" "circles in [dict get $result csv]" \
        "Smith chart in [dict get $result png], and zoomed in [dict get $result zoom]"
    return [join $lines \n]
}
