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
    variable gridText "tc rgb '#8c8c8c'"

    # Magnitude beyond which a point lies outside the chart
    variable rim [expr {1.0 + 1e-9}]

    # Whole chart seen through a square of 2.24 units on 720 pixels
    variable whole {centre {0.0 0.0} half 1.12 zoomed 0}

    # Estimated box of 10 point boxed text in units of the whole chart. The
    # width is that of a DejaVu Sans digit, which is wider than most letters.
    variable charWidth 0.025
    variable boxMargin 0.019
    variable lineHeight 0.056

    # Marker dot, and room for labels beside the whole chart in its side margins
    variable dot 0.036
    variable spill 0.25

    # A label moved more than one and a half lines from its anchor is no
    # longer read as beside it, so it gets a leader and steps aside to make
    # the leader slant away from the others
    variable reach 1.5
    variable elbow 0.04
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

# Check a window and return it with its centre and half side as doubles
proc ::danfit::smith::window {window} {
    require "Smith chart window" $window {centre half}
    set z [dict get $window centre]
    set centre [point "Smith chart window centre \"[::danfit::complex::shown $z]\"" $z]
    set half [dict get $window half]
    if {![::danfit::complex::finite $half] || $half <= 0 || $half > 1.1} {
        error "Smith chart window half \"[::danfit::complex::shown $half]\" is not above 0 and at most 1.1"
    }
    return [dict create centre $centre half [expr {double($half)}] zoomed 1]
}

# Check a chart and return it with every point as doubles
proc ::danfit::smith::checked {chart} {
    variable styles
    require "Smith chart" $chart curves
    set chart [dict merge {title {} markers {}} $chart]
    dict set chart title [oneLine [dict get $chart title]]
    if {[dict exists $chart window]} {
        dict set chart window [window [dict get $chart window]]
    }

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

# Give the square of a view as left, bottom, right and top
proc ::danfit::smith::bounds {view} {
    lassign [dict get $view centre] x y
    set half [dict get $view half]
    return [list [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]]
}

# Give the ratio of a view's side to the whole chart's
proc ::danfit::smith::zoom {view} {
    variable whole
    return [expr {[dict get $view half] / [dict get $whole half]}]
}

# Find the point a fraction of the way along a segment, keeping its ends exact
proc ::danfit::smith::along {a b t} {
    if {$t == 0.0} {
        return $a
    } elseif {$t == 1.0} {
        return $b
    }
    return [lmap p $a q $b {expr {$p + $t * ($q - $p)}}]
}

# List the vertices of a polyline in the view and the points where its
# segments cross the edge of the view
proc ::danfit::smith::within {points view} {
    lassign [bounds $view] left bottom right top
    if {[llength $points] == 1} {
        lappend points [lindex $points 0]
    }

    # Clip each segment to the view (Liang-Barsky)
    set seen {}
    foreach a [lrange $points 0 end-1] b [lrange $points 1 end] {
        lassign $a ax ay
        set dx [expr {[lindex $b 0] - $ax}]
        set dy [expr {[lindex $b 1] - $ay}]
        set enter 0.0
        set leave 1.0
        foreach p [list [expr {-$dx}] $dx [expr {-$dy}] $dy] \
                q [list [expr {$ax - $left}] [expr {$right - $ax}] [expr {$ay - $bottom}] [expr {$top - $ay}]] {
            if {$p == 0.0} {
                set enter [expr {$q < 0 ? 2.0 : $enter}]
            } elseif {$p < 0} {
                set enter [expr {max($enter, $q / $p)}]
            } else {
                set leave [expr {min($leave, $q / $p)}]
            }
        }
        if {$enter <= $leave} {
            lappend seen [along $a $b $enter] [along $a $b $leave]
        }
    }
    return $seen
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

# Make a label at an anchor point, filling in the defaults
proc ::danfit::smith::label {text x y args} {
    return [dict merge {kind grid justify left gap 0.0 rise 0.0 size 10 offset {0 0}
        options {} leader {} dot 0} [dict create text $text x $x y $y] $args]
}

# Draw the unit circle
proc ::danfit::smith::unitCircle {} {
    return [dict create name {unit circle} style {} labels {} hidden {} \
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
        lappend labels [label $r [expr {1 - 2 * $radius}] 0 size 8 offset {0.3 -0.7} options $gridText]
    }
    return [dict create name {resistance circles} style {} runs $runs labels $labels hidden {} \
        with $gridLine]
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
            lappend labels [label ${sign}j$x [expr {1.05 * $rx}] [expr {$factor * $ry}] \
                justify $justify size 8 options $gridText]
        }
    }
    return [dict create name {reactance arcs} style {} runs $runs labels $labels hidden {} \
        with $gridLine]
}

