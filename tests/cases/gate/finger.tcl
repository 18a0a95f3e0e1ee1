# Gate finger cases

set gate_here [file dirname [file normalize [info script]]]
set gate_root [file dirname [file dirname [file dirname $gate_here]]]
foreach part {base devices} {
    source [file join $gate_root layout lna $part.tcl]
}

set gate_out [file join $gate_root build tests gate]
file mkdir $gate_out

# Save from the output folder, because a cell saved by a path takes the path as its name
cd $gate_out

# Cell name, finger width, contact at the top, contact at the bottom
set gate_cases {
    finger_one    2.5 1 0
    finger_both   2.5 1 1
    finger_bottom 2.5 0 1
    finger_wide   5.0 1 0
}

# Join the two gate contacts by a metal1 loop on the drain side
proc gate_strap {top bottom} {
    set x 0.55
    set y1 [expr {([lindex $top 1] + [lindex $top 3]) / 2.0}]
    set y2 [expr {([lindex $bottom 1] + [lindex $bottom 3]) / 2.0}]
    lna::hwire m1 0 [expr {$x + 0.07}] $y1 0.23
    lna::hwire m1 0 [expr {$x + 0.07}] $y2 0.23
    lna::vwire m1 $x $y2 $y1 0.14
}

foreach {cell width top bottom} $gate_cases {
    # Draw the finger with the kit's generator
    load $cell -silent
    box values 0 0 0 0
    set params [sky130::sky130_fd_pr__nfet_01v8_defaults]
    foreach {key value} [list w $width l 0.15 nf 1 topc $top botc $bottom \
            guard 1 viagl 100 viagr 0] {
        dict set params $key $value
    }
    sky130::sky130_fd_pr__nfet_01v8_draw $params

    # Save the bare device and read its shapes back. The cell is saved only
    # this once, because Magic reports a second save as an out-of-date timestamp.
    save $cell

    # Find the gate contacts and the source and drain strips
    set found [lna::read_rects $cell.mag]
    set contacts [lsort -real -index 1 -decreasing [dict get $found polycont]]
    set strips [lsort -real -index 0 [dict get $found ndiffc]]
    set ring [lna::bounds [dict get $found psubdiffcont]]

    # Lengthen each gate pad away from the channel to the metal1 minimum area
    foreach contact $contacts {
        lassign $contact x1 y1 x2 y2
        if {$y1 > 0} {
            lna::rect m1 [expr {$x1 - 0.06}] [expr {$y1 - 0.03}] [expr {$x2 + 0.06}] [expr {$y2 + 0.15}]
        } else {
            lna::rect m1 [expr {$x1 - 0.06}] [expr {$y1 - 0.15}] [expr {$x2 + 0.06}] [expr {$y2 + 0.03}]
        }
    }

    if {$top && $bottom} {
        gate_strap [lindex $contacts 0] [lindex $contacts 1]
    }

    # Label the gate over its first contact, then the other ports
    lassign [lindex $contacts 0] x1 y1 x2 y2
    lna::label_net g m1 [expr {($x1 + $x2) / 2.0}] [expr {($y1 + $y2) / 2.0}] 1
    foreach net {s d} strip $strips {
        lassign $strip x1 y1 x2 y2
        lna::label_net $net m1 [expr {($x1 + $x2) / 2.0}] [expr {($y1 + $y2) / 2.0}] 1
    }
    lna::label_net b m1 [expr {[lindex $ring 0] + 0.085}] 0 1

    gds write $cell.gds
    puts "finger.tcl: wrote $cell, w $width um, contacts top $top bottom $bottom"
}

quit -noprompt
