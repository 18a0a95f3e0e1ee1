# LNA switched supply under the MIM array

namespace eval lna {
    variable decap_bar 2.6
}

# Outline a ring round a wide-finger cell placed at x, y, with the given
# clearance above and below the strips
proc lna::wide_ring {cell x y below above} {
    variable ring_width
    variable strip
    set strips [shape $cell strips]
    set h [expr {[lindex $strips 0 2] + 0.06}]
    set inset [expr {$ring_width + 0.35 + $strip / 2.0}]
    return [list [expr {$x + [lindex $strips 0 0] - $inset}] [expr {$y - $h - $below - $ring_width}] \
                [expr {$x + [lindex $strips end 0] + $inset}] [expr {$y + $h + $above + $ring_width}]]
}

# Header MH at the bottom of the stack in an n-tap ring on vdd. Metal2 bars
# across the fingers join the drains over the lower half and the sources
# over the upper half. Metal3 risers take the drains down into the switched
# supply bus.
proc lna::draw_header {xleft ybottom} {
    variable rails
    variable band
    variable ring_width
    set strips [shape lna_mh strips]
    set h [expr {[lindex $strips 0 2] + 0.06}]
    set x [expr {$xleft - [lindex [wide_ring lna_mh 0 0 0.35 1.13] 0]}]
    set yc [expr {$ybottom + $ring_width + 0.35 + $h}]
    set info [put lna_mh $x $yc]
    set ring [wide_ring lna_mh $x $yc 0.35 1.13]
    dict set info ring $ring
    dict set info ring_width $ring_width
    lassign $ring rx1 ry1 rx2 ry2
    set nets {}
    for {set s 0} {$s < [llength $strips]} {incr s} {
        lappend nets [expr {$s % 2 ? "vddv" : "vdd"}]
    }

    # Gate bar out through the ring to the enb rail
    set enb_x [dict get $rails enb]
    set gy1 [expr {$yc + $h + 0.29}]
    set gy2 [expr {$yc + $h + 0.88}]
    rect m1 [expr {$enb_x - 0.4}] $gy1 [expr {$rx1 + 2.0}] $gy2
    tap_ring {*}$ring ntap [list [list left [expr {$gy1 - 0.2}] [expr {$gy2 + 0.2}]]]
    drop upper enb $enb_x $gy2 m1 0.8

    # Sources on the upper bar, out to the vdd pin, the last one tied to the ring
    set vdd_x [expr {$rx2 + 1.5}]
    set source [list [expr {$yc + 0.3}] [expr {$yc + $h - 0.2}]]
    set drain [list [expr {$yc - $h + 0.2}] [expr {$yc - 0.3}]]
    wide_strap $info $nets vdd {*}$source
    rect m2 $rx1 [lindex $source 0] [expr {$vdd_x + 0.6}] [lindex $source 1]
    ring_tie $info [expr {[llength $strips] - 1}] right
    set ym [expr {([lindex $source 0] + [lindex $source 1]) / 2.0}]
    rect via1 [expr {$vdd_x - 0.4}] [expr {$ym - 0.4}] [expr {$vdd_x + 0.4}] [expr {$ym + 0.4}]
    rect m1 [expr {$vdd_x - 0.43}] [expr {$ym - 0.46}] [expr {$vdd_x + 0.43}] [expr {$ym + 0.46}]
    drop upper vdd $vdd_x $ym m1 0.8
    dict set band vdd_pin [list [expr {$vdd_x + 0.3}] $ym]

    # Drains on the lower bar, then metal2 risers past the ring and metal3
    # across the channel. The metal3 keeps 1.2 um under the MIM array.
    wide_strap $info $nets vddv {*}$drain
    rect m2 $rx1 [lindex $drain 0] $rx2 [lindex $drain 1]
    lassign [dict get $band vddv_bus] bx1 by1 bx2 by2
    set keep [dict get $band feeds]
    set ylow [expr {$ybottom - 0.6}]
    set count 0
    for {set x [expr {$rx1 + 1.5}]} {$x < min($rx2, $bx2) - 1.0} {set x [expr {$x + 3.0}]} {
        if {[inside $x $keep]} {continue}
        vwire m2 $x [expr {$ylow - 0.2}] [lindex $drain 1] 1.2
        rect via2 [expr {$x - 0.5}] [expr {$ylow - 0.15}] [expr {$x + 0.5}] [expr {$ylow + 0.55}]
        vwire m3 $x [expr {$by1 + 0.3}] [expr {$ylow + 0.6}] 1.2
        incr count
    }
    puts "lna: drew header with $count drain risers"
    return $ry2
}

