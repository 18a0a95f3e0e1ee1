# LNA signal band

# Place a cell so that its guard ring starts at xleft
proc lna::put_from {cell xleft y} {
    lassign [shape $cell ring] x1
    return [put $cell [expr {$xleft - $x1}] $y]
}

# Read one edge of a placed guard ring
proc lna::ring_edge {info side} {
    lassign [dict get $info ring] x1 y1 x2 y2
    return [dict get [dict create left $x1 bottom $y1 right $x2 top $y2] $side]
}

# Join gate bar runs of one net with metal2 jumpers
proc lna::jumpers {bars} {
    for {set k 1} {$k < [llength $bars]} {incr k} {
        lassign [lindex $bars [expr {$k - 1}]] ax1 ay1 ax2 ay2
        lassign [lindex $bars $k] bx1 by1 bx2 by2
        set y [expr {($ay1 + $ay2) / 2.0}]
        set xa [expr {$ax2 - 0.2}]
        set xb [expr {$bx1 + 0.2}]
        via 1 $xa $y
        via 1 $xb $y
        hwire m2 $xa $xb $y 0.36
    }
}

# Find the centre of a rectangle
proc lna::bar_centre {bar} {
    lassign $bar x1 y1 x2 y2
    return [list [expr {($x1 + $x2) / 2.0}] [expr {($y1 + $y2) / 2.0}]]
}

# Input nfet M1 with its dummies and p-tap ring
proc lna::draw_m1 {xleft yc} {
    variable band
    set active [size m1_nf]
    set fingers [list vss {*}[lrepeat $active gn] vss]
    set info [put_from lna_m1 $xleft $yc]
    gate_bus $info 1 $active
    tap_ring {*}[dict get $info ring] ptap {} [list top $lna::body_piece]
    set nets {}
    for {set s 0} {$s <= $active + 2} {incr s} {
        lappend nets [expr {$s % 2 || $s == 0 || $s == $active + 2 ? "vss" : "rfout"}]
    }

    # Join the gate contacts
    set top [gate_bars $info $fingers top gn 0.37]
    set bottom [gate_bars $info $fingers bottom gn 0.37]
    gate_tie $info 0 0
    gate_tie $info [expr {$active + 1}] [expr {$active + 2}]

    # Strap drains and sources
    lassign [lindex [dict get $info strips] 0] sx sy1 sy2
    set upper [list [expr {$yc + 0.2}] [expr {$sy2 - 0.15}]]
    set lower [list [expr {$sy1 + 0.15}] [expr {$yc - 0.2}]]
    set rfout [strap $info $nets rfout {*}$upper]
    strap $info $nets vss {*}$lower
    ring_tie $info 0 left
    ring_tie $info [expr {$active + 2}] right

    # Gate stacks to metal3 bars over both gate bars, every 6 um, linked
    # across the row at both ends and the centre. The feeds from above land
    # on the top bar.
    set xc [dict get $info x]
    lassign [bar_centre [lindex $top 0]] bx ytop
    lassign [bar_centre [lindex $bottom 0]] bx ybottom
    set ends [list [expr {max([lindex $top 0 0], [lindex $bottom 0 0]) + 0.7}] \
                  [expr {min([lindex $top end 2], [lindex $bottom end 2]) - 0.7}]]
    set feeds [list [expr {$xc - 18.0}] [expr {$xc - 9.0}] $xc [expr {$xc + 9.0}] [expr {$xc + 18.0}]]
    set links [list {*}$ends $xc]
    set stacks $links
    for {set x [expr {$xc + 6.0}]} {$x < [lindex $ends 1] - 2.0} {set x [expr {$x + 6.0}]} {
        lappend stacks $x [expr {2 * $xc - $x}]
    }
    foreach x $stacks {
        foreach y [list $ybottom $ytop] {
            via_area 1 $x $y 1.0
            via_area 2 $x $y 1.0
        }
    }
    foreach x $links {
        vwire m3 $x $ybottom $ytop 1.0
    }
    foreach x $feeds {
        via_area 1 $x $ytop 1.6
        via_area 2 $x $ytop 1.6
        via_area 3 $x $ytop 1.6
    }
    set x1 [expr {[lindex $ends 0] - 0.6}]
    set x2 [expr {[lindex $ends 1] + 0.6}]
    set inner [expr {$lna::ring_width - 0.17}]
    rect m3 $x1 [expr {$ytop - 0.42}] $x2 [expr {[ring_edge $info top] - $inner + 0.3}]
    rect m3 $x1 [expr {[ring_edge $info bottom] + $inner + 0.1}] $x2 [expr {$ybottom + 0.42}]
    dict set band gn_x $xc
    dict set band gn_top $ytop
    dict set band gn_feeds $feeds
    dict set band feeds [lmap x $feeds {list [expr {$x - 1.8}] [expr {$x + 1.8}]}]
    dict set band gn_end [list [expr {[lindex $bottom end 2] - 0.2}] $ybottom]
    set spans {}
    foreach x $stacks {
        lappend spans [list [expr {$x - 1.1}] [expr {$x + 1.1}]]
    }
    foreach x $feeds {
        lappend spans [list [expr {$x - 1.3}] [expr {$x + 1.3}]]
    }
    dict set band m1_stacks $spans

    dict set band m1_drain [list {*}$rfout {*}$upper]
    dict set band m1_source $lower
    dict set band m1_nets $nets
    return $info
}

