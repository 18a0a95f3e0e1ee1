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
    set nets {}
    for {set s 0} {$s <= $active + 2} {incr s} {
        lappend nets [expr {$s % 2 || $s == 0 || $s == $active + 2 ? "vss" : "rfout"}]
    }

    # Join the gate contacts
    set top [gate_bars $info $fingers top gn 0.3]
    set bottom [gate_bars $info $fingers bottom gn 0.3]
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

    # Gate strap on metal3 across the row centre
    set xc [dict get $info x]
    lassign [bar_centre [lindex $top 0]] bx ytop
    lassign [bar_centre [lindex $bottom 0]] bx ybottom
    stack $xc $ytop 3
    stack $xc $ybottom 3
    drop lower gn $xc $ytop m3 1.0
    dict set band gn_x $xc
    dict set band gn_top $ytop

    # Ring to ground
    drop lower vss [ring_side $info left] [expr {$yc - 0.5}] m1 0.26
    dict set band m1_rfout_x [lindex $rfout 1]
    return $info
}

# Feedback resistor R_f, rfout end under the output bar
proc lna::draw_rf {xleft yc} {
    set info [put_from lna_rf $xleft $yc]
    lassign [dict get $info head_list] low high
    lassign [bar_centre $low] x ylow
    lassign [bar_centre $high] x yhigh
    via 1 $x $yhigh
    drop lower gn $x $ylow m1 0.4
    return $info
}

