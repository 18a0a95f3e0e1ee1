# LNA MIM array over the supply rows

# Three rows of three units, C_in in the lower two rows and the left unit
# of the top row, C_p in the other two
proc lna::draw_mims {xleft ybottom} {
    variable band
    variable mims
    set mims [dict create]
    lassign [shape lna_mim bottom] bx1 by1 bx2 by2
    lassign [shape lna_mim plate] px1 py1 px2 py2
    set pitch_x [expr {$bx2 - $bx1 + 1.2}]
    set pitch_y [expr {$by2 - $by1 + 1.2}]
    set x0 [expr {$xleft - $bx1}]
    set y0 [expr {$ybottom - $by1}]
    set strap_x [expr {($px1 + $px2) / 2.0}]

    for {set r 0} {$r < 3} {incr r} {
        for {set c 0} {$c < 3} {incr c} {
            put lna_mim [expr {$x0 + $c * $pitch_x}] [expr {$y0 + $r * $pitch_y}]
        }
    }
    set right [expr {$x0 + 2 * $pitch_x + $bx2}]
    set row_bottom [list [expr {$y0 + $by1}] [expr {$y0 + $pitch_y + $by1}] [expr {$y0 + 2 * $pitch_y + $by1}]]
    set row_top [list [expr {$y0 + $by2}] [expr {$y0 + $pitch_y + $by2}] [expr {$y0 + 2 * $pitch_y + $by2}]]
    puts "lna: placed MIM array"

    # Bottom plates, rfin in rows 0 and 1 and up into the left unit of row 2,
    # gp in the rest of row 2
    set split [expr {$x0 + $bx2}]
    rect m3 $xleft [lindex $row_bottom 0] $right [lindex $row_top 1]
    rect m3 $xleft [lindex $row_bottom 2] $split [lindex $row_top 2]
    rect m3 $xleft [lindex $row_top 1] $split [lindex $row_bottom 2]
    rect m3 [expr {$split + 1.2}] [lindex $row_bottom 2] $right [lindex $row_top 2]
    dict set mims rfin [list [expr {$xleft + 0.5}] [lindex $row_top 0]]

    # C_p's plates down the right side and across to the M2 gate links
    lassign [dict get $band vddv_bus] vx1 vy1 vx2 vy2
    set link [lindex [dict get $band m2_links] end]
    set gp_x [expr {$right + 2.9}]
    set gp_y [expr {($vy1 + $vy2) / 2.0}]
    rect m3 $right [lindex $row_bottom 2] [expr {$gp_x + 4.5}] [lindex $row_top 2]
    rect m3 [expr {$gp_x - 1.5}] [expr {$gp_y - 1.2}] [expr {$gp_x + 4.5}] [lindex $row_top 2]
    bus [expr {$link - 0.5}] [expr {$gp_y - 1.2}] [expr {$gp_x + 4.5}] [expr {$gp_y + 1.2}] {m2 m3}

    # Top plates joined by columns on metal4, then a bus and feeds down to M1
    set bus_y [expr {[lindex $row_bottom 0] - 2.4}]
    set feeds [dict get $band gn_feeds]
    set xs $feeds
    for {set c 0} {$c < 3} {incr c} {
        set x [expr {$x0 + $c * $pitch_x + $strap_x}]
        vwire m4 $x [expr {$bus_y - 1.5}] [expr {$y0 + 2 * $pitch_y}] 4.0
        lappend xs $x
    }
    hwire m4 [expr {[tcl::mathfunc::min {*}$xs] - 1.0}] [expr {[tcl::mathfunc::max {*}$xs] + 2.0}] $bus_y 3.0
    foreach x $feeds {
        vwire m4 $x [dict get $band gn_top] $bus_y 1.6
    }
    label_net gn m4 [dict get $band gn_x] $bus_y
    puts "lna: joined MIM plates"
}