# Draw one curve, labelled beside its rightmost point in view or at labelAt,
# and name it as hidden when no part of it is in view
proc ::danfit::smith::curve {number curve view} {
    variable styles
    dict with curve {}
    set color [dict get $styles $style color]
    set runs [clip $points]
    set layer [dict create name "curve $number $style: $label" style $style runs $runs \
        labels {} hidden {} with "lines lc rgb '$color' lw 2 dt [dict get $styles $style dash]"]
    set seen [concat {*}[lmap run $runs {within $run $view}]]
    if {![llength $seen]} {
        return [dict replace $layer hidden [list $label]]
    }
    set options "tc rgb '$color' boxed"
    if {[info exists labelAt] && [llength [within [list $labelAt] $view]]} {
        set text [label $label {*}$labelAt kind fixed options $options]
    } else {
        set text [label $label {*}[lindex [lsort -real -index 0 $seen] end] kind free gap 0.015 \
            options $options leader $color]
    }
    return [dict replace $layer labels [list $text]]
}

# Draw the markers, putting one outside the chart on the rim and naming one
# outside the view as hidden
proc ::danfit::smith::markers {markers view} {
    set runs {}
    set labels {}
    set hidden {}

    # Put the label of a marker near the right edge of the view on its left
    set middle [expr {[lindex [dict get $view centre] 0] + 0.45 * [dict get $view half]}]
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
        if {![llength [within [list [list $x $y]] $view]]} {
            lappend hidden $text
            continue
        }
        lappend labels [label $text $x $y kind free justify [expr {$x > $middle ? "right" : "left"}] \
            gap 0.02 rise 0.046 options boxed leader black dot 1]
    }
    return [dict create name markers style {} runs $runs labels $labels hidden $hidden \
        with "points pt 7 ps 1.4 lc rgb 'black'"]
}

# Order the labels fixed first, then free from the top down, then grid
proc ::danfit::smith::ordered {labels} {
    set keyed [lmap label $labels {
        list [lsearch {fixed free grid} [dict get $label kind]] [expr {-[dict get $label y]}] $label
    }]
    return [lmap item [lsort -integer -index 0 [lsort -real -index 1 $keyed]] {lindex $item 2}]
}

# List the places a label can take, best first: beside its anchor, then just
# below or above a placed box or against the frame. A place costs the lines it
# lies from the first, three more when it lies above the first so that labels
# placed from the top down stack in the order of their anchors and their
# leaders do not cross, and eight more on the far side of the anchor. A grid
# label keeps its one place.
proc ::danfit::smith::candidates {label zoom boxes frame} {
    variable lineHeight
    variable elbow
    variable reach
    set x [dict get $label x]
    set y [expr {[dict get $label y] + [dict get $label rise] * $zoom}]
    if {[dict get $label kind] eq "grid"} {
        return [list [dict replace $label at [list $x $y] moved 0]]
    }
    set line [expr {$lineHeight * $zoom}]
    set half [expr {$line * [dict get $label size] / 20.0}]
    set pad [expr {0.02 * $line}]

    # Gather the heights at which the label touches a placed box or the frame
    set places [list $y [expr {[lindex $frame 1] + $half + $pad}] [expr {[lindex $frame 3] - $half - $pad}]]
    foreach box $boxes {
        lappend places [expr {[lindex $box 1] - $half - $pad}] [expr {[lindex $box 3] + $half + $pad}]
    }

    # Score each height on both sides
    set justify [dict get $label justify]
    set scored {}
    foreach side [list $justify [expr {$justify eq "left" ? "right" : "left"}]] flip {0 8} {
        set sign [expr {$side eq "right" ? -1 : 1}]
        foreach place $places {
            set shift [expr {($place - $y) / $line}]
            set moved [expr {abs($shift) > $reach}]
            set gap [expr {[dict get $label gap] + ($moved && [dict get $label leader] ne "" ? $elbow : 0)}]
            lappend scored [list [expr {abs($shift) + ($shift > 0 ? 3 : 0) + $flip}] \
                [dict replace $label justify $side at [list [expr {$x + $sign * $gap * $zoom}] $place] moved $moved]]
        }
    }
    return [lmap item [lsort -real -index 0 $scored] {lindex $item 1}]
}