# Input pfet M2 in two halves about the mirror diode MBp
proc lna::draw_m2 {xleft yc} {
    variable band
    set half [expr {[size m2_nf] / 2}]

    # Keep 0.4 um between the separate diffusions, so that no device forms
    # between an M2 drain and a diode source, and 0.35 um from diffusion to ring.
    set gap 0.69
    set inset [expr {0.17 + 0.35 + 0.145}]

    # Place the halves and the diode on one centre line
    set first [lindex [shape lna_m2s strips] 0 0]
    set left [put lna_m2s [expr {$xleft + $inset - $first}] $yc]
    set x [expr {[lindex [dict get $left strips] end 0] + $gap}]
    set diode [put lna_mbp [expr {$x - [lindex [shape lna_mbp strips] 0 0]}] $yc]
    set x [expr {[lindex [dict get $diode strips] end 0] + $gap}]
    set right [put lna_m2s [expr {$x - $first}] $yc]
    set xright [expr {[lindex [dict get $right strips] end 0] + $inset}]

    # Ring of n-tap on vddv around all three
    set ys {}
    foreach info [list $left $diode $right] {
        lappend ys {*}[gate_span $info]
    }
    set ybottom [expr {[tcl::mathfunc::min {*}$ys] - 0.47}]
    set ytop [expr {[tcl::mathfunc::max {*}$ys] + 0.47}]
    tap_ring $xleft $ybottom $xright $ytop ntap {left right}
    foreach name {left diode right} {
        dict set $name ring [list $xleft $ybottom $xright $ytop]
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
        set bars [concat [gate_bars $left $left_fingers $side gp 0.3] \
                      [gate_bars $right $right_fingers $side gp 0.3]]
        jumpers $bars
        set $side [lindex $bars 0]
    }
    gate_tie $left 0 0
    gate_tie $right $half [expr {$half + 1}]
    for {set f 0} {$f < [size mbp_nf]} {incr f} {
        gate_tie $diode $f [expr {$f % 2 ? $f : $f + 1}]
    }

    # Strap drains and sources
    lassign [lindex [dict get $left strips] 0] sx sy1 sy2
    set upper [list [expr {$yc + 0.2}] [expr {$sy2 - 0.15}]]
    set lower [list [expr {$sy1 + 0.15}] [expr {$yc - 0.2}]]
    set drain_left [strap $left $left_nets rfout {*}$upper]
    set drain_right [strap $right $right_nets rfout {*}$upper]
    rect m2 [lindex $drain_left 0] [lindex $upper 0] [lindex $drain_right 1] [lindex $upper 1]
    set source_left [strap $left $left_nets vddv {*}$lower]
    set source_right [strap $right $right_nets vddv {*}$lower]
    strap $diode $diode_nets vddv {*}$lower
    rect m2 [lindex $source_left 0] [lindex $lower 0] [lindex $source_right 1] [lindex $lower 1]
    ring_tie $left 0 left
    ring_tie $right [expr {$half + 1}] right

    # Output node joins the M1 drains directly
    rect m2 [dict get $band m1_rfout_x] [lindex $upper 0] [expr {[lindex $drain_left 0] + 0.2}] [lindex $upper 1]

    # Exits to the channels
    lassign [bar_centre $top] x y
    drop upper gp $x $y m1 0.26
    lassign [bar_centre $bottom] x y
    drop lower gp $x $y m1 0.26
    foreach g [dict get $diode gates] {
        lassign $g x1 y1 x2 y2 side
        if {$side eq "top"} {
            drop upper ibias [expr {($x1 + $x2) / 2.0}] $y2 m1 0.26
            break
        }
    }
    drop upper vddv [ring_side $left left] [expr {$ytop - 0.5}] m1 0.26
    return $right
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

# Find the half height of the band rows about their centre line
proc lna::band_half {} {
    set tops {}
    foreach cell {lna_m1 lna_rf lna_pd lna_sfcp lna_sfcn lna_invn lna_invp} {
        lappend tops [lindex [shape $cell ring] 3]
    }
    foreach cell {lna_m2s lna_mbp} {
        foreach g [shape $cell gates] {
            lappend tops [expr {[lindex $g 3] + 0.47}]
        }
    }
    return [tcl::mathfunc::max {*}$tops]
}

# Whole signal band, left to right
proc lna::draw_band {xleft yc} {
    variable band
    set band [dict create yc $yc]

    set m1 [draw_m1 $xleft $yc]
    set rf [draw_rf [expr {[ring_edge $m1 right] + 0.3}] $yc]
    bridge $m1 $rf $yc

    # Pull-downs of the RF nodes sit under the output bar
    set previous $rf
    foreach net {gn rfout} {
        set info [draw_switch lna_pd [expr {[ring_edge $previous right] + 0.3}] $yc \
                      $net vss enb 1]
        bridge $previous $info $yc
        set previous $info
    }
    set x [ring_edge $previous right]
    drop lower rfout [expr {$x + 0.45}] [expr {$yc + 1.0}] m1 0.26
    via 1 [expr {$x + 0.45}] [expr {$yc + 1.0}]
    set m2 [draw_m2 [expr {$x + 1.4}] $yc]
    puts "lna: drew input pair, feedback resistor and RF pull-downs"

    # Switch pfet in the vddv well of M2
    set sfcp [draw_switch lna_sfcp [expr {[ring_edge $m2 right] + 0.3}] $yc gp ibias fcb 0]
    bridge $m2 $sfcp $yc

    # Bias resistor and the nfet chain, rings bridged on metal1
    set previous [draw_rb [expr {[ring_edge $sfcp right] + 0.8}] $yc]
    foreach {cell drain source gate tie} {
        lna_sfcn gp ibias fc 0
        lna_pd gp vss enb 1
        lna_invn enb vss en 1
        lna_invn fcb vss fc 1
    } {
        set info [draw_switch $cell [expr {[ring_edge $previous right] + 0.3}] $yc \
                      $drain $source $gate $tie]
        bridge $previous $info $yc
        set previous $info
    }

    # Inverter pfets in their own vdd well
    set x [expr {[ring_edge $previous right] + 1.0}]
    set previous {}
    foreach {drain gate} {enb en fcb fc} {
        set info [draw_switch lna_invp $x $yc $drain vdd $gate 1]
        if {$previous ne {}} {
            bridge $previous $info $yc
        }
        set previous $info
        set x [expr {[ring_edge $info right] + 0.3}]
    }
    dict set band right [ring_edge $previous right]
    puts "lna: drew bias resistor, switches and inverters"
}