# Keep the supply buses 0.2 um clear of the rings they run along. The rings
# of the input pair take the contacts of their top sides in pieces, which
# holds the extracted body resistance of M1 and M2 near that of a ring of
# single cuts.
namespace eval lna {
    variable body_piece 3.0
    variable riser_apart 1.9
    variable bus_gap 0.2
    variable bus_height 2.5
}

# Ground bus under the M1 row, fed by a riser from every clear source strip
proc lna::draw_vss_bus {m1 x1 x2} {
    variable band
    variable bus_gap
    variable bus_height
    set ytop [expr {[ring_edge $m1 bottom] - $bus_gap}]
    set ybottom [expr {$ytop - $bus_height}]
    bus $x1 $ybottom $x2 $ytop {m1 m2 m3}
    lassign [dict get $band gn_end] xend
    set keep [list {*}[dict get $band m1_stacks] [list [expr {$xend - 0.8}] [ring_edge $m1 right]]]
    set count [risers $m1 [dict get $band m1_nets] vss [lindex [dict get $band m1_source] 0] \
                   [expr {$ytop - 0.3}] $keep 0.7 $lna::riser_apart]

    # Ring sides straight down into the bus
    foreach side {left right} {
        set x [ring_side $m1 $side]
        rect m1 [expr {$x - 0.1}] [expr {$ytop - 0.3}] [expr {$x + 0.1}] [expr {[ring_edge $m1 bottom] + 0.6}]
    }
    dict set band vss_bus [list $x1 $ybottom $x2 $ytop]
    puts "lna: ground bus under M1 with $count source risers"
}

# Feedback resistor R_f, rfout head under the output run
proc lna::draw_rf {xleft yc yrun} {
    set info [put_from lna_rf $xleft $yc]
    lassign [dict get $info head_list] low high
    lassign [bar_centre $low] x ylow
    via 1 $x $yrun
    drop lower gn $x $ylow m1 0.4

    # Gate end of M1 straight to the gn head on metal2
    lassign [dict get $lna::band gn_end] xend yend
    via 1 $xend $yend
    via 1 $x $ylow
    hwire m2 [expr {$xend - 0.18}] [expr {$x + 0.18}] $yend 0.36
    vwire m2 $x $yend $ylow 0.36
    return $info
}

# Keep 0.4 um between the separate diffusions of the M2 row, so that no
# device forms between an M2 drain and a diode source, and 0.35 um from
# diffusion to ring.
namespace eval lna {
    variable m2_gap 0.69
    variable m2_inset [expr {$lna::ring_width + 0.35 + 0.145}]
}

# Measure the M2 row from ring edge to ring edge
proc lna::m2_width {} {
    variable m2_gap
    variable m2_inset
    set half [expr {[lindex [shape lna_m2s strips] end 0] - [lindex [shape lna_m2s strips] 0 0]}]
    set diode [expr {[lindex [shape lna_mbp strips] end 0] - [lindex [shape lna_mbp strips] 0 0]}]
    return [expr {2 * $m2_inset + 2 * $half + 2 * $m2_gap + $diode}]
}