# Estimate the box of a placed label as left, bottom, right and top
proc ::danfit::smith::box {label zoom} {
    variable charWidth
    variable boxMargin
    variable lineHeight
    set scale [expr {$zoom * [dict get $label size] / 10.0}]
    set margin [expr {$boxMargin * $scale}]
    set text [expr {[string length [dict get $label text]] * $charWidth * $scale}]
    set height [expr {$lineHeight * $scale}]
    lassign [dict get $label at] x y
    lassign [dict get $label offset] dx dy
    set x [expr {$x + $dx * $charWidth * $scale}]
    set y [expr {$y + $dy * $height}]
    set left [expr {$x - $margin / 2 - [dict get {left 0.0 center 0.5 right 1.0} [dict get $label justify]] * $text}]
    return [list $left [expr {$y - $height / 2}] [expr {$left + $text + $margin}] [expr {$y + $height / 2}]]
}

# True when a box lies inside the frame and clear of every other box
proc ::danfit::smith::clear {box frame boxes} {
    lassign $box left bottom right top
    lassign $frame frameLeft frameBottom frameRight frameTop
    if {$left < $frameLeft || $bottom < $frameBottom || $right > $frameRight || $top > $frameTop} {
        return 0
    }
    foreach other $boxes {
        lassign $other otherLeft otherBottom otherRight otherTop
        if {$left < $otherRight && $otherLeft < $right && $bottom < $otherTop && $otherBottom < $top} {
            return 0
        }
    }
    return 1
}

# Place each label at its first candidate that lies in the frame and clear of
# the marker dots and the labels placed before it. Return the placed labels
# and the texts of the labels that found no room; a grid label without room
# is left out unnamed.
proc ::danfit::smith::arrange {labels frame zoom} {
    variable dot
    set boxes {}
    set size [expr {$dot * $zoom / 2}]
    foreach label $labels {
        if {[dict get $label dot]} {
            set x [dict get $label x]
            set y [dict get $label y]
            lappend boxes [list [expr {$x - $size}] [expr {$y - $size}] [expr {$x + $size}] [expr {$y + $size}]]
        }
    }

    # Try the candidates of each label in turn
    set placed {}
    set crowded {}
    foreach label [ordered $labels] {
        set found 0
        foreach candidate [candidates $label $zoom $boxes $frame] {
            set box [box $candidate $zoom]
            if {[clear $box $frame $boxes]} {
                lappend boxes $box
                lappend placed [dict replace $candidate box $box]
                set found 1
                break
            }
        }
        if {!$found && [dict get $label kind] ne "grid"} {
            lappend crowded [dict get $label text]
        }
    }
    return [dict create placed $placed crowded $crowded]
}

# Quote text as a literal gnuplot string
proc ::danfit::smith::quoted {text} {
    return '[string map {' ''} $text]'
}

# Write the gnuplot command for a placed label
proc ::danfit::smith::labelLine {label} {
    set offset ""
    if {[dict get $label offset] ne {0 0}} {
        set offset " offset [join [dict get $label offset] ,]"
    }
    return "set label [quoted [dict get $label text]] at [join [dict get $label at] ,]\
        [dict get $label justify]$offset font ',[dict get $label size]' [dict get $label options] front"
}

