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
    # The centre feed sits 2.5 um left of the centre line, clear of the
    # ibias riser from MCb. A short row keeps only the feeds that land 2 um
    # inside the ends of its gate bar.
    set feeds {}
    foreach offset {-18.0 -9.0 -2.5 9.0 18.0} {
        set x [expr {$xc + $offset}]
        if {$offset == -2.5 || ($x > [lindex $ends 0] + 2.0 && $x < [lindex $ends 1] - 2.0)} {
            lappend feeds $x
        }
    }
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

# Keep 0.4 um between the separate diffusions of a split row, so that no
# device forms between the halves and the centre part, and 0.35 um from
# diffusion to ring.
namespace eval lna {
    variable m2_gap 0.69
    variable m2_inset [expr {$lna::ring_width + 0.35 + 0.145}]
    variable well_margin [expr {0.58 + $lna::ring_width}]
}

# Place the halves of a split row about its centre part, centred on xc
proc lna::split_places {half centre xc yc} {
    variable m2_gap
    set hw [expr {[lindex [shape $half strips] end 0] - [lindex [shape $half strips] 0 0]}]
    set cw [expr {[lindex [shape $centre strips] end 0] - [lindex [shape $centre strips] 0 0]}]
    set x [expr {$xc - $cw / 2.0 - $m2_gap - $hw}]
    set left [put $half [expr {$x - [lindex [shape $half strips] 0 0]}] $yc]
    set x [expr {$x + $hw + $m2_gap}]
    set middle [put $centre [expr {$x - [lindex [shape $centre strips] 0 0]}] $yc]
    set x [expr {$x + $cw + $m2_gap}]
    set right [put $half [expr {$x - [lindex [shape $half strips] 0 0]}] $yc]
    return [list $left $middle $right]
}

# Find the gate contacts of a split row's cells about their centre line
proc lna::gate_span {cells} {
    set ys {}
    foreach cell $cells {
        foreach g [shape $cell gates] {
            lappend ys [lindex $g 1] [lindex $g 3]
        }
    }
    return [list [tcl::mathfunc::min {*}$ys] [tcl::mathfunc::max {*}$ys]]
}

# Give the strips of a split row's half their nets, the outer strip with
# the inner net of the first finger
proc lna::half_nets {count outer inner} {
    set nets {}
    for {set s 0} {$s <= $count} {incr s} {
        lappend nets [expr {$s == 0 || $s % 2 ? $outer : $inner}]
    }
    return $nets
}

# Give a split row's parts their finger and strip nets: the halves with a
# dummy finger on the outer net, the centre part's strips alternating
proc lna::split_nets {half outer inner gate count source drain centre_gate} {
    set left_fingers [list $outer {*}[lrepeat $half $gate]]
    set left_nets [half_nets [expr {$half + 1}] $outer $inner]
    return [dict create left_fingers $left_fingers right_fingers [lreverse $left_fingers] \
                left_nets $left_nets right_nets [lreverse $left_nets] \
                centre_fingers [lrepeat $count $centre_gate] centre_nets [centre_nets $count $source $drain]]
}

proc lna::centre_nets {count source drain} {
    set nets {}
    for {set s 0} {$s <= $count} {incr s} {
        lappend nets [expr {$s % 2 ? $drain : $source}]
    }
    return $nets
}

# Join a split row's bottom gate bars to its top ones on metal3 at both ends
proc lna::end_links {top bottom} {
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
    return [list $links $ylow $yhigh]
}

