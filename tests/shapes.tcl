# Shapes of a saved Magic cell

namespace eval shapes {}

# Read the rectangles of some layers, in um, as a dict of layer to rectangles
proc shapes::read {path layers} {
    set handle [open $path r]
    set text [::read $handle]
    close $handle
    set unit 0.005
    set layer ""
    set found [dict create]
    foreach line [split $text \n] {
        if {[regexp {^magscale\s+(\d+)\s+(\d+)} $line -> a b]} {
            set unit [expr {0.01 * $a / $b}]
        } elseif {[regexp {^<< (\S+) >>} $line -> layer]} {
            continue
        } elseif {$layer in $layers
                && [regexp {^rect\s+(-?\d+)\s+(-?\d+)\s+(-?\d+)\s+(-?\d+)} $line -> x1 y1 x2 y2]} {
            dict lappend found $layer [list [expr {$x1 * $unit}] [expr {$y1 * $unit}] \
                [expr {$x2 * $unit}] [expr {$y2 * $unit}]]
        }
    }
    return $found
}