# Write a leader from a moved label back to its anchor, or nothing for a
# label left beside its anchor
proc ::danfit::smith::leaderLine {label} {
    if {![dict get $label moved] || [dict get $label leader] eq ""} {
        return {}
    }
    lassign [dict get $label box] left bottom right
    set edge [expr {[dict get $label justify] eq "left" ? $left : $right}]
    return [list "set arrow from [dict get $label x],[dict get $label y] to $edge,[lindex [dict get $label at] 1]\
        nohead back lc rgb '[dict get $label leader]' lw 1"]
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

# Write the gnuplot script that draws the layers in the view
proc ::danfit::smith::script {chart layers view stem} {
    variable styles
    variable spill
    lassign [bounds $view] left bottom right top
    set title [dict get $chart title]
    set border "unset border"
    set frame [list [expr {$left - $spill}] $bottom [expr {$right + $spill}] $top]
    set where chart

    # Frame a window and say in the notes where it lies
    set notes {}
    if {[dict get $view zoomed]} {
        lappend notes [format "Window %.3g%+.3gj, \u00b1%.3g" {*}[dict get $view centre] [dict get $view half]]
        set border "set border 15 lw 1 lc rgb '#606060'"
        set frame [list $left $bottom $right $top]
        set where window
    }

    # Set up the page. Gnuplot leaves out a segment with both ends outside the
    # ranges unless told to clip it, and a long grid chord can cross a window.
    set lines [list "# Generated by danfit::smith::draw; do not edit" \
        "set terminal pngcairo size 900,900 noenhanced font 'DejaVu Sans,11'" \
        "set output [quoted $stem.png.partial]" $border "unset tics" \
        "set lmargin at screen 0.1" "set rmargin at screen 0.9" \
        "set tmargin at screen 0.92" "set bmargin at screen 0.12" \
        "set xrange \[$left:$right\]" "set yrange \[$bottom:$top\]" "set clip two" \
        "set title [quoted $title] font ',13'" \
        "set style textbox opaque noborder margins 1,1" \
        "set key at screen 0.5,0.105 center top vertical Left reverse samplen 4 spacing 1.2 nobox"]

    # Place the labels, with leaders to those moved away from their anchors
    set labels [concat {*}[lmap layer $layers {dict get $layer labels}]]
    set arranged [arrange $labels $frame [zoom $view]]
    foreach label [dict get $arranged placed] {
        lappend lines [labelLine $label] {*}[leaderLine $label]
    }

    # Name what is not drawn and the labels that found no room in a note
    set hidden [concat {*}[lmap layer $layers {dict get $layer hidden}]]
    if {[llength $hidden]} {
        lappend notes "Outside the $where, not drawn: [join $hidden {, }]"
    }
    if {[llength [dict get $arranged crowded]]} {
        lappend notes "No room to label: [join [dict get $arranged crowded] {, }]"
    }
    if {[llength $notes]} {
        lappend lines "set label [quoted [join $notes {. }]] at screen 0.5,0.02 center font ',10'"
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
            lappend plots "[quoted $stem.dat] index $index with [dict get $layer with] $title"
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
proc ::danfit::smith::run {folder stem} {
    set partial [file join $folder $stem.png.partial]
    file delete $partial
    set here [pwd]
    cd $folder
    set failed [catch {exec gnuplot $stem.gp 2>@1} output]
    cd $here

    # Fail on any output, giving the line that names a script line
    set output [string trim $output]
    if {$failed || $output ne ""} {
        file delete $partial
        set shown [lsearch -inline -regexp [split $output \n] {line [0-9]+:}]
        if {$shown eq ""} {
            set shown [lindex [split $output \n] 0]
        }
        error "gnuplot failed on [file join $folder $stem.gp]: [string trim $shown]"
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
    file rename -force $partial [file join $folder $stem.png]
    return [file join $folder $stem.png]
}

# Draw a chart into stem.png in an existing folder, beside stem.dat and
# stem.gp, and return its path. The chart holds title, curves (style, label,
# points and an optional labelAt), markers (label and point) and an optional
# window (centre and half) that zooms in on a square of the chart.
proc ::danfit::smith::draw {folder chart {stem smith}} {
    variable whole
    if {![file isdirectory $folder]} {
        error "no folder \"$folder\" for the Smith chart"
    }
    if {![regexp {^[A-Za-z0-9_][A-Za-z0-9_.-]*$} $stem]} {
        error "Smith chart file stem \"[::danfit::complex::shown $stem]\" is not a plain file name"
    }
    set chart [checked $chart]

    # Forget the answer auto_execok keeps, so that a changed PATH counts
    unset -nocomplain ::auto_execs(gnuplot)
    if {[auto_execok gnuplot] eq ""} {
        error "gnuplot is not on PATH"
    }

    # Gather the grid, the curves and the markers as layers
    set view [expr {[dict exists $chart window] ? [dict get $chart window] : $whole}]
    set layers [list [resistanceCircles] [reactanceArcs] [unitCircle]]
    set number 0
    foreach curve [dict get $chart curves] {
        lappend layers [curve [incr number] $curve $view]
    }
    lappend layers [markers [dict get $chart markers] $view]

    writeText [file join $folder $stem.dat] [data $layers]
    writeText [file join $folder $stem.gp] [script $chart $layers $view $stem]
    return [run $folder $stem]
}