# Cascode row of MC2 in two halves about MCb, drains towards M1 and sources
# towards M2. Every gate is on vcas, so one metal1 bar on each side runs
# across all three parts.
proc lna::draw_mc {xc yc} {
    variable band
    set half [expr {[size mc2_nf] / 2}]
    lassign [split_places lna_mc2s lna_mcb $xc $yc] left centre right
    set parts [split_nets $half dp rfout vcas [size mcb_nf] db ibias vcas]
    dict with parts {}

    # Gate bars across the row, the dummies tied to their outer strips
    foreach side {top bottom} {
        set bars [concat [gate_bars $left $left_fingers $side vcas 0.37] \
                      [gate_bars $centre $centre_fingers $side vcas 0.37] \
                      [gate_bars $right $right_fingers $side vcas 0.37]]
        lassign [lindex $bars 0] x1 y1
        lassign [lindex $bars end] a b x2 y2
        rect m1 $x1 $y1 $x2 $y2
        set $side [list [list $x1 $y1 $x2 $y2]]
    }
    gate_tie $left 0 0
    gate_tie $right $half [expr {$half + 1}]
    lassign [end_links $top $bottom] links ylow yhigh

    # Straps, drains on the lower half and sources on the upper
    lassign [lindex [dict get $left strips] 0] sx sy1 sy2
    set upper [list [expr {$yc + 0.2}] [expr {$sy2 - 0.15}]]
    set lower [list [expr {$sy1 + 0.15}] [expr {$yc - 0.2}]]
    dict set band mc_drain [list [strap $left $left_nets rfout {*}$lower] [strap $right $right_nets rfout {*}$lower]]
    dict set band mc_source [list [strap $left $left_nets dp {*}$upper] [strap $right $right_nets dp {*}$upper]]
    dict set band mcb_drain [strap $centre $centre_nets ibias {*}$lower]
    strap $centre $centre_nets db {*}$upper
    dict set band mc_lower $lower
    dict set band mc_upper $upper
    dict set band mc_links $links
    dict set band mc_strips [list [lindex [dict get $left strips] 0 0] [lindex [dict get $right strips] end 0]]
    return $centre
}

# Input pfet M2 in two halves about the mirror MBp, drains towards the
# cascode row
proc lna::draw_m2 {xc yc} {
    variable band
    set half [expr {[size m2_nf] / 2}]
    lassign [split_places lna_m2s lna_mbp $xc $yc] left diode right
    gate_bus $left 1 [expr {$half - 1}]
    gate_bus $right 1 [expr {$half - 1}]

    # Finger and strip nets of each part
    set parts [split_nets $half vddv dp gp [size mbp_nf] vddv db ibias]
    dict with parts {}
    set diode_fingers $centre_fingers
    set diode_nets $centre_nets

    # Gate bars of both halves, the top ones rejoined over MBp. The bottom
    # ones meet only through the end links, which leaves MBp's bottom gate
    # bar free for the ibias feed from MCb.
    set top [concat [gate_bars $left $left_fingers top gp 0.37] [gate_bars $right $right_fingers top gp 0.37]]
    set bottom [concat [gate_bars $left $left_fingers bottom gp 0.37] [gate_bars $right $right_fingers bottom gp 0.37]]
    jumpers $top
    gate_tie $left 0 0
    gate_tie $right $half [expr {$half + 1}]
    gate_bars $diode $diode_fingers top ibias 0
    dict set band mbp_bottom [lindex [gate_bars $diode $diode_fingers bottom ibias 0] 0]

    # Strap drains on the lower half, towards the cascodes, and sources on
    # the upper, MBp's on the same bar as M2's centre fingers
    lassign [lindex [dict get $left strips] 0] sx sy1 sy2
    set upper [list [expr {$yc + 0.2}] [expr {$sy2 - 0.15}]]
    set lower [list [expr {$sy1 + 0.15}] [expr {$yc - 0.2}]]
    dict set band m2_drain [list [strap $left $left_nets dp {*}$lower] [strap $right $right_nets dp {*}$lower]]
    dict set band mbp_drain [strap $diode $diode_nets db {*}$lower]
    set source_left [strap $left $left_nets vddv {*}$upper]
    set source_right [strap $right $right_nets vddv {*}$upper]
    strap $diode $diode_nets vddv {*}$upper
    rect m2 [lindex $source_left 0] [lindex $upper 0] [lindex $source_right 1] [lindex $upper 1]
    dict set band m2_lower $lower
    lassign [end_links $top $bottom] links ylow yhigh

    # Feed the top gate bars from a metal3 bar over them, through stacks
    # every 6 um clear of the jumpers over MBp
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
    dict set band m2_top_bar $yhigh

    # Exits to the upper channel, gp from the right end nearest C_p and R_B
    foreach g [dict get $diode gates] {
        lassign $g gx1 gy1 gx2 gy2 side
        if {$side eq "top"} {
            dict set band ibias_exit [list [expr {($gx1 + $gx2) / 2.0}] $gy2]
            break
        }
    }
    dict set band m2_parts [list $left $diode $right]
    dict set band m2_nets [list $left_nets $diode_nets $right_nets]
    dict set band m2_source $upper
    dict set band m2_links $links
    dict set band m2_stacks $stacks
    dict set band m2_jumper [list [expr {[lindex $jumper 0] + 0.5}] [expr {[lindex $jumper 1] - 0.5}]]
    dict set band m2_strips [list [lindex [dict get $left strips] 0 0] [lindex [dict get $right strips] end 0]]
    return $diode
}