# Find the ring of the M2 row about its centre line
proc lna::m2_ring_span {} {
    set ys {}
    foreach cell {lna_m2s lna_mbp} {
        foreach g [shape $cell gates] {
            lappend ys [lindex $g 1] [lindex $g 3]
        }
    }
    set margin [expr {0.58 + $lna::ring_width}]
    return [list [expr {[tcl::mathfunc::min {*}$ys] - $margin}] [expr {[tcl::mathfunc::max {*}$ys] + $margin}]]
}

# Input pfet M2 in two halves about the mirror diode MBp, drains facing M1
proc lna::draw_m2 {xleft yc} {
    variable band
    variable m2_gap
    variable m2_inset
    set half [expr {[size m2_nf] / 2}]

    # Place the halves and the diode on one centre line
    set first [lindex [shape lna_m2s strips] 0 0]
    set left [put lna_m2s [expr {$xleft + $m2_inset - $first}] $yc]
    set x [expr {[lindex [dict get $left strips] end 0] + $m2_gap}]
    set diode [put lna_mbp [expr {$x - [lindex [shape lna_mbp strips] 0 0]}] $yc]
    set x [expr {[lindex [dict get $diode strips] end 0] + $m2_gap}]
    set right [put lna_m2s [expr {$x - $first}] $yc]
    gate_bus $left 1 [expr {$half - 1}]
    gate_bus $right 1 [expr {$half - 1}]
    set xright [expr {[lindex [dict get $right strips] end 0] + $m2_inset}]

    # Ring of n-tap on vddv around all three, open on metal1 where the
    # diode's gate leaves for the upper channel
    foreach g [dict get $diode gates] {
        lassign $g x1 y1 x2 y2 side
        if {$side eq "top"} {
            set xi [expr {($x1 + $x2) / 2.0}]
            set yi $y2
            break
        }
    }
    lassign [m2_ring_span] ybottom ytop
    set ybottom [expr {$yc + $ybottom}]
    set ytop [expr {$yc + $ytop}]
    tap_ring $xleft $ybottom $xright $ytop ntap [list [list top [expr {$xi - 0.54}] [expr {$xi + 0.54}]]] \
        [list top $lna::body_piece]
    foreach name {left diode right} {
        dict set $name ring [list $xleft $ybottom $xright $ytop]
        dict set $name ring_width $lna::ring_width
    }

    # Finger and strip nets of each part
    set left_fingers [list vddv {*}[lrepeat $half gp]]
    set left_nets {}
    for {set s 0} {$s <= $half + 1} {incr s} {
        lappend left_nets [expr {$s == 0 || $s % 2 ? "vddv" : "rfout"}]
    }
    set right_fingers [lreverse $left_fingers]
    set right_nets [lreverse $left_nets]
    set diode_fingers [lrepeat [size mbp_nf] ibias]
    set diode_nets {}
    for {set s 0} {$s <= [size mbp_nf]} {incr s} {
        lappend diode_nets [expr {$s % 2 ? "ibias" : "vddv"}]
    }

    # Gate bars of both halves, rejoined over the diode
    foreach side {top bottom} {
        set bars [concat [gate_bars $left $left_fingers $side gp 0.37] \
                      [gate_bars $right $right_fingers $side gp 0.37]]
        jumpers $bars
        set $side $bars
    }
    gate_tie $left 0 0
    gate_tie $right $half [expr {$half + 1}]

    # Diode gates joined on each side and tied to their drains
    foreach side {top bottom} {
        gate_bars $diode $diode_fingers $side ibias 0
    }
    for {set f 0} {$f < [size mbp_nf]} {incr f} {
        gate_tie $diode $f [expr {$f % 2 ? $f : $f + 1}]
    }

    # Strap drains on the lower half, towards M1, and sources on the upper
    lassign [lindex [dict get $left strips] 0] sx sy1 sy2
    set upper [list [expr {$yc + 0.2}] [expr {$sy2 - 0.15}]]
    set lower [list [expr {$sy1 + 0.15}] [expr {$yc - 0.2}]]
    set drain_left [strap $left $left_nets rfout {*}$lower]
    set drain_right [strap $right $right_nets rfout {*}$lower]
    rect m2 [lindex $drain_left 0] [lindex $lower 0] [lindex $drain_right 1] [lindex $lower 1]
    set source_left [strap $left $left_nets vddv {*}$upper]
    set source_right [strap $right $right_nets vddv {*}$upper]
    strap $diode $diode_nets vddv {*}$upper
    rect m2 [lindex $source_left 0] [lindex $upper 0] [lindex $source_right 1] [lindex $upper 1]
    ring_tie $left 0 left
    ring_tie $right [expr {$half + 1}] right
    dict set band m2_drain [list [lindex $drain_left 0] [lindex $drain_right 1] {*}$lower]

    # Join the bottom gate bars to the top ones on metal3 at both row ends
    lassign [lindex $top 0] tx1 ty1 tx2 ty2
    lassign [lindex $bottom 0] bx1 by1 bx2 by2
    set links [list [expr {max($tx1, $bx1) + 0.7}]]
    lassign [lindex $top end] tx1 ty1 tx2 ty2
    lassign [lindex $bottom end] bx1 by1 bx2 by2
    lappend links [expr {min($tx2, $bx2) - 0.7}]
    set ylow [expr {($by1 + $by2) / 2.0}]
    set yhigh [expr {($ty1 + $ty2) / 2.0}]
    foreach x $links {
        foreach y [list $ylow $yhigh] {
            via_area 1 $x $y 1.0
            via_area 2 $x $y 1.0
        }
        vwire m3 $x $ylow $yhigh 1.0
    }

    # Feed the top gate bars from a metal3 bar over them, through stacks
    # every 6 um clear of the jumpers over the diode
    lassign [lindex $top 0] x1 y1 x2 y2
    lassign [lindex $top 1] x3 y3 x4 y4
    set jumper [list [expr {$x2 - 1.2}] [expr {$x3 + 1.2}]]
    set stacks {}
    for {set x [expr {[lindex $links 0] + 6.0}]} {$x < [lindex $links 1] - 3.0} {set x [expr {$x + 6.0}]} {
        if {[inside $x [list $jumper]]} {continue}
        via_area 1 $x $yhigh 1.0
        via_area 2 $x $yhigh 1.0
        lappend stacks [list [expr {$x - 0.9}] [expr {$x + 0.9}]]
    }
    rect m3 [expr {[lindex $links 0] - 0.5}] [expr {$yhigh - 0.42}] \
        [expr {[lindex $links 1] + 0.5}] [expr {$ytop - 0.1}]

    # Keep the output straps clear of the jumpers and the links
    set keep {}
    lassign [lindex $bottom 0] x1 y1 x2 y2
    lassign [lindex $bottom 1] x3 y3 x4 y4
    lappend keep [list [expr {$x2 - 0.6}] [expr {$x3 + 0.6}]]
    foreach x $links {
        lappend keep [list [expr {$x - 0.9}] [expr {$x + 0.9}]]
    }
    dict set band m2_keep $keep

    # Exits to the upper channel, gp from the right end nearest C_p and R_B
    drop upper gp [lindex $links end] $yhigh m3 0.5
    drop upper ibias $xi $yi m1 0.26
    dict set band m2_parts [list $left $diode $right]
    dict set band m2_nets [list $left_nets $diode_nets $right_nets]
    dict set band m2_source $upper
    dict set band m2_links $links
    dict set band m2_stacks $stacks
    dict set band m2_jumper [list [expr {[lindex $jumper 0] + 0.5}] [expr {[lindex $jumper 1] - 0.5}]]
    return $right
}

