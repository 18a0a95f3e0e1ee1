# Smith chart drawing

package require tcltest
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path [file join $root lib]
package require danfit

set runs [file join $root build tests smith]
file delete -force $runs
file mkdir $runs

# Sample a circle as a closed polyline, starting from its leftmost point
proc circle {cx cy radius {n 120}} {
    set points {}
    for {set i 0} {$i <= $n} {incr i} {
        set angle [expr {acos(-1) * (1 + 2.0 * $i / $n)}]
        lappend points [list [expr {$cx + $radius * cos($angle)}] [expr {$cy + $radius * sin($angle)}]]
    }
    return $points
}

# True for a point on or inside the unit circle
proc inside {z} {
    return [expr {hypot([lindex $z 0], [lindex $z 1]) <= 1.0 + 1e-9}]
}

# Read smith.dat as a dict from dataset name to its runs of points
proc datasets {folder} {
    set result [dict create]
    set data [text [file join $folder smith.dat]]
    foreach dataset [split [string map [list \n\n\n \x00] [string trimright $data]] \x00] {
        set name ""
        set runs {}
        foreach block [split [string map [list \n\n \x00] [string trim $dataset]] \x00] {
            set run {}
            foreach line [split $block \n] {
                if {[string index $line 0] eq "#"} {
                    set name [string range $line 2 end]
                } else {
                    lappend run $line
                }
            }
            lappend runs $run
        }
        dict set result $name $runs
    }
    return $result
}

# Width and height of a PNG file from its IHDR chunk
proc pngSize {path} {
    set channel [open $path rb]
    set head [read $channel 24]
    close $channel
    binary scan $head a8x4a4IuIu signature chunk width height
    return [list [expr {$signature eq "\x89PNG\r\n\x1a\n"}] $chunk $width $height]
}

# Read a whole file as bytes
proc bytes {path} {
    set channel [open $path rb]
    set data [read $channel]
    close $channel
    return $data
}

# Read a whole file as UTF-8 text
proc text {path} {
    set channel [open $path]
    fconfigure $channel -encoding utf-8
    set data [read $channel]
    close $channel
    return $data
}

# Write an executable stand-in for gnuplot that runs a shell body
proc fakeGnuplot {folder body} {
    file delete -force $folder
    file mkdir $folder
    set path [file join $folder gnuplot]
    set channel [open $path w]
    puts $channel "#!/bin/sh\n$body"
    close $channel
    file attributes $path -permissions 0755
    return $folder
}

# Draw into a folder holding a good smith.png with PATH set as given, and
# return the error, whether it is one line, and whether the good PNG is intact
proc failedDraw {folder path chart} {
    set good [bytes [file join $folder smith.png]]
    set saved $::env(PATH)
    set ::env(PATH) $path
    set code [catch {danfit::smith::draw $folder $chart} message]
    set ::env(PATH) $saved
    puts "  $message"
    return [list $code [expr {[string first \n $message] < 0}] \
        [expr {[bytes [file join $folder smith.png]] eq $good}] \
        [file exists [file join $folder smith.png.partial]] $message]
}

# Read the labels a script places in chart coordinates as the dicts that the
# box estimate of danfit::smith takes
proc placedLabels {script} {
    set labels {}
    foreach {line text x y justify dx dy size} [regexp -all -inline -line {^set label '((?:[^']|'')*)' at ([-+.0-9eE]+),([-+.0-9eE]+) (left|right|center)(?: offset ([-.0-9]+),([-.0-9]+))? font ',([0-9]+)'} $script] {
        if {$dx eq ""} {
            lassign {0 0} dx dy
        }
        lappend labels [dict create text [string map {'' '} $text] at [list $x $y] justify $justify \
            offset [list $dx $dy] size $size]
    }
    return $labels
}

# Read the x and y ranges of a script as left, right, bottom and top
proc ranges {script} {
    regexp -line {^set xrange \[([^:]+):([^\]]+)\]$} $script -> left right
    regexp -line {^set yrange \[([^:]+):([^\]]+)\]$} $script -> bottom top
    return [list $left $right $bottom $top]
}

