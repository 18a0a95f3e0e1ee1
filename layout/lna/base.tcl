# LNA layout helpers

namespace eval lna {
    variable sizes [dict create]
    variable magdir build/mag
    variable rails [dict create]
}

# Read the sizes deck into a dict
proc lna::read_sizes {path} {
    variable sizes
    set handle [open $path r]
    set text [read $handle]
    close $handle
    foreach line [split $text \n] {
        if {![regexp -nocase {^\s*\.param\s+(.*)$} $line -> body]} {
            continue
        }
        regsub -all {\s*=\s*} $body = body
        foreach pair $body {
            lassign [split $pair =] name value
            dict set sizes [string tolower $name] $value
        }
    }
    puts "lna: read [dict size $sizes] sizes from $path"
}

# Read the rectangles of a saved cell, in um, as a dict of layer to rectangles
proc lna::read_rects {path} {
    set handle [open $path r]
    set text [read $handle]
    close $handle
    set unit 0.005
    set layer ""
    set found [dict create]
    foreach line [split $text \n] {
        if {[regexp {^magscale\s+(\d+)\s+(\d+)} $line -> a b]} {
            set unit [expr {0.01 * $a / $b}]
        } elseif {[regexp {^<< (\S+) >>} $line -> layer]} {
            continue
        } elseif {[regexp {^rect\s+(-?\d+)\s+(-?\d+)\s+(-?\d+)\s+(-?\d+)} $line -> x1 y1 x2 y2]} {
            dict lappend found $layer [list [expr {$x1 * $unit}] [expr {$y1 * $unit}] \
                [expr {$x2 * $unit}] [expr {$y2 * $unit}]]
        }
    }
    return $found
}

proc lna::size {name} {
    variable sizes
    return [dict get $sizes $name]
}

# Snap a length in um to the 5 nm grid
proc lna::grid {value} {
    return [expr {round($value * 200.0) / 200.0}]
}

proc lna::box_um {x1 y1 x2 y2} {
    set x1 [grid $x1]; set y1 [grid $y1]
    set x2 [grid $x2]; set y2 [grid $y2]
    box values ${x1}um ${y1}um ${x2}um ${y2}um
}

proc lna::rect {layer x1 y1 x2 y2} {
    if {$x1 > $x2} {lassign [list $x2 $x1] x1 x2}
    if {$y1 > $y2} {lassign [list $y2 $y1] y1 y2}
    box_um $x1 $y1 $x2 $y2
    paint $layer
}

# Draw wires by their centre line
proc lna::hwire {layer x1 x2 y width} {
    set h [expr {$width / 2.0}]
    rect $layer $x1 [expr {$y - $h}] $x2 [expr {$y + $h}]
}

proc lna::vwire {layer x y1 y2 width} {
    set h [expr {$width / 2.0}]
    rect $layer [expr {$x - $h}] $y1 [expr {$x + $h}] $y2
}

# Draw a via with pads on both metals
proc lna::via {kind x y} {
    switch $kind {
        1 {set cut via1; set size 0.26; set lower m1; set upper m2}
        2 {set cut via2; set size 0.28; set lower m2; set upper m3}
        3 {set cut via3; set size 0.32; set lower m3; set upper m4}
    }
    set pad [expr {$size / 2.0 + 0.05}]
    rect $lower [expr {$x - $pad}] [expr {$y - $pad}] [expr {$x + $pad}] [expr {$y + $pad}]
    rect $upper [expr {$x - $pad}] [expr {$y - $pad}] [expr {$x + $pad}] [expr {$y + $pad}]
    set h [expr {$size / 2.0}]
    rect $cut [expr {$x - $h}] [expr {$y - $h}] [expr {$x + $h}] [expr {$y + $h}]
}

# Draw one via rectangle with its pads on both metals
proc lna::via_block {cut x y w h lower upper} {
    foreach pad [list $lower $upper] {
        lassign $pad layer along across
        rect $layer [expr {$x - $w - $along}] [expr {$y - $h - $across}] \
            [expr {$x + $w + $along}] [expr {$y + $h + $across}]
    }
    rect $cut [expr {$x - $w}] [expr {$y - $h}] [expr {$x + $w}] [expr {$y + $h}]
}

# Draw a row of via cuts of the given width, with pads on both metals that
# keep the wide enclosure along the row and the narrow one across it
proc lna::via_row {kind x y width} {
    switch $kind {
        1 {set cut via1; set size 0.26; set lower {m1 0.06 0.03}; set upper {m2 0.085 0.055}}
        2 {set cut via2; set size 0.28; set lower {m2 0.085 0.04}; set upper {m3 0.065 0.065}}
        3 {set cut via3; set size 0.32; set lower {m3 0.09 0.06}; set upper {m4 0.065 0.065}}
    }
    set w [expr {$width / 2.0}]
    via_block $cut $x $y $w [expr {$size / 2.0}] $lower $upper
}

# Draw a via area two cuts tall, which Magic reads back from GDS as one
# node, with pads on both metals
proc lna::via_area {kind x y width} {
    switch $kind {
        1 {set cut via1; set size 0.58; set lower {m1 0.06 0.03}; set upper {m2 0.085 0.055}}
        2 {set cut via2; set size 0.68; set lower {m2 0.085 0.04}; set upper {m3 0.065 0.065}}
        3 {set cut via3; set size 0.72; set lower {m3 0.09 0.06}; set upper {m4 0.065 0.065}}
    }
    set w [expr {max($width, $size) / 2.0}]
    via_block $cut $x $y $w [expr {$size / 2.0}] $lower $upper
}

# Label a net, as a port if asked
proc lna::label_net {name layer x y {port 0}} {
    box_um $x $y $x $y
    label $name c $layer
    if {$port} {
        port make
    }
}

# Label a port along an edge strip of a wide wire
proc lna::label_edge {name layer x1 y1 x2 y2} {
    box_um $x1 $y1 $x2 $y2
    label $name c $layer
    port make
}