# Switched supply bus over the M2 row, fed by a riser from every clear source strip
proc lna::draw_vddv_bus {m2 x1} {
    variable band
    variable bus_gap
    variable bus_height
    set ybottom [expr {[ring_edge $m2 top] + $bus_gap}]
    set ytop [expr {$ybottom + $bus_height}]
    set links [dict get $band m2_links]
    set x2 [expr {[lindex $links end] - 0.9}]
    bus $x1 $ybottom $x2 $ytop {m2 m3}
    set keep [list [dict get $band m2_jumper] {*}[dict get $band m2_stacks] [list [expr {$x2 - 0.3}] 1e9]]
    foreach x $links {
        lappend keep [list [expr {$x - 0.9}] [expr {$x + 0.9}]]
    }
    set count 0
    foreach part [dict get $band m2_parts] nets [dict get $band m2_nets] {
        incr count [risers $part $nets vddv [lindex [dict get $band m2_source] 1] \
                        [expr {$ybottom + 0.3}] $keep 0.5 $lna::riser_apart]
    }

    # Left ring side up into the bus, the right one ends under the gp feed
    set x [ring_side $m2 left]
    rect m1 [expr {$x - 0.1}] [expr {[ring_edge $m2 top] - 0.6}] [expr {$x + 0.1}] [expr {$ybottom + 0.4}]
    via 1 $x [expr {$ybottom + 0.3}]
    dict set band vddv_bus [list $x1 $ybottom $x2 $ytop]
    puts "lna: switched supply bus over M2 with $count source risers"
}

