# LNA MIM array over the supply rows

# Three rows of three units, C_in in the lower two rows and C_p on top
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

    # Bottom plates, rfin in rows 0 and 1, gp in row 2
    rect m3 $xleft [lindex $row_bottom 0] $right [lindex $row_top 1]
    rect m3 $xleft [lindex $row_bottom 2] $right [lindex $row_top 2]
    set rfin_x [expr {$xleft - 1.6}]
    rect m3 [expr {$rfin_x - 0.5}] [lindex $row_bottom 0] $xleft [expr {[lindex $row_bottom 0] + 10.0}]
    vwire m3 $rfin_x [dict get $band yc] [expr {[lindex $row_bottom 0] + 10.0}] 1.0
    set gp_x [expr {$right + 1.6}]
    set gp_top [expr {[lindex $row_bottom 2] + 10.0}]
    rect m3 $right [lindex $row_bottom 2] [expr {$gp_x + 0.5}] $gp_top
    drop upper gp $gp_x $gp_top m3 1.0

    # Top plates joined by columns on metal4, then a bus down to M1
    set bus_y [expr {[lindex $row_bottom 0] - 2.4}]
    set gn_x [dict get $band gn_x]
    set xs [list $gn_x]
    for {set c 0} {$c < 3} {incr c} {
        set x [expr {$x0 + $c * $pitch_x + $strap_x}]
        vwire m4 $x [expr {$bus_y - 1.0}] [expr {$y0 + 2 * $pitch_y}] 4.0
        lappend xs $x
    }
    hwire m4 [expr {[tcl::mathfunc::min {*}$xs] - 1.0}] [expr {[tcl::mathfunc::max {*}$xs] + 2.0}] $bus_y 2.0
    vwire m3 $gn_x [dict get $band gn_top] [expr {$bus_y + 0.25}] 1.0
    via 3 $gn_x $bus_y
    label_net gn m4 $gn_x $bus_y
    dict set mims rfin_x $rfin_x
    puts "lna: joined MIM plates"
}