# List the pairs of labels whose estimated boxes overlap, at the zoom of a
# view whose side is the given number of Gamma units
proc overlapping {labels side} {
    set zoom [expr {$side / 2.24}]
    set boxes [lmap label $labels {danfit::smith::box $label $zoom}]
    set pairs {}
    for {set i 0} {$i < [llength $boxes]} {incr i} {
        lassign [lindex $boxes $i] left bottom right top
        for {set j [expr {$i + 1}]} {$j < [llength $boxes]} {incr j} {
            lassign [lindex $boxes $j] otherLeft otherBottom otherRight otherTop
            if {$left < $otherRight && $otherLeft < $right && $bottom < $otherTop && $otherBottom < $top} {
                lappend pairs "[dict get [lindex $labels $i] text] / [dict get [lindex $labels $j] text]"
            }
        }
    }
    return $pairs
}

set gamma \u0393
set sampleCurves [list \
    [dict create style noise label "NF 1.2 dB" points [circle 0.4 0.1 0.2]] \
    [dict create style noise label "NF 2.0 dB" points [circle 0.3 0.1 0.4]] \
    [dict create style gain label "G 14 dB" points [circle 0.6 -0.3 0.6]] \
    [dict create style stability label "SSC" points [circle 1.2 0.5 0.5]]]
set sample [dict create \
    title "nfet_01v8 W = 10 um, ${gamma}_s plane at 2.4 GHz {tt} & 27 C^2" \
    curves $sampleCurves \
    markers [list [dict create label "${gamma}_op" point {0.5 0.1}] \
        [dict create label "S11*" point {0.9 0.6}] \
        [dict create label "50 \u03a9" point {0 0}]]]

puts "smith.test: drawing the sample chart under [file join build tests smith sample]"
set folder [file join $runs sample]
file mkdir $folder
set png [danfit::smith::draw $folder $sample]
set data [datasets $folder]
set script [text [file join $folder smith.gp]]

test smith-sample-png {the sample chart is a PNG of 900 by 900 pixels above 10 kB} -body {
    lassign [pngSize $png] signature chunk width height
    puts "  $png: [file size $png] bytes, $chunk $width x $height"
    list [file tail $png] $signature $chunk $width $height [expr {[file size $png] > 10000}] \
        [file exists [file join $folder smith.png.partial]]
} -result {smith.png 1 IHDR 900 900 1 0}