# Strap the M1 drains up to the M2 drains across the gap between the rows
proc lna::join_rows {pitch} {
    variable band
    lassign [dict get $band m1_drain] ax1 ax2 ay1 ay2
    lassign [dict get $band m2_drain] bx1 bx2 by1 by2
    set keep [dict get $band m2_keep]
    lappend keep {*}[dict get $band m1_stacks]
    set x1 [expr {max($ax1, $bx1) + 0.3}]
    set x2 [expr {min($ax2, $bx2) - 0.3}]
    set count 0
    for {set x $x1} {$x <= $x2} {set x [expr {$x + $pitch}]} {
        set clear 1
        foreach span $keep {
            if {$x > [lindex $span 0] && $x < [lindex $span 1]} {set clear 0}
        }
        if {$clear} {
            vwire m2 $x [expr {($ay1 + $ay2) / 2.0}] [expr {($by1 + $by2) / 2.0}] 0.5
            incr count
        }
    }
    puts "lna: joined the M1 and M2 drains with $count straps"
}

# Single finger device, drain on the left strip
proc lna::draw_switch {cell xleft yc drain source gate tie} {
    set info [put_from $cell $xleft $yc]
    lassign [dict get $info strips] left right
    lassign $left lx ly1 ly2
    lassign $right rx ry1 ry2
    drop lower $drain $lx [expr {($ly1 + $ly2) / 2.0}] m1 0.26
    drop lower $source $rx [expr {($ry1 + $ry2) / 2.0}] m1 0.26
    lassign [lindex [dict get $info gates] 0] gx1 gy1 gx2 gy2
    drop upper $gate [expr {($gx1 + $gx2) / 2.0}] $gy1 m1 0.26
    if {$tie} {
        set ym [expr {($ry1 + $ry2) / 2.0}]
        set h [expr {min(0.3, ($ry2 - $ry1) / 2.0)}]
        rect m1 $rx [expr {$ym - $h}] [expr {[ring_side $info right] + 0.1}] [expr {$ym + $h}]
    }
    return $info
}

# Bias resistor R_B, upright, ibias on top
proc lna::draw_rb {xleft yc} {
    set info [put_from lna_rb $xleft $yc]
    lassign [dict get $info head_list] low high
    lassign [bar_centre $low] x ylow
    lassign [bar_centre $high] x yhigh
    drop lower gp $x $ylow m1 0.26
    drop upper ibias $x $yhigh m1 0.26
    return $info
}

# Space the M2 row above the M1 row, with 0.4 um from the M1 p-tap to the well
proc lna::row_pitch {} {
    lassign [m2_ring_span] ybottom ytop
    return [expr {[lindex [shape lna_m1 ring] 3] + 0.4 + 0.18 - $ybottom}]
}