# One n-tap ring on vddv round the cascode and M2 rows, open on metal1 where
# MBp's gate leaves for the upper channel. Both long sides take their
# contacts in pieces, for the bodies of both rows.
proc lna::draw_well {} {
    variable band
    variable m2_inset
    lassign [dict get $band mc_strips] a1 a2
    lassign [dict get $band m2_strips] b1 b2
    set x1 [expr {min($a1, $b1) - $m2_inset}]
    set x2 [expr {max($a2, $b2) + $m2_inset}]
    variable well_margin
    set y1 [expr {[dict get $band mc_y] + [lindex [gate_span {lna_mc2s lna_mcb}] 0] - $well_margin}]
    set y2 [expr {[dict get $band m2_y] + [lindex [gate_span {lna_m2s lna_mbp}] 1] + $well_margin}]
    lassign [dict get $band ibias_exit] xi yi
    tap_ring $x1 $y1 $x2 $y2 ntap [list [list top [expr {$xi - 0.54}] [expr {$xi + 0.54}]]] \
        [list top $lna::body_piece bottom $lna::body_piece]
    set ring [list $x1 $y1 $x2 $y2]
    set parts {}
    foreach part [dict get $band m2_parts] {
        dict set part ring $ring
        dict set part ring_width $lna::ring_width
        lappend parts $part
    }
    dict set band m2_parts $parts
    lassign [dict get $band m2_parts] left diode right
    ring_tie $left 0 left
    ring_tie $right [expr {[size m2_nf] / 2 + 1}] right
    rect m3 [expr {[lindex [dict get $band m2_links] 0] - 0.5}] [expr {[dict get $band m2_top_bar] - 0.42}] \
        [expr {[lindex [dict get $band m2_links] 1] + 0.5}] [expr {$y2 - 0.1}]
    drop upper gp [lindex [dict get $band m2_links] end] [dict get $band m2_top_bar] m3 0.5
    drop upper ibias $xi $yi m1 0.26
    return [dict create ring $ring ring_width $lna::ring_width]
}