test smith-sample-headers {smith.dat and smith.gp say in their first line that danfit generated them} -body {
    lmap name {smith.dat smith.gp} {
        set channel [open [file join $folder $name]]
        set line [gets $channel]
        close $channel
        set line
    }
} -result {{# Generated by danfit::smith::draw; do not edit} {# Generated by danfit::smith::draw; do not edit}}

test smith-data-inside {every input point inside the disk is written exactly, in its curve's dataset} -body {
    set missing 0
    set number 0
    foreach curve $sampleCurves {
        incr number
        set lines [concat {*}[dict get $data "curve $number [dict get $curve style]: [dict get $curve label]"]]
        set kept 0
        foreach z [dict get $curve points] {
            if {[inside $z]} {
                incr kept
                if {[join $z " "] ni $lines} {
                    incr missing
                }
            }
        }
        puts "  curve $number: $kept of [llength [dict get $curve points]] points inside"
    }
    set missing
} -result 0

test smith-data-spot {a few points of the noise and gain circles appear with their exact coordinates} -body {
    set first [concat {*}[dict get $data "curve 1 noise: NF 1.2 dB"]]
    set third [concat {*}[dict get $data "curve 3 gain: G 14 dB"]]
    set leftmost [list 0.2 [expr {0.1 + 0.2 * sin(acos(-1))}]]
    set quarter [list [expr {0.4 + 0.2 * cos(1.5 * acos(-1))}] [expr {0.1 + 0.2 * sin(1.5 * acos(-1))}]]
    set gainLeft [list [expr {0.6 + 0.6 * cos(acos(-1))}] [expr {-0.3 + 0.6 * sin(acos(-1))}]]
    puts "  [join $leftmost { }], [join $quarter { }], [join $gainLeft { }]"
    list [expr {[join $leftmost " "] in $first}] [expr {[join $quarter " "] in $first}] \
        [expr {[join $gainLeft " "] in $third}] [expr {[lindex $first 0] eq [join $leftmost " "]}]
} -result {1 1 1 1}

test smith-data-outside {no curve or marker point beyond the rim is written} -body {
    set outside {}
    dict for {name pieces} $data {
        foreach line [concat {*}$pieces] {
            if {![inside $line]} {
                lappend outside "$name: $line"
            }
        }
    }
    set written {}
    set number 0
    foreach curve $sampleCurves {
        set name "curve [incr number] [dict get $curve style]: [dict get $curve label]"
        set lines [concat {*}[dict get $data $name]]
        foreach z [dict get $curve points] {
            if {![inside $z] && [join $z " "] in $lines} {
                lappend written "$name: $z"
            }
        }
    }
    list $outside $written
} -result {{} {}}

test smith-data-break {the crossing gain and stability curves are broken where they leave the disk and end on the rim} -body {
    set result {}
    foreach name {{curve 3 gain: G 14 dB} {curve 4 stability: SSC}} {
        set pieces [dict get $data $name]
        set ends {}
        foreach run $pieces {
            foreach z [list [lindex $run 0] [lindex $run end]] {
                lappend ends [expr {abs(hypot([lindex $z 0], [lindex $z 1]) - 1) < 1e-9}]
            }
        }
        puts "  $name: [llength $pieces] runs, rim ends $ends"
        lappend result [llength $pieces] [lsort -unique [lrange $ends 1 end-1]]
    }
    expr {[string first "\n\n" [bytes [file join $folder smith.dat]]] >= 0 ? $result : "no blank line"}
} -result {2 1 2 1}

test smith-grid-disk {every grid point lies within the unit disk} -body {
    set count 0
    set worst 0.0
    foreach name {{resistance circles} {reactance arcs} {unit circle}} {
        foreach z [concat {*}[dict get $data $name]] {
            incr count
            set worst [expr {max($worst, hypot([lindex $z 0], [lindex $z 1]))}]
        }
    }
    puts "  $count grid points, largest magnitude [format %.17g $worst]"
    list [expr {$worst <= 1.0 + 1e-9}] [llength [dict get $data {resistance circles}]] \
        [llength [dict get $data {reactance arcs}]]
} -result {1 6 10}

test smith-grid-unit-resistance {the r = 1 circle passes through 0 and 1} -body {
    set circle {}
    foreach run [dict get $data {resistance circles}] {
        set offsets [lmap z $run {expr {abs(hypot([lindex $z 0] - 0.5, [lindex $z 1]) - 0.5)}}]
        if {[llength $run] > 2 && [tcl::mathfunc::max {*}$offsets] < 1e-9} {
            set circle $run
        }
    }
    set near [lmap target {0 1} {
        tcl::mathfunc::min {*}[lmap z $circle {expr {hypot([lindex $z 0] - $target, [lindex $z 1])}}]
    }]
    puts "  [llength $circle] points, nearest to 0 and 1: $near"
    lmap distance $near {expr {$distance < 1e-9}}
} -result {1 1}

test smith-key {each style is named once in the key, in its own line type} -body {
    list [regexp -all -line {^(plot|    ) .* title '} $script] \
        [regexp {dt solid title 'constant NF'} $script] \
        [regexp "dt \\(18,8\\) title 'constant unilateral G \\(${gamma}_2 = S22\\*\\)'" $script] \
        [regexp "dt \\(3,5\\) title 'source stability circle \\(\\|${gamma}_out\\| = 1\\)'" $script]
} -result {3 1 1 1}

test smith-labels {curve labels sit beside their rightmost drawn point and marker labels beside the marker} -body {
    set labels [regexp -all -inline -line {^set label '([^']*)' at (\S+),(\S+) (\w+)} $script]
    set placed [dict create]
    foreach {line text x y justify} $labels {
        dict set placed $text [list $x $y $justify]
    }
    lassign [dict get $placed "NF 2.0 dB"] x y justify
    puts "  NF 2.0 dB at $x $y $justify"
    list [expr {abs($x - 0.715) < 1e-9 && abs($y - 0.1) < 0.2}] $justify \
        [lindex [dict get $placed "${gamma}_op"] 2] [dict exists $placed SSC]
} -result {1 left left 1}

test smith-marker-outside {a marker beyond the rim is drawn on the rim and its label says so} -body {
    set markers [concat {*}[dict get $data markers]]
    set rim [lindex $markers 1]
    set text "S11* (outside, |$gamma| 1.08)"
    puts "  $text at $rim"
    list [llength $markers] [expr {abs(hypot([lindex $rim 0], [lindex $rim 1]) - 1) < 1e-12}] \
        [expr {abs(atan2([lindex $rim 1], [lindex $rim 0]) - atan2(0.6, 0.9)) < 1e-12}] \
        [expr {[string first "set label '$text'" $script] >= 0}] [lindex $markers 0]
} -result {3 1 1 1 {0.5 0.1}}

test smith-title-literal {the title is written literally, with enhanced text off} -body {
    list [regexp {noenhanced} $script] \
        [expr {[string first "set title '[dict get $sample title]'" $script] >= 0}]
} -result {1 1}

puts "smith.test: a curve wholly outside the chart, a quote and labelAt"

test smith-curve-off-chart {a curve with no point inside keeps its key entry and is named in a note} -body {
    set folder [file join $runs off]
    file mkdir $folder
    set chart [dict create title "it's off" curves [list \
        [dict create style noise label "NF 1 dB" points [circle 0 0 0.3] labelAt {-0.5 0.5}] \
        [dict create style stability label "SSC 2.4 GHz" points [circle 1.6 0 0.4]]]]
    set png [danfit::smith::draw $folder $chart]
    set script [text [file join $folder smith.gp]]
    set data [datasets $folder]
    lassign [pngSize $png] signature
    list $signature [dict exists $data "curve 2 stability: SSC 2.4 GHz"] \
        [regexp "keyentry with lines \[^\n\]* title 'source stability circle" $script] \
        [regexp {set label 'Outside the chart, not drawn: SSC 2.4 GHz'} $script] \
        [regexp {set label 'NF 1 dB' at -0.5,0.5 } $script] \
        [regexp {set title 'it''s off'} $script]
} -result {1 0 1 1 1 1}

puts "smith.test: the crowded 240 um nfet at 915 MHz, whole and in a window"

# Build the crowded chart of a 240 um nfet at 915 MHz
proc crowded {} {
    set curves {}
    foreach {style label cx cy radius} {
        noise {NF 0.46 dB} 0.90 0.150 0.079
        noise {NF 0.71 dB} 0.84 0.145 0.170
        noise {NF 1.21 dB} 0.75 0.135 0.270
        noise {NF 2.21 dB} 0.63 0.120 0.364
        gain {G 22 dB} 0.970 0.210 0.004
        gain {G 21 dB} 0.960 0.208 0.015
        gain {G 19 dB} 0.945 0.205 0.033
        gain {G 16 dB} 0.920 0.200 0.063
        stability {SSC (stable outside)} 0.947 0.456 0.294
    } {
        lappend curves [dict create style $style label $label points [circle $cx $cy $radius 360]]
    }
    return [dict create title "nfet_01v8 W = 240 um at 915 MHz" curves $curves \
        markers [list [dict create label "\u0393_op" point {0.946 0.153}] \
            [dict create label "S11*" point {0.974 0.211}]]]
}

set folder [file join $runs crowded]
file mkdir $folder
set crowd [crowded]
set window {centre {0.93 0.2} half 0.12}
set wholePng [danfit::smith::draw $folder $crowd]
set wholeBefore [bytes $wholePng]
set zoomPng [danfit::smith::draw $folder [dict replace $crowd window $window] smith_zoom]
set wholeScript [text [file join $folder smith.gp]]
set zoomScript [text [file join $folder smith_zoom.gp]]
set curveLabels [lmap curve [dict get $crowd curves] {dict get $curve label}]

test smith-window-png {the crowded chart in a window is a PNG of 900 by 900 pixels above 10 kB} -body {
    lassign [pngSize $zoomPng] signature chunk width height
    puts "  $zoomPng: [file size $zoomPng] bytes, $chunk $width x $height"
    list [file tail $zoomPng] $signature $chunk $width $height [expr {[file size $zoomPng] > 10000}] \
        [file exists [file join $folder smith_zoom.png.partial]]
} -result {smith_zoom.png 1 IHDR 900 900 1 0}

test smith-stems {draws with the stems smith and smith_zoom into one folder leave both sets of files} -body {
    set names [lsort [lmap path [glob -directory $folder *] {file tail $path}]]
    puts "  $names"
    list $names [lindex [pngSize $wholePng] 0] [expr {[bytes $wholePng] eq $wholeBefore}] \
        [regexp -line {^set output 'smith.png.partial'$} $wholeScript] \
        [regexp {'smith.dat' index} $wholeScript] [regexp {smith_zoom} $wholeScript] \
        [regexp -line {^set output 'smith_zoom.png.partial'$} $zoomScript] \
        [regexp {'smith_zoom.dat' index} $zoomScript] [regexp {'smith.dat'} $zoomScript]
} -result {{smith.dat smith.gp smith.png smith_zoom.dat smith_zoom.gp smith_zoom.png} 1 1 1 1 0 1 1 0}

test smith-window-ranges {the ranges of the script are those of the window and the note names the window} -body {
    lassign [ranges $zoomScript] left right bottom top
    puts "  x $left..$right, y $bottom..$top"
    list [expr {abs($left - 0.81) < 1e-9}] [expr {abs($right - 1.05) < 1e-9}] \
        [expr {abs($bottom - 0.08) < 1e-9}] [expr {abs($top - 0.32) < 1e-9}] \
        [regexp "set label 'Window 0.93\\+0.2j, \u00b10.12" $zoomScript] \
        [ranges $wholeScript]
} -result {1 1 1 1 1 {-1.12 1.12 -1.12 1.12}}

test smith-window-labels-inside {every curve in the window is labelled with a box inside the window} -body {
    set outside {}
    set found {}
    foreach label [placedLabels $zoomScript] {
        if {[dict get $label text] ni $curveLabels} {
            continue
        }
        lappend found [dict get $label text]
        lassign [danfit::smith::box $label [expr {0.24 / 2.24}]] left bottom right top
        if {$left < 0.81 || $right > 1.05 || $bottom < 0.08 || $top > 0.32} {
            lappend outside [dict get $label text]
        }
    }
    puts "  [llength $found] curve labels: [join $found {, }]"
    list [lsort $found] $outside [regexp {Outside the window|No room} $zoomScript]
} -result [list [lsort $curveLabels] {} 0]

test smith-labels-apart-whole {no two label boxes overlap on the whole crowded chart} -body {
    set labels [placedLabels $wholeScript]
    set old [list [dict create text "NF 0.71 dB" at {1.0118 -0.3806} justify left offset {0 0} size 10] \
        [dict create text "NF 0.46 dB" at {0.994 -0.402} justify left offset {0 0} size 10]]
    set named [lmap label $labels {
        if {[dict get $label size] != 10} continue
        dict get $label text
    }]
    puts "  [llength $labels] labels, [expr {[llength $labels] - [llength $named]}] of them grid values"
    list [llength [overlapping $old 2.24]] [lsort $named] [overlapping $labels 2.24] [regexp {No room} $wholeScript]
} -result [list 1 [lsort [concat $curveLabels [list "\u0393_op" "S11*"]]] {} 0]

test smith-labels-apart-window {no two label boxes overlap in the window centred 0.93+0.2j with half 0.12} -body {
    set labels [placedLabels $zoomScript]
    puts "  [llength $labels] labels"
    list [llength $labels] [overlapping $labels 0.24]
} -result {11 {}}

test smith-window-outside {a curve and a marker with no point in the window are named in the note} -body {
    set folder [file join $runs outside]
    file mkdir $folder
    set chart [dict replace $crowd window $window]
    dict lappend chart curves [dict create style noise label "NF 3 dB" points [circle 0.2 0 0.3 360]]
    dict lappend chart markers [dict create label "50 \u03a9" point {0 0}]
    set png [danfit::smith::draw $folder $chart]
    set script [text [file join $folder smith.gp]]
    set texts [lmap label [placedLabels $script] {dict get $label text}]
    puts "  [regexp -inline -line {^set label '.*Outside.*$} $script]"
    list [lindex [pngSize $png] 0] \
        [regexp "Outside the window, not drawn: NF 3 dB, 50 \u03a9' at screen" $script] \
        [expr {"NF 3 dB" in $texts}] [expr {"50 \u03a9" in $texts}] [llength $texts]
} -result {1 1 0 0 11}

test smith-window-grid {grid values are written only where they fall inside the window} -body {
    set folder [file join $runs grid]
    file mkdir $folder
    set chart [dict create window {centre {0 0} half 0.5} \
        curves [list [dict create style noise label "NF 1 dB" points [circle 0.1 0.1 0.2]]]]
    danfit::smith::draw $folder $chart
    set labels [placedLabels [text [file join $folder smith.gp]]]
    set grid [lmap label $labels {
        if {[dict get $label size] != 8} continue
        dict get $label text
    }]
    puts "  grid values: $grid"
    lsort -real $grid
} -result {0.5 1 2}

puts "smith.test: failures leave a good smith.png in place"
set folder [file join $runs failures]
file mkdir $folder
danfit::smith::draw $folder $sample
set fakes [file join $runs fakes]
file mkdir $fakes

test smith-no-gnuplot {without gnuplot on PATH the draw fails} -body {
    set empty [file join $fakes empty]
    file mkdir $empty
    failedDraw $folder $empty $sample
} -result {1 1 1 0 {gnuplot is not on PATH}}

test smith-unknown-style {an unknown style fails} -body {
    set chart [dict create curves [list [dict create style match label M points {{0 0} {0.1 0}}]]]
    failedDraw $folder $env(PATH) $chart
} -result {1 1 1 0 {Smith chart curve 1 has an unknown style "match" (noise, gain or stability)}}

test smith-garbled-point {a point that is not a complex number fails} -body {
    set chart [dict create curves [list [dict create style gain label G points {{0 0} {x 0}}]]]
    failedDraw $folder $env(PATH) $chart
} -result {1 1 1 0 {Smith chart curve 1 point 2 "x 0" is not a complex number {re im}}}

test smith-infinite-point {a marker at infinity fails} -body {
    set chart [dict create curves {} markers [list [dict create label M point {Inf 0}]]]
    failedDraw $folder $env(PATH) $chart
} -result {1 1 1 0 {Smith chart marker 1 "Inf 0" is not a complex number {re im}}}

test smith-no-curves {a chart without curves fails} -body {
    failedDraw $folder $env(PATH) [dict create title T markers {}]
} -result {1 1 1 0 {Smith chart has no curves}}

test smith-window-half-zero {a window of half 0 fails} -body {
    failedDraw $folder $env(PATH) [dict replace $sample window {centre {0.5 0} half 0}]
} -result {1 1 1 0 {Smith chart window half "0" is not above 0 and at most 1.1}}

test smith-window-half-two {a window of half 2 fails} -body {
    failedDraw $folder $env(PATH) [dict replace $sample window {centre {0.5 0} half 2}]
} -result {1 1 1 0 {Smith chart window half "2" is not above 0 and at most 1.1}}

test smith-window-garbled-centre {a window centre that is not a complex number fails} -body {
    failedDraw $folder $env(PATH) [dict replace $sample window {centre {0.9 +j0.2} half 0.1}]
} -result {1 1 1 0 {Smith chart window centre "0.9 +j0.2" is not a complex number {re im}}}

test smith-bad-stem {a file stem that is not a plain file name fails} -body {
    catch {danfit::smith::draw $folder $sample ../smith} message
    puts "  $message"
    list [string first \n $message] $message
} -result {-1 {Smith chart file stem "../smith" is not a plain file name}}

test smith-no-folder {a folder that does not exist fails} -body {
    set missing [file join $runs absent]
    catch {danfit::smith::draw $missing $sample} message
    list [string first \n $message] [file exists $missing] $message
} -match glob -result {-1 0 {no folder "*absent" for the Smith chart}}

test smith-gnuplot-error {a gnuplot error fails with the line naming the script line} -body {
    fakeGnuplot [file join $fakes error] {
echo '         plot foo' >&2
echo '              ^' >&2
echo '"smith.gp" line 40: undefined variable: foo' >&2
printf 'half' > smith.png.partial
exit 1}
    failedDraw $folder [file join $fakes error]:$env(PATH) $sample
} -match glob -result {1 1 1 0 {gnuplot failed on */smith.gp: "smith.gp" line 40: undefined variable: foo}}

test smith-gnuplot-warning {text on standard error fails although gnuplot exits with 0} -body {
    fakeGnuplot [file join $fakes warning] "cp [list [file join $runs sample smith.png]] smith.png.partial
echo 'warning: Skipping data file with no valid points' >&2"
    failedDraw $folder [file join $fakes warning]:$env(PATH) $sample
} -match glob -result {1 1 1 0 {gnuplot failed on */smith.gp: warning: Skipping data file with no valid points}}

test smith-gnuplot-not-png {an output that is not a PNG fails} -body {
    fakeGnuplot [file join $fakes text] {printf 'not an image' > smith.png.partial}
    failedDraw $folder [file join $fakes text]:$env(PATH) $sample
} -match glob -result {1 1 1 0 {gnuplot wrote no PNG image to */smith.png.partial}}

test smith-gnuplot-no-output {gnuplot that writes nothing fails} -body {
    fakeGnuplot [file join $fakes silent] {exit 0}
    failedDraw $folder [file join $fakes silent]:$env(PATH) $sample
} -match glob -result {1 1 1 0 {gnuplot wrote no PNG image to */smith.png.partial}}

test smith-redraw {a later good draw replaces smith.png} -body {
    set before [file mtime [file join $folder smith.png]]
    set chart [dict replace $sample title "redrawn"]
    set png [danfit::smith::draw $folder $chart]
    list [lindex [pngSize $png] 0] [regexp {set title 'redrawn'} [text [file join $folder smith.gp]]] \
        [file exists [file join $folder smith.png.partial]]
} -result {1 1 0}

cleanupTests
