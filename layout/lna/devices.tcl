# LNA device cells

namespace eval lna {
    variable shapes [dict create]
    variable decap_rows 2
}

# Draw one kit generator device into its own cell
proc lna::device {cell kind settings} {
    variable magdir
    load $cell -silent
    box values 0 0 0 0
    set params [sky130::${kind}_defaults]
    foreach {key value} $settings {
        dict set params $key $value
    }
    sky130::${kind}_draw $params
    cellname filepath $cell $magdir
    save
    parse $cell
}

# Read contacts and plates back from the saved cell
proc lna::parse {cell} {
    variable magdir
    variable shapes
    set found [read_rects [file join $magdir $cell.mag]]

    # Source and drain strips, left to right
    set strips {}
    foreach layer {ndiffc pdiffc} {
        if {[dict exists $found $layer]} {
            foreach r [dict get $found $layer] {
                lassign $r x1 y1 x2 y2
                lappend strips [list [expr {($x1 + $x2) / 2.0}] $y1 $y2]
            }
        }
    }
    set strips [lsort -real -index 0 $strips]

    # Gate contacts, left to right
    set gates {}
    if {[dict exists $found polycont]} {
        set gates [lsort -real -index 0 [dict get $found polycont]]
    }

    # Bounding boxes of guard ring contacts, resistor heads and plates
    set info [dict create strips $strips gates $gates]
    foreach {key layers} {ring {psubdiffcont nsubdiffcont} heads {xpolycontact}
                          plate {mimcap} bottom {metal3} plate2 {mimcap2} bottom2 {metal4}} {
        set rects {}
        foreach layer $layers {
            if {[dict exists $found $layer]} {
                lappend rects {*}[dict get $found $layer]
            }
        }
        if {[llength $rects] == 0} {
            continue
        }
        dict set info ${key}_rects $rects
        dict set info $key [bounds $rects]
    }
    dict set shapes $cell $info
    return $info
}

proc lna::bounds {rects} {
    lassign [lindex $rects 0] bx1 by1 bx2 by2
    foreach r $rects {
        lassign $r x1 y1 x2 y2
        set bx1 [expr {min($bx1, $x1)}]; set by1 [expr {min($by1, $y1)}]
        set bx2 [expr {max($bx2, $x2)}]; set by2 [expr {max($by2, $y2)}]
    }
    return [list $bx1 $by1 $bx2 $by2]
}

proc lna::shape {cell key} {
    variable shapes
    return [dict get $shapes $cell $key]
}

# Place a device cell with its origin at x, y
proc lna::place {cell x y} {
    set x [grid $x]; set y [grid $y]
    box values 0 0 0 0
    getcell $cell child 0 0 parent ${x}um ${y}um
}

# Split a total width into fingers on the grid
proc lna::finger_width {total count} {
    set w [grid [expr {double($total) / $count}]]
    if {abs($w * $count - $total) > 0.001} {
        puts "lna: warning, $count fingers of $w um give [expr {$w * $count}] um, not $total um"
    }
    return $w
}

