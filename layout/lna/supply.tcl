# LNA switched supply under the MIM array

# Header row at the bottom of the stack, drains down to the switched supply bus
proc lna::draw_header {xleft ybottom} {
    variable rails
    variable band
    lassign [shape lna_mh ring] hx1 hy1 hx2 hy2
    set yc [expr {$ybottom - $hy1}]
    set info [put_from lna_mh $xleft $yc]
    set count [llength [dict get $info strips]]
    set fingers [lrepeat [expr {$count - 1}] enb]
    set nets {}
    for {set s 0} {$s < $count} {incr s} {
        lappend nets [expr {$s % 2 ? "vddv" : "vdd"}]
    }
    set enb_x [dict get $rails enb]
    set vdd_x [expr {[ring_edge $info right] + 1.5}]

    # Gate bars out to the enb rail
    foreach side {top bottom} {
        foreach bar [gate_bars $info $fingers $side enb 0.3] {
            lassign $bar x1 y1 x2 y2
            rect m1 $enb_x $y1 $x2 $y2
            if {$side eq "top"} {set enb_top $y2}
        }
    }
    drop upper enb $enb_x $enb_top m1 0.8

    # Sources to the ring and out to the vdd pin, drains on their own bar
    lassign [lindex [dict get $info strips] 0] sx sy1 sy2
    set side [ring_side $info right]
    set source [list [expr {$yc + 0.2}] [expr {$sy2 - 0.15}]]
    set drain [list [expr {$sy1 + 0.15}] [expr {$yc - 0.2}]]
    strap $info $nets vdd {*}$source {} [expr {$vdd_x + 0.6}]
    rect m1 [expr {$side - 0.2}] [expr {$yc - $hy2 + 0.4}] [expr {$side + 0.2}] [expr {$yc + $hy2 - 0.4}]
    rect via1 [expr {$side - 0.13}] [lindex $source 0] [expr {$side + 0.13}] [lindex $source 1]
    rect via1 [expr {$vdd_x - 0.4}] [lindex $source 0] [expr {$vdd_x + 0.4}] [lindex $source 1]
    ring_tie $info [expr {$count - 1}] right
    lassign [strap $info $nets vddv {*}$drain] dx1 dx2
    drop upper vdd $vdd_x [lindex $source 1] m1 0.8
    dict set band vdd_pin [list [expr {$vdd_x + 0.5}] [expr {([lindex $source 0] + [lindex $source 1]) / 2.0}]]

    # Drain risers on metal2 past the ring, then metal3 across the channel
    lassign [dict get $band vddv_bus] bx1 by1 bx2 by2
    set keep [dict get $band feeds]
    set ylow [expr {[ring_edge $info bottom] - 0.6}]
    set count 0
    for {set x [expr {$dx1 + 1.0}]} {$x < min($dx2, $bx2) - 1.0} {set x [expr {$x + 3.0}]} {
        if {[inside $x $keep]} {continue}
        vwire m2 $x [lindex $drain 0] $ylow 1.2
        rect via2 [expr {$x - 0.45}] [expr {$ylow - 0.1}] [expr {$x + 0.45}] [expr {$ylow + 0.5}]
        vwire m3 $x [expr {$ylow + 0.6}] [expr {$by1 + 0.3}] 1.2
        incr count
    }
    puts "lna: drew header row with $count drain risers"
    return [ring_edge $info top]
}

# Decoupling rows over the header, gates to the vddv rail and the rest to the vss rail
proc lna::draw_decap {xleft ybottom} {
    variable rails
    set rows $lna::decap_rows
    lassign [shape lna_cdd ring] rx1 ry1 rx2 ry2
    set pitch [expr {$ry2 - $ry1 - 0.17}]
    set fingers [lrepeat [expr {[size cdd_nf] / $rows}] vddv]
    lassign [dict get $rails vddv] vx1 vx2
    lassign [dict get $rails vss] sx1 sx2
    set tops {}
    set bottoms {}

    for {set k 0} {$k < $rows} {incr k} {
        set yc [expr {$ybottom - $ry1 + $k * $pitch}]
        set info [put_from lna_cdd $xleft $yc]

        # Gate bars out under the vddv rail
        foreach side {top bottom} {
            foreach bar [gate_bars $info $fingers $side vddv 0.3] {
                lassign $bar x1 y1 x2 y2
                rect m1 $vx1 $y1 $x2 $y2
                rect via1 [expr {$vx1 + 0.2}] [expr {$y1 + 0.1}] [expr {$vx2 - 0.2}] [expr {$y2 - 0.1}]
                lappend ${side}s $bar
            }
        }

        # Tie the sources and drains on metal1 across the gates to both ring
        # sides and out under the vss rail. Metal2 here would lie under the
        # C_in bottom plates and add capacitance on rfin. The bar stays under
        # 3 um tall to keep the gate bars clear of the wide metal spacing rule.
        set side [ring_side $info right]
        rect m1 $sx1 [expr {$yc - 1.4}] [expr {$side + 0.2}] [expr {$yc + 1.4}]
        rect via1 [expr {$sx1 + 0.2}] [expr {$yc - 1.2}] [expr {$sx2 - 0.2}] [expr {$yc + 1.2}]
    }

    # Widen the ring side that carries the straps
    set side [ring_side $info right]
    rect m1 [expr {$side - 0.2}] [expr {$ybottom + 0.4}] [expr {$side + 0.2}] [expr {$yc + $ry2 - 0.4}]

    # Fill the gaps between gate bars of neighbouring rows
    for {set k 0} {$k < $rows - 1} {incr k} {
        lassign [lindex $tops $k] x1 y1 x2 y2
        lassign [lindex $bottoms [expr {$k + 1}]] bx1 by1 bx2 by2
        rect m1 $vx1 $y1 [expr {min($x2, $bx2)}] $by2
    }
    puts "lna: drew decoupling rows"
    return [expr {$yc + $ry2}]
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
