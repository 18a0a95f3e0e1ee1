# LNA routing channels

# Paint drops, vias and metal2 tracks for both channels
proc lna::route {tracks joins} {
    variable drops
    set spans [dict create]

    # Drops, each with a via onto its own track
    foreach d $drops {
        lassign $d channel net x y layer width
        set ty [dict get $tracks $channel $net]
        set over [expr {$y > $ty ? -0.2 : 0.2}]
        vwire $layer $x $y [expr {$ty + $over}] $width
        if {$layer eq "m1"} {
            rect via1 [expr {$x - 0.13}] [expr {$ty - 0.13}] [expr {$x + 0.13}] [expr {$ty + 0.13}]
        } elseif {$layer eq "m3"} {
            rect via2 [expr {$x - 0.14}] [expr {$ty - 0.14}] [expr {$x + 0.14}] [expr {$ty + 0.14}]
        } else {
            rect m3 [expr {$x - 0.35}] [expr {$ty - 0.35}] [expr {$x + 0.35}] [expr {$ty + 0.35}]
            rect via2 [expr {$x - 0.14}] [expr {$ty - 0.14}] [expr {$x + 0.14}] [expr {$ty + 0.14}]
            rect via3 [expr {$x - 0.16}] [expr {$ty - 0.16}] [expr {$x + 0.16}] [expr {$ty + 0.16}]
        }
        dict lappend spans [list $channel $net] $x
    }

    # Join the two channels beyond the right end of the band
    foreach {net x} $joins {
        set ylow [dict get $tracks lower $net]
        set yhigh [dict get $tracks upper $net]
        vwire m1 $x [expr {$ylow - 0.2}] [expr {$yhigh + 0.2}] 0.4
        rect via1 [expr {$x - 0.13}] [expr {$ylow - 0.13}] [expr {$x + 0.13}] [expr {$ylow + 0.13}]
        rect via1 [expr {$x - 0.13}] [expr {$yhigh - 0.13}] [expr {$x + 0.13}] [expr {$yhigh + 0.13}]
        dict lappend spans [list lower $net] $x
        dict lappend spans [list upper $net] $x
    }

    # Tracks run just past their outermost drops
    set result [dict create]
    dict for {key xs} $spans {
        lassign $key channel net
        set x1 [expr {[tcl::mathfunc::min {*}$xs] - 0.5}]
        set x2 [expr {[tcl::mathfunc::max {*}$xs] + 0.5}]
        hwire m2 $x1 $x2 [dict get $tracks $channel $net] 0.5
        dict set result $channel $net [list $x1 $x2]
    }
    return $result
}