# Decoupling C_dd over the header, its rows in one p-tap ring on vss. The
# gate heads meet on metal1 bars out to the vddv rail, and two metal1 bars
# across each row join the strips to the vss rail.
proc lna::draw_decap {xleft ybottom} {
    variable rails
    variable ring_width
    variable decap_bar
    set rows $lna::decap_rows
    set strips [shape lna_cdd strips]
    set h [expr {[lindex $strips 0 2] + 0.06}]
    set b $decap_bar
    set pitch [expr {2 * $h + 0.32 + $b}]
    set span [expr {0.16 + $b + 0.25}]
    set x [expr {$xleft - [lindex [wide_ring lna_cdd 0 0 $span $span] 0]}]
    set y0 [expr {$ybottom + $ring_width + $span + $h}]
    lassign [dict get $rails vddv] vx1 vx2
    lassign [dict get $rails vss] sx1 sx2

    # Rows and their vss bars
    set bars {}
    for {set k 0} {$k < $rows} {incr k} {
        set yc [expr {$y0 + $k * $pitch}]
        set info [put lna_cdd $x $yc]
        lappend bars [expr {$yc - $h - 0.16 - $b}]
        foreach ym [list [expr {$yc - $h / 2.0}] [expr {$yc + $h / 2.0}]] {
            rect m1 $sx1 [expr {$ym - 1.5}] [expr {[lindex $strips end 0] + $x + 0.32}] [expr {$ym + 1.5}]
            rect via1 [expr {$sx1 + 0.2}] [expr {$ym - 1.3}] [expr {$sx2 - 0.2}] [expr {$ym + 1.3}]
        }
    }
    lappend bars [expr {$yc + $h + 0.16}]
    set ring [list [expr {$x + [lindex [wide_ring lna_cdd 0 0 0 0] 0]}] $ybottom \
                  [expr {$x + [lindex [wide_ring lna_cdd 0 0 0 0] 2]}] [expr {$yc + $h + $span + $ring_width}]]

    # Gate bars out through the ring to the vddv rail
    set gaps {}
    set x2 [expr {[lindex $strips end 0] + $x}]
    foreach y $bars {
        rect m1 $vx1 $y $x2 [expr {$y + $b}]
        rect via1 [expr {$vx1 + 0.2}] [expr {$y + 0.2}] [expr {$vx2 - 0.2}] [expr {$y + $b - 0.2}]
        lappend gaps [list left [expr {$y - 0.2}] [expr {$y + $b + 0.2}]]
    }
    tap_ring {*}$ring ptap $gaps

    # Tap the substrate between rows too, on li out to the ring sides, so
    # that no diffusion lies 15 um from a tap
    set w $ring_width
    lassign $ring rx1 ry1 rx2 ry2
    foreach y [lrange $bars 1 end-1] {
        set ym [expr {$y + $b / 2.0}]
        set y1 [expr {$ym - $w / 2.0}]
        set y2 [expr {$ym + $w / 2.0}]
        rect psubdiff $rx1 $y1 $rx2 $y2
        rect li $rx1 $y1 $rx2 $y2
        rect psc [expr {$rx1 + $w + 0.2}] $y1 [expr {$rx2 - $w - 0.2}] $y2
    }
    puts "lna: drew decoupling rows"
    return [lindex $ring 3]
}

# Both supply rails down the left edge, on metal3 only across the channel
proc lna::draw_rails {ytop channel} {
    variable rails
    variable band
    lassign $channel cy1 cy2
    foreach {net bus} {vss vss_bus vddv vddv_bus} {
        lassign [dict get $rails $net] x1 x2
        lassign [dict get $band $bus] bx1 by1 bx2 by2
        rect m2 $x1 $cy2 $x2 $ytop
        rect m3 $x1 $by1 $x2 [expr {$cy2 + 0.8}]
        bus $x1 $cy2 $x2 [expr {$cy2 + 0.8}] {m2 m3}
        bus $x1 $by1 $x2 [expr {min($cy1, $by2)}] {m2 m3}
    }
    puts "lna: drew supply rails"
}
