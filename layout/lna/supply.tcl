# LNA switched supply under the MIM array

# Decoupling rows sharing ring sides, then the header row above
proc lna::draw_supply {xleft ybottom xbus} {
    set rows $lna::decap_rows
    lassign [shape lna_cdd ring] rx1 ry1 rx2 ry2
    set pitch [expr {$ry2 - $ry1 - 0.17}]
    set fingers [lrepeat [expr {[size cdd_nf] / $rows}] vddv]
    set vddv_x [expr {$xleft - 1.8}]
    set vss_x [expr {max($xleft + $rx2 - $rx1 + 1.0, $xbus)}]
    set tops {}
    set bottoms {}

    for {set k 0} {$k < $rows} {incr k} {
        set yc [expr {$ybottom - $ry1 + $k * $pitch}]
        set info [put_from lna_cdd $xleft $yc]

        # Gate bars out to the vddv bus
        foreach side {top bottom} {
            foreach bar [gate_bars $info $fingers $side vddv 0.3] {
                lassign $bar x1 y1 x2 y2
                rect m1 $vddv_x $y1 $x2 $y2
                lappend ${side}s $bar
            }
        }

        # Tie the sources and drains on metal1 across the gates to the ring
        # side and the vss bus. Metal2 here would lie under the C_in bottom
        # plates and add capacitance on rfin. The bar stays under 3 um tall
        # to keep the gate bars clear of the wide metal spacing rule.
        lassign [lindex [dict get $info strips] 0] sx sy1 sy2
        rect m1 [expr {$sx - 0.115}] [expr {$yc - 1.4}] [expr {$vss_x + 0.4}] [expr {$yc + 1.4}]
    }

    # Widen the ring side that carries the straps
    set side [ring_side $info right]
    rect m1 [expr {$side - 0.2}] [expr {$ybottom + 0.4}] [expr {$side + 0.2}] [expr {$yc + $ry2 - 0.4}]

    # Fill the gaps between gate bars of neighbouring rows
    for {set k 0} {$k < $rows - 1} {incr k} {
        lassign [lindex $tops $k] x1 y1 x2 y2
        lassign [lindex $bottoms [expr {$k + 1}]] bx1 by1 bx2 by2
        rect m1 $vddv_x $y1 [expr {min($x2, $bx2)}] $by2
    }

    # Buses down to the channel
    lassign [lindex $tops end] x1 y1 x2 y2
    set cdd_top_bar [list $y1 $y2]
    set cdd_top [expr {$ybottom - $ry1 + ($rows - 1) * $pitch + $ry2}]
    drop upper vddv $vddv_x $y2 m1 0.8
    drop upper vss $vss_x [expr {$yc + 1.0}] m1 0.8
    puts "lna: drew decoupling rows"

    # Header row in its own vdd well
    lassign [shape lna_mh ring] hx1 hy1 hx2 hy2
    set yc [expr {$cdd_top + 1.4 - $hy1}]
    set info [put_from lna_mh $xleft $yc]
    set count [llength [dict get $info strips]]
    set fingers [lrepeat [expr {$count - 1}] enb]
    set nets {}
    for {set s 0} {$s < $count} {incr s} {
        lappend nets [expr {$s % 2 ? "vddv" : "vdd"}]
    }
    set enb_x [expr {$xleft - 3.0}]
    set vdd_x [expr {$vss_x + 1.3}]

    # Gate bars out to the enb bus
    foreach side {top bottom} {
        foreach bar [gate_bars $info $fingers $side enb 0.3] {
            lassign $bar x1 y1 x2 y2
            rect m1 $enb_x $y1 $x2 $y2
            if {$side eq "top"} {set enb_top $y2}
        }
    }

    # Sources to the ring and the vdd bus, drains on their own bar
    lassign [lindex [dict get $info strips] 0] sx sy1 sy2
    set side [ring_side $info right]
    set source [list [expr {$yc + 0.2}] [expr {$sy2 - 0.15}]]
    set drain [list [expr {$sy1 + 0.15}] [expr {$yc - 0.2}]]
    strap $info $nets vdd {*}$source {} [expr {$vdd_x + 0.4}]
    rect m1 [expr {$side - 0.2}] [expr {$yc - $hy2 + 0.4}] [expr {$side + 0.2}] [expr {$yc + $hy2 - 0.4}]
    rect via1 [expr {$side - 0.13}] [lindex $source 0] [expr {$side + 0.13}] [lindex $source 1]
    rect via1 [expr {$vdd_x - 0.13}] [lindex $source 0] [expr {$vdd_x + 0.13}] [lindex $source 1]
    ring_tie $info [expr {$count - 1}] right
    lassign [strap $info $nets vddv {*}$drain] dx1 dx2

    # Drain down to the decoupling gate bar on metal2 posts
    set ypost [expr {([lindex $cdd_top_bar 0] + [lindex $cdd_top_bar 1]) / 2.0}]
    for {set x [expr {$dx1 + 1.0}]} {$x < $dx2 - 0.5} {set x [expr {$x + 4.0}]} {
        vwire m2 $x $ypost [lindex $drain 1] 0.8
        via 1 $x $ypost
    }
    drop upper enb $enb_x $enb_top m1 0.8
    drop upper vdd $vdd_x [lindex $source 1] m1 0.8
    puts "lna: drew header row"
}