# Find how far the band reaches below and above the M1 centre line
proc lna::band_reach {} {
    set pitch [row_pitch]
    set ys [m2_ring_span]
    lappend ys {*}[lmap y $ys {expr {$y + $pitch}}]
    foreach cell {lna_m1 lna_rf lna_pd} {
        lassign [shape $cell ring] x1 y1 x2 y2
        lappend ys $y1 $y2
    }
    variable bus_gap
    variable bus_height
    set reach [expr {$bus_gap + $bus_height}]
    lappend ys [expr {[lindex [shape lna_m1 ring] 1] - $reach}] [expr {[lindex $ys 3] + $reach}]
    foreach cell {lna_sfcp lna_sfcn lna_pd lna_invn lna_invp} {
        lassign [shape $cell ring] x1 y1 x2 y2
        lappend ys [expr {$y1 + $pitch / 2.0}] [expr {$y2 + $pitch / 2.0}]
    }
    return [list [expr {-[tcl::mathfunc::min {*}$ys]}] [tcl::mathfunc::max {*}$ys]]
}

# Whole signal band, the M1 row with R_f and the RF pull-downs at the
# bottom, the M2 row above it and the bias devices to the right
proc lna::draw_band {xleft yc} {
    variable band
    set band [dict create yc $yc]
    set pitch [row_pitch]
    set yp [expr {$yc + $pitch}]
    set ymid [expr {$yc + $pitch / 2.0}]

    # Input pair, M2 centred over M1
    set m1 [draw_m1 $xleft $yc]
    set xc [dict get $m1 x]
    set m2 [draw_m2 [expr {$xc - [m2_width] / 2.0}] $yp]

    # Space the drain straps 2.4 um apart, because each one crosses both
    # gate bars and adds Miller capacitance on gn and gp
    join_rows 2.4

    # Ground bus under M1 and switched supply bus over M2, out to the rails
    variable rails
    draw_vss_bus $m1 [lindex [dict get $rails vss] 0] [ring_edge $m1 right]
    draw_vddv_bus $m2 [lindex [dict get $rails vddv] 0]

    # Feedback resistor clear of the M2 well, on the output run
    lassign [dict get $band m1_drain] dx1 dx2 yrun1 yrun2
    set yrun [expr {($yrun1 + $yrun2) / 2.0}]
    set x [expr {max([ring_edge $m1 right], [ring_edge $m2 right] + 0.18) + 0.3}]
    set rf [draw_rf $x $yc $yrun]
    bridge $m1 $rf $yc

    # Pull-downs of the RF nodes under the output run
    set previous $rf
    foreach net {gn rfout} {
        set info [draw_switch lna_pd [expr {[ring_edge $previous right] + 0.3}] $yc \
                      $net vss enb 1]
        bridge $previous $info $yc
        set previous $info
    }
    set x [expr {[ring_edge $previous right] + 0.45}]
    rect m2 $dx2 $yrun1 [expr {$x + 0.2}] $yrun2
    via 1 $x $yrun
    drop lower rfout $x $yrun m1 0.26
    dict set band rfout_pin [list [expr {$x - 1.0}] $yrun]
    puts "lna: drew input pair, feedback resistor and RF pull-downs"

    # Switch pfet in a vddv well of its own
    set sfcp [draw_switch lna_sfcp [expr {$x + 0.95}] $ymid gp ibias fcb 0]
    drop upper vddv [ring_side $sfcp right] [expr {[ring_edge $sfcp top] - 0.5}] m1 0.26

    # Bias resistor and the nfet chain, rings bridged on metal1
    set previous [draw_rb [expr {[ring_edge $sfcp right] + 0.8}] $ymid]
    foreach {cell drain source gate tie} {
        lna_sfcn gp ibias fc 0
        lna_pd gp vss enb 1
        lna_invn enb vss en 1
        lna_invn fcb vss fc 1
    } {
        set info [draw_switch $cell [expr {[ring_edge $previous right] + 0.3}] $ymid \
                      $drain $source $gate $tie]
        bridge $previous $info $ymid
        set previous $info
    }

    # Inverter pfets in their own vdd well
    set x [expr {[ring_edge $previous right] + 1.0}]
    set previous {}
    foreach {drain gate} {enb en fcb fc} {
        set info [draw_switch lna_invp $x $ymid $drain vdd $gate 1]
        if {$previous ne {}} {
            bridge $previous $info $ymid
        }
        set previous $info
        set x [expr {[ring_edge $info right] + 0.3}]
    }
    dict set band right [ring_edge $previous right]
    puts "lna: drew bias resistor, switches and inverters"
}