# Draw every device cell the layout places
proc lna::draw_devices {} {
    if {[size m1_nf] % 2 || [size m2_nf] % 2 || [size mbp_nf] % 2 || [size mc2_nf] % 2 || [size mcb_nf] % 2} {
        error "M1, M2, MBp, MC2 and MCb need even finger counts"
    }
    if {[size cdd_nf] % $lna::decap_rows} {
        error "C_dd fingers must split evenly over $lna::decap_rows rows"
    }
    set common {guard 1 viagl 100 viagr 100 topc 1 botc 1}

    # Input nfet row with a dummy finger at each end
    set w [finger_width [size m1_w] [size m1_nf]]
    device lna_m1 sky130_fd_pr__nfet_01v8 [list {*}$common guard 0 w $w l [size m1_l] \
        nf [expr {[size m1_nf] + 2}]]
    ring_about lna_m1 0.63

    # M2 about MBp and MC2 about MCb
    split_devices lna_m2s [size m2_w] [size m2_nf] [size m2_l] lna_mbp [size mbp_w] [size mbp_nf] [size mbp_l]
    split_devices lna_mc2s [size mc2_w] [size mc2_nf] [size mc_l] lna_mcb [size mcb_w] [size mcb_nf] [size mc_l]
    puts "lna: drew input pair and cascode rows"

    # Header and decoupling rows in wide fingers
    wide_device lna_mh pfet [finger_width [size mh_w] [size mh_nf]] [size mh_l] [size mh_nf] bar
    wide_device lna_cdd nfet [finger_width [size cdd_w] [size cdd_nf]] [size cdd_l] \
        [expr {[size cdd_nf] / $lna::decap_rows}] ends
    puts "lna: drew header and decoupling rows"

    # Single finger switches, gate contact on top only
    set single {guard 1 viagl 100 viagr 100 topc 1 botc 0 nf 1}
    device lna_invn sky130_fd_pr__nfet_01v8 [list {*}$single w [size invn_w] l [size inv_l]]
    device lna_invp sky130_fd_pr__pfet_01v8 [list {*}$single w [size invp_w] l [size inv_l]]
    device lna_sfcn sky130_fd_pr__nfet_01v8 [list {*}$single w [size sfcn_w] l [size sfc_l]]
    device lna_sfcp sky130_fd_pr__pfet_01v8 [list {*}$single w [size sfcp_w] l [size sfc_l]]
    device lna_pd sky130_fd_pr__nfet_01v8 [list {*}$single w [size pd_w] l [size pd_l]]

    # Follower with its gate contact below, so that its drain can leave upwards
    device lna_mf sky130_fd_pr__nfet_01v8 [list {*}$single topc 0 botc 1 w [size mf_w] l [size mf_l]]
    puts "lna: drew switches and pull-downs"

    # Resistors and the MIM unit
    device lna_rf sky130_fd_pr__res_xhigh_po_[width_code [size rf_w]] \
        [list w [size rf_w] l [size rf_l] viagl 100 viagr 100]
    device lna_rb sky130_fd_pr__res_xhigh_po_[width_code [size rb_w]] \
        [list w [size rb_w] l [size rb_l] viagl 100 viagr 100]
    device lna_rc sky130_fd_pr__res_xhigh_po_[width_code [size rc_w]] \
        [list w [size rc_w] l [size rc_l] viagl 100 viagr 100]
    device lna_mim sky130_fd_pr__cap_mim_m3_1 [list w [size cmim_w] l [size cmim_l]]
    device lna_cc sky130_fd_pr__cap_mim_m3_2 [list w [size cmim_w] l [size cmim_l]]
    puts "lna: drew resistors and MIM units"
}

# Draw a split pfet row's half, with one outer dummy, and its centre part
proc lna::split_devices {half total count length centre centre_total centre_count centre_length} {
    set bare {guard 0 topc 1 botc 1}
    set w [finger_width $total $count]
    device $half sky130_fd_pr__pfet_01v8 [list {*}$bare w $w l $length nf [expr {$count / 2 + 1}]]
    set w [finger_width $centre_total $centre_count]
    device $centre sky130_fd_pr__pfet_01v8 [list {*}$bare w $w l $centre_length nf $centre_count]
}

# Record the ring that the layout draws round a row with no guard ring of
# its own, 0.35 um from the diffusion and a margin past the gate contacts
# to its inner edge
proc lna::ring_about {cell margin} {
    variable shapes
    set strips [shape $cell strips]
    set ys {}
    foreach g [shape $cell gates] {
        lappend ys [lindex $g 1] [lindex $g 3]
    }
    set width $lna::ring_width
    set inset [expr {$width + 0.35 + 0.145}]
    set margin [expr {$margin + $width}]
    dict set shapes $cell ring_width $width
    dict set shapes $cell ring [list [expr {[lindex $strips 0 0] - $inset}] \
        [expr {[tcl::mathfunc::min {*}$ys] - $margin}] \
        [expr {[lindex $strips end 0] + $inset}] [expr {[tcl::mathfunc::max {*}$ys] + $margin}]]
}

# The xhigh_po generators come in fixed widths named like 2p85
proc lna::width_code {w} {
    return [string map {. p} [format %.2f $w]]
}
