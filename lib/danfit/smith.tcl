# Smith chart through gnuplot

namespace eval ::danfit::smith {
    namespace export draw

    # Look and key text of each curve style. Greek letters are written as
    # escapes because tclsh reads a source file in the system encoding.
    variable styles {
        noise {color #1f5fbf dash solid key {constant NF}}
        gain {color #c0392b dash (18,8) key "constant unilateral G (\u0393_2 = S22*)"}
        stability {color #2e8b57 dash (3,5) key "source stability circle (|\u0393_out| = 1)"}
    }

    # Grid of normalised resistance and reactance
    variable values {0.2 0.5 1 2 5}
    variable gridLine "lines lc rgb '#d4d4d4' lw 1"
    variable gridText "font ',8' tc rgb '#8c8c8c'"

    # Magnitude beyond which a point lies outside the chart
    variable rim [expr {1.0 + 1e-9}]

    # Size of a 10 point character in chart units, 720 pixels to 2.24 units
    variable charWidth 0.021
    variable lineHeight 0.046
}

# Check one point and return it as two doubles
proc ::danfit::smith::point {where z} {
    if {[catch {::danfit::complex::operand smith $z} z]} {
        error "$where is not a complex number {re im}"
    }
    return $z
}

# Check that a value is a dict holding the given keys
proc ::danfit::smith::require {where value keys} {
    if {[catch {dict size $value}]} {
        error "$where \"[::danfit::complex::shown $value]\" is not a dict"
    }
    foreach key $keys {
        if {![dict exists $value $key]} {
            error "$where has no $key"
        }
    }
}

# Flatten text to one line
proc ::danfit::smith::oneLine {text} {
    return [string trim [regsub -all {[[:cntrl:]]+} $text " "]]
}

# Check a chart and return it with every point as doubles
proc ::danfit::smith::checked {chart} {
    variable styles
    require "Smith chart" $chart curves
    set chart [dict merge {title {} markers {}} $chart]
    dict set chart title [oneLine [dict get $chart title]]

    # Check the curves
    set curves {}
    foreach curve [dict get $chart curves] {
        set where "Smith chart curve [expr {[llength $curves] + 1}]"
        require $where $curve {style label points}
        if {![dict exists $styles [dict get $curve style]]} {
            error "$where has an unknown style \"[::danfit::complex::shown [dict get $curve style]]\"\
                (noise, gain or stability)"
        }
        set k 0
        dict set curve points [lmap z [dict get $curve points] {
            point "$where point [incr k] \"[::danfit::complex::shown $z]\"" $z
        }]
        if {[dict exists $curve labelAt]} {
            set z [dict get $curve labelAt]
            dict set curve labelAt [point "$where labelAt \"[::danfit::complex::shown $z]\"" $z]
        }
        lappend curves [dict replace $curve label [oneLine [dict get $curve label]]]
    }

    # Check the markers
    set markers {}
    foreach marker [dict get $chart markers] {
        set where "Smith chart marker [expr {[llength $markers] + 1}]"
        require $where $marker {label point}
        set z [dict get $marker point]
        lappend markers [dict create label [oneLine [dict get $marker label]] \
            point [point "$where \"[::danfit::complex::shown $z]\"" $z]]
    }
    return [dict replace $chart curves $curves markers $markers]
}

# True for a point on or inside the unit circle
proc ::danfit::smith::inside {z} {
    variable rim
    return [expr {hypot([lindex $z 0], [lindex $z 1]) <= $rim}]
}

# Find where the segment from a point inside to one outside meets the rim
proc ::danfit::smith::crossing {a b} {
    lassign $a ax ay
    set dx [expr {[lindex $b 0] - $ax}]
    set dy [expr {[lindex $b 1] - $ay}]
    set along [expr {$ax * $dx + $ay * $dy}]
    set length2 [expr {$dx * $dx + $dy * $dy}]
    set root [expr {sqrt(max(0.0, $along ** 2 - $length2 * ($ax * $ax + $ay * $ay - 1)))}]
    set t [expr {min(1.0, max(0.0, ($root - $along) / $length2))}]
    return [list [expr {$ax + $t * $dx}] [expr {$ay + $t * $dy}]]
}

# Split a polyline into runs inside the disk, each ending on the rim
proc ::danfit::smith::clip {points} {
    set runs {}
    set run {}
    set previous {}
    foreach z $points {
        set in [inside $z]
        if {[llength $previous] && $in != [inside $previous]} {
            lappend run [expr {$in ? [crossing $z $previous] : [crossing $previous $z]}]
        }
        if {$in} {
            lappend run $z
        } elseif {[llength $run]} {
            lappend runs $run
            set run {}
        }
        set previous $z
    }
    if {[llength $run]} {
        lappend runs $run
    }
    return $runs
}

# Sample an arc of a circle, one point a degree
proc ::danfit::smith::arc {cx cy radius start stop} {
    set n [expr {max(8, int(ceil(abs($stop - $start) * 180 / acos(-1))))}]
    for {set i 0} {$i <= $n} {incr i} {
        set angle [expr {$start + ($stop - $start) * $i / $n}]
        lappend points [list [expr {$cx + $radius * cos($angle)}] [expr {$cy + $radius * sin($angle)}]]
    }
    return $points
}

# Draw the unit circle
proc ::danfit::smith::unitCircle {} {
    return [dict create name {unit circle} style {} labels {} \
        runs [list [arc 0 0 1 0 [expr {2 * acos(-1)}]]] with "lines lc rgb 'black' lw 1.5"]
}

# Draw the constant-resistance circles and the real axis
proc ::danfit::smith::resistanceCircles {} {
    variable values
    variable gridLine
    variable gridText
    set runs [list {{-1.0 0.0} {1.0 0.0}}]
    set labels {}
    foreach r $values {
        set radius [expr {1.0 / ($r + 1)}]
        lappend runs {*}[clip [arc [expr {1 - $radius}] 0 $radius 0 [expr {2 * acos(-1)}]]]
        lappend labels [dict create text $r x [expr {1 - 2 * $radius}] y 0 kind grid \
            options "left offset 0.3,-0.7 $gridText"]
    }
    return [dict create name {resistance circles} style {} runs $runs labels $labels with $gridLine]
}

# Draw the constant-reactance arcs from the open circuit to the rim
proc ::danfit::smith::reactanceArcs {} {
    variable values
    variable gridLine
    variable gridText
    set runs {}
    set labels {}
    foreach x $values {
        set stop [expr {atan2($x * $x - 1, -2.0 * $x)}]
        set stop [expr {$stop > 0 ? $stop - 4 * acos(0) : $stop}]
        set upper [arc 1 [expr {1.0 / $x}] [expr {1.0 / $x}] [expr {-acos(0)}] $stop]
        lappend runs {*}[clip $upper] {*}[clip [lmap z $upper {list [lindex $z 0] [expr {-[lindex $z 1]}]}]]

        # Label both ends just outside the rim
        lassign [lindex $upper end] rx ry
        set justify [expr {$rx > 0.3 ? "left" : $rx < -0.3 ? "right" : "center"}]
        foreach {sign factor} {+ 1.05 - -1.05} {
            lappend labels [dict create text ${sign}j$x x [expr {1.05 * $rx}] y [expr {$factor * $ry}] \
                kind grid options "$justify $gridText"]
        }
    }
    return [dict create name {reactance arcs} style {} runs $runs labels $labels with $gridLine]
}

# Draw one curve, labelled beside its rightmost drawn point or at labelAt
proc ::danfit::smith::curve {number curve} {
    variable styles
    dict with curve {}
    set color [dict get $styles $style color]
    set runs [clip $points]
    set layer [dict create name "curve $number $style: $label" style $style text $label runs $runs \
        labels {} with "lines lc rgb '$color' lw 2 dt [dict get $styles $style dash]"]
    if {![llength $runs]} {
        return $layer
    }
    set kind fixed
    if {![info exists labelAt]} {
        set kind free
        set labelAt [lindex [lsort -real -index 0 [concat {*}$runs]] end]
        lset labelAt 0 [expr {[lindex $labelAt 0] + 0.015}]
    }
    dict lappend layer labels [dict create text $label x [lindex $labelAt 0] y [lindex $labelAt 1] \
        kind $kind options "left font ',10' tc rgb '$color' boxed"]
    return $layer
}

# Draw the markers, putting one outside the chart on the rim
proc ::danfit::smith::markers {markers} {
    set runs {}
    set labels {}
    foreach marker $markers {
        lassign [dict get $marker point] x y
        set text [dict get $marker label]
        set magnitude [expr {hypot($x, $y)}]
        if {![inside [list $x $y]]} {
            set text "$text (outside, |\u0393| [format %.2f $magnitude])"
            set x [expr {$x / $magnitude}]
            set y [expr {$y / $magnitude}]
        }
        lappend runs [list [list $x $y]]
        lassign [expr {$x > 0.5 ? {right -0.02} : {left 0.02}}] justify dx
        lappend labels [dict create text $text x [expr {$x + $dx}] y [expr {$y + 0.04}] kind free \
            options "$justify font ',10' boxed"]
    }
    return [dict create name markers style {} runs $runs labels $labels \
        with "points pt 7 ps 1.4 lc rgb 'black'"]
}

# Move each free label down until its estimated box covers no fixed label
# and no free label placed before it
proc ::danfit::smith::arrange {labels} {
    variable charWidth
    variable lineHeight
    set boxes {}
    set placed {}
    foreach kind {grid fixed free} {
        foreach label $labels {
            if {[dict get $label kind] ne $kind} {
                continue
            }
            set width [expr {[string length [dict get $label text]] * $charWidth}]
            set left [expr {[dict get $label x] - ([string match right* [dict get $label options]] ? $width : 0)}]
            for {set tries 0} {$kind eq "free" && $tries < 12
                    && [overlaps $boxes $left $width [dict get $label y]]} {incr tries} {
                dict set label y [expr {[dict get $label y] - $lineHeight}]
            }
            if {$kind ne "grid"} {
                lappend boxes [list $left $width [dict get $label y]]
            }
            lappend placed $label
        }
    }
    return $placed
}

# True when a one-line box overlaps any of the boxes
proc ::danfit::smith::overlaps {boxes left width y} {
    variable lineHeight
    foreach box $boxes {
        lassign $box otherLeft otherWidth otherY
        if {$left < $otherLeft + $otherWidth && $otherLeft < $left + $width
                && abs($y - $otherY) < $lineHeight} {
            return 1
        }
    }
    return 0
}

# Quote text as a literal gnuplot string
proc ::danfit::smith::quoted {text} {
    return '[string map {' ''} $text]'
}

# Write the drawn layers as datasets, two blank lines between datasets
proc ::danfit::smith::data {layers} {
    set datasets {}
    foreach layer $layers {
        if {[llength [dict get $layer runs]]} {
            set blocks [lmap run [dict get $layer runs] {join [lmap z $run {join $z " "}] \n}]
            lappend datasets "# [dict get $layer name]\n[join $blocks \n\n]"
        }
    }
    return "# Generated by danfit::smith::draw; do not edit\n[join $datasets \n\n\n]\n"
}

# Write the gnuplot script that draws the layers
proc ::danfit::smith::script {chart layers} {
    variable styles
    set lines [list "# Generated by danfit::smith::draw; do not edit" \
        "set terminal pngcairo size 900,900 noenhanced font 'DejaVu Sans,11'" \
        "set output 'smith.png.partial'" "unset border" "unset tics" \
        "set lmargin at screen 0.1" "set rmargin at screen 0.9" \
        "set tmargin at screen 0.92" "set bmargin at screen 0.12" \
        "set xrange \[-1.12:1.12\]" "set yrange \[-1.12:1.12\]" \
        "set title [quoted [dict get $chart title]] font ',13'" \
        "set style textbox opaque noborder margins 1,1" \
        "set key at screen 0.5,0.105 center top vertical Left reverse samplen 4 spacing 1.2 nobox"]

    # Place the labels, marker labels before curve labels
    set labels [concat {*}[lmap layer [lreverse $layers] {dict get $layer labels}]]
    foreach label [arrange $labels] {
        lappend lines "set label [quoted [dict get $label text]]\
            at [dict get $label x],[dict get $label y] [dict get $label options] front"
    }

    # Name the curves left off the chart in a note
    set outside [lmap layer $layers {
        if {[dict get $layer style] eq "" || [llength [dict get $layer runs]]} continue
        dict get $layer text
    }]
    if {[llength $outside]} {
        lappend lines "set label [quoted "Outside the chart, not drawn: [join $outside {, }]"]\
            at screen 0.5,0.02 center font ',10'"
    }

    # Plot the drawn layers, naming each style once in the key
    set plots {}
    set index 0
    set named {}
    foreach layer $layers {
        set style [dict get $layer style]
        set title notitle
        if {$style ne "" && $style ni $named} {
            lappend named $style
            set title "title [quoted [dict get $styles $style key]]"
        }
        if {[llength [dict get $layer runs]]} {
            lappend plots "'smith.dat' index $index with [dict get $layer with] $title"
            incr index
        } elseif {$title ne "notitle"} {
            lappend plots "keyentry with [dict get $layer with] $title"
        }
    }
    return "[join $lines \n]\nplot [join $plots ", \\\n     "]\n"
}

# Write text to a file as UTF-8
proc ::danfit::smith::writeText {path text} {
    set channel [open $path w]
    fconfigure $channel -encoding utf-8
    puts -nonewline $channel $text
    close $channel
}

# Run gnuplot in the folder and move its image into place
proc ::danfit::smith::run {folder} {
    set partial [file join $folder smith.png.partial]
    file delete $partial
    set here [pwd]
    cd $folder
    set failed [catch {exec gnuplot smith.gp 2>@1} output]
    cd $here

    # Fail on any output, giving the line that names a script line
    set output [string trim $output]
    if {$failed || $output ne ""} {
        file delete $partial
        set shown [lsearch -inline -regexp [split $output \n] {line [0-9]+:}]
        if {$shown eq ""} {
            set shown [lindex [split $output \n] 0]
        }
        error "gnuplot failed on [file join $folder smith.gp]: [string trim $shown]"
    }

    # Check the PNG signature
    set head ""
    if {[file isfile $partial]} {
        set channel [open $partial rb]
        set head [read $channel 8]
        close $channel
    }
    if {$head ne "\x89PNG\r\n\x1a\n"} {
        file delete $partial
        error "gnuplot wrote no PNG image to $partial"
    }
    file rename -force $partial [file join $folder smith.png]
    return [file join $folder smith.png]
}

# Draw a chart into smith.png in an existing folder and return its path. The
# chart holds title, curves (style, label, points and an optional labelAt)
# and markers (label and point).
proc ::danfit::smith::draw {folder chart} {
    if {![file isdirectory $folder]} {
        error "no folder \"$folder\" for the Smith chart"
    }
    set chart [checked $chart]

    # Forget the answer auto_execok keeps, so that a changed PATH counts
    unset -nocomplain ::auto_execs(gnuplot)
    if {[auto_execok gnuplot] eq ""} {
        error "gnuplot is not on PATH"
    }

    # Gather the grid, the curves and the markers as layers
    set layers [list [resistanceCircles] [reactanceArcs] [unitCircle]]
    set number 0
    foreach curve [dict get $chart curves] {
        lappend layers [curve [incr number] $curve]
    }
    lappend layers [markers [dict get $chart markers]]

    writeText [file join $folder smith.dat] [data $layers]
    writeText [file join $folder smith.gp] [script $chart $layers]
    return [run $folder]
}