# Join M2's drains to MC2's sources on a metal2 plate under each half, MBp's
# drain to MCb's source on a strap at the centre, and MCb's drain to MBp's
# bottom gate bar on metal3. A metal3 bridge over MBp joins the two halves of dp.
proc lna::join_cascodes {} {
    variable band
    lassign [dict get $band mc_upper] cy1 cy2
    lassign [dict get $band m2_lower] my1 my2
    set keep {}
    foreach x [dict get $band m2_links] {
        lappend keep [list [expr {$x - 1.1}] [expr {$x + 1.1}]]
    }
    foreach a [dict get $band mc_source] b [dict get $band m2_drain] {
        set x1 [expr {max([lindex $a 0], [lindex $b 0])}]
        set x2 [expr {min([lindex $a 1], [lindex $b 1])}]
        foreach span [cut_span [cut_span [list [list $x1 $x2]] {*}[lindex $keep 0]] {*}[lindex $keep 1]] {
            rect m2 [lindex $span 0] $cy1 [lindex $span 1] $my2
        }
    }
    set yb [expr {($my1 + $my2) / 2.0}]
    set xa [expr {[lindex [dict get $band m2_drain] 0 1] - 0.3}]
    set xb [expr {[lindex [dict get $band m2_drain] 1 0] + 0.3}]
    via 2 $xa $yb
    via 2 $xb $yb
    hwire m3 $xa $xb $yb 0.3

    # Centre straps on the strips nearest the centre
    lassign [dict get $band mbp_drain] dx1 dx2
    vwire m2 [expr {$dx1 + 0.13}] $cy1 $my2 0.3
    lassign [dict get $band mcb_drain] dx1 dx2
    set xi [expr {$dx2 - 0.13}]
    lassign [dict get $band mc_lower] ly1 ly2
    lassign [bar_centre [dict get $band mbp_bottom]] bx by
    via 2 $xi [expr {($ly1 + $ly2) / 2.0}]
    via 1 $xi $by
    via 2 $xi $by
    vwire m3 $xi [expr {($ly1 + $ly2) / 2.0}] $by 0.4

    # Take the pin current from MCb's drain straight down to the lower
    # ibias track on metal4, so that none of it flows where MBp's gate and
    # R_B tap the node
    via 3 $xi [expr {($ly1 + $ly2) / 2.0}]
    drop lower ibias $xi [expr {($ly1 + $ly2) / 2.0}] m4 1.0
    puts "lna: joined the cascodes to M2 and MBp"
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

# Strap the M1 drains up to the MC2 drains across the gap between the rows,
# clear of the cascode links, MCb and M1's gate stacks
proc lna::join_rows {pitch} {
    variable band
    lassign [dict get $band m1_drain] ax1 ax2 ay1 ay2
    lassign [dict get $band mc_lower] by1 by2
    set keep [dict get $band m1_stacks]
    foreach x [dict get $band mc_links] {
        lappend keep [list [expr {$x - 0.9}] [expr {$x + 0.9}]]
    }
    set count 0
    foreach drain [dict get $band mc_drain] {
        lassign $drain bx1 bx2
        set x1 [expr {max($ax1, $bx1) + 0.3}]
        set x2 [expr {min($ax2, $bx2) - 0.3}]
        for {set x $x1} {$x <= $x2} {set x [expr {$x + $pitch}]} {
            if {![inside $x $keep]} {
                vwire m2 $x [expr {($ay1 + $ay2) / 2.0}] [expr {($by1 + $by2) / 2.0}] 0.5
                incr count
            }
        }
    }
    puts "lna: joined the M1 and MC2 drains with $count straps"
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

# Cascode bias resistor R_c, upright, vss at the bottom tied to its ring
# and vcas on top
proc lna::draw_rc {xleft yc} {
    variable band
    set info [put_from lna_rc $xleft $yc]
    lassign [dict get $info head_list] low high
    lassign [bar_centre $low] x ylow
    lassign [bar_centre $high] x yhigh
    rect m1 [expr {$x - 0.2}] [expr {$ylow - 0.15}] [expr {[ring_side $info right] + 0.1}] [expr {$ylow + 0.15}]
    dict lappend band vcas_taps [list $x $yhigh]
    return $info
}

# Follower MF, drain to the upper vddv track, gate to the lower ibias track
# and source on the vcas line
proc lna::draw_mf {xleft yc} {
    variable band
    set info [put_from lna_mf $xleft $yc]
    lassign [dict get $info strips] left right
    lassign $left lx ly1 ly2
    lassign $right rx ry1 ry2
    lassign [lindex [dict get $info gates] 0] gx1 gy1 gx2 gy2
    drop lower ibias [expr {($gx1 + $gx2) / 2.0}] $gy2 m1 0.26
    drop upper vddv $lx [expr {($ly1 + $ly2) / 2.0}] m1 0.26
    dict lappend band vcas_taps [list $rx [expr {($ry1 + $ry2) / 2.0}]]
    return $info
}

# Join the cascode gates, R_c and MF on a metal3 line at height y, out from
# the cascode row's right end link
proc lna::draw_vcas {y} {
    variable band
    set x1 [lindex [dict get $band mc_links] end]
    set xs [list $x1]
    foreach tap [dict get $band vcas_taps] {
        lassign $tap x yt
        via 1 $x $yt
        via 2 $x $yt
        vwire m3 $x $yt $y 0.4
        lappend xs $x
    }
    hwire m3 [expr {$x1 - 0.5}] [expr {[tcl::mathfunc::max {*}$xs] + 0.3}] $y 0.5
    dict set band vcas_y $y
}

# Cascode gate capacitor C_c, a MIM unit between metal4 and metal5 over the
# bias devices, centred at x, y. Its top plate reaches the vcas line through
# a via stack left of the unit, and its bottom plate the ground bus under M1
# through a metal4 arm over a metal3 spur of the bus.
proc lna::draw_cc {x y} {
    variable band
    set info [put lna_cc $x $y]
    lassign [dict get $info bottom2] bx1 by1 bx2 by2
    lassign [dict get $info plate2] cx1 cy1 cx2 cy2

    # Top plate out on metal5 to a via stack onto the vcas line
    set line [dict get $band vcas_y]
    set xv [expr {$cx1 - 3.0}]
    rect m5 [expr {$xv - 0.8}] [expr {$line - 0.8}] [expr {$cx1 + 2.0}] [expr {$line + 0.8}]
    rect m4 [expr {$xv - 0.7}] [expr {$line - 0.7}] [expr {$xv + 0.7}] [expr {$line + 0.7}]
    rect via4 [expr {$xv - 0.59}] [expr {$line - 0.59}] [expr {$xv + 0.59}] [expr {$line + 0.59}]
    via 3 $xv $line

    # Bottom plate to the ground bus, the cuts clear of the capacitor
    lassign [dict get $band vss_bus] gx1 gy1 gx2 gy2
    rect m3 [expr {$gx2 - 0.5}] $gy1 [expr {$cx1 - 0.3}] $gy2
    rect m4 [expr {$gx2 - 0.5}] [expr {$gy1 + 0.1}] [expr {$bx1 + 0.5}] [expr {$gy2 - 0.1}]
    via_islands via3 [expr {$gx2 - 0.3}] [expr {$gy1 + 0.1}] [expr {$cx1 - 0.5}] [expr {$gy2 - 0.1}]
    puts "lna: drew C_c over the bias devices"
    return $info
}

# Place the cascode row over the M1 row, with 0.4 um from the M1 p-tap to
# the well, and the M2 row 0.6 um of metal1 clear over the cascodes' gate
# bars. Both offsets are from the M1 centre line.
proc lna::row_offsets {} {
    variable well_margin
    lassign [gate_span {lna_mc2s lna_mcb}] cmin cmax
    lassign [gate_span {lna_m2s lna_mbp}] pmin pmax
    set mc [expr {[lindex [shape lna_m1 ring] 3] + 0.4 + 0.18 - $cmin + $well_margin}]
    return [list $mc [expr {$mc + $cmax - $pmin + 1.4}]]
}

# Find how far the band reaches below and above the M1 centre line
proc lna::band_reach {} {
    variable bus_gap
    variable bus_height
    lassign [row_offsets] mc m2
    variable well_margin
    set well [expr {$m2 + [lindex [gate_span {lna_m2s lna_mbp}] 1] + $well_margin}]
    set mid [expr {$m2 / 2.0}]
    set ys [list [expr {[lindex [shape lna_m1 ring] 1] - $bus_gap - $bus_height}] \
                [expr {$well + $bus_gap + $bus_height}]]
    foreach cell {lna_rf lna_pd} {
        lassign [shape $cell ring] x1 y1 x2 y2
        lappend ys $y1 $y2
    }
    foreach cell {lna_sfcp lna_sfcn lna_pd lna_invn lna_invp lna_mf lna_rc} {
        lassign [shape $cell ring] x1 y1 x2 y2
        lappend ys [expr {$y1 + $mid}] [expr {$y2 + $mid}]
    }
    return [list [expr {-[tcl::mathfunc::min {*}$ys]}] [tcl::mathfunc::max {*}$ys]]
}

# Whole signal band, the M1 row with R_f and the RF pull-downs at the
# bottom, the M2 row above it and the bias devices to the right
proc lna::draw_band {xleft yc} {
    variable band
    set band [dict create yc $yc]
    lassign [row_offsets] mc_offset m2_offset
    set ymc [expr {$yc + $mc_offset}]
    set yp [expr {$yc + $m2_offset}]
    set ymid [expr {$yc + $m2_offset / 2.0}]

    # Input pair and cascodes, centred on the widest row, the cascodes and
    # M2 in one well
    variable m2_inset
    set span [expr {[lindex [shape lna_mc2s strips] end 0] - [lindex [shape lna_mc2s strips] 0 0]}]
    set span [expr {2 * $span + [lindex [shape lna_mcb strips] end 0] - [lindex [shape lna_mcb strips] 0 0]}]
    set half [expr {$span / 2.0 + $lna::m2_gap + $m2_inset}]
    lassign [shape lna_m1 ring] rx1 ry1 rx2 ry2
    set half [expr {max($half, ($rx2 - $rx1) / 2.0)}]
    set m1 [draw_m1 [expr {$xleft + $half - ($rx2 - $rx1) / 2.0}] $yc]
    set xc [dict get $m1 x]
    dict set band mc_y $ymc
    dict set band m2_y $yp
    draw_mc $xc $ymc
    draw_m2 $xc $yp
    set m2 [draw_well]
    join_cascodes

    # Space the drain straps 2.4 um apart, because each one crosses both
    # gate bars and adds Miller capacitance on gn and vcas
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

    # Cascode bias, R_c and the follower MF, on the vcas line
    set rc [draw_rc [expr {[ring_edge $previous right] + 0.3}] $ymid]
    bridge $previous $rc $ymid
    set mf [draw_mf [expr {[ring_edge $rc right] + 0.3}] $ymid]
    bridge $rc $mf $ymid
    set previous $mf
    draw_vcas [dict get $mf y]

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

    # C_c over the bias devices, its bottom plate 4 um right of R_f's ring
    set x [expr {[ring_edge $rf left] + 4.0 - [lindex [shape lna_cc bottom2] 0]}]
    draw_cc $x $ymid
}
