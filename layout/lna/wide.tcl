# LNA wide-finger devices

# The kit's generator contacts a source or drain strip with one column of
# cuts, which Magic reads back from GDS as one node per cut. These rows
# give each strip contact areas two cuts wide, which come back as one node.
namespace eval lna {
    variable strip 0.63
}

# Find the centres of the strips and gates of a row of nf fingers
proc lna::wide_places {l nf} {
    variable strip
    set pitch [expr {$l + $strip}]
    set x0 [expr {-($nf * $l + ($nf + 1) * $strip) / 2.0}]
    set strips {}
    set gates {}
    for {set i 0} {$i <= $nf} {incr i} {
        lappend strips [expr {$x0 + $strip / 2.0 + $i * $pitch}]
        if {$i < $nf} {
            lappend gates [expr {$x0 + $strip + $l / 2.0 + $i * $pitch}]
        }
    }
    return [list $strips $gates]
}

# Paint the diffusion, the gates and the contacted strips
proc lna::wide_fingers {kind w l nf} {
    variable strip
    lassign [wide_places $l $nf] strips gates
    set diff [dict get {nfet ndiff pfet pdiff} $kind]
    set contact [dict get {nfet ndiffc pfet pdiffc} $kind]
    set h [expr {$w / 2.0}]
    set x1 [expr {[lindex $strips 0] - $strip / 2.0}]
    set x2 [expr {[lindex $strips end] + $strip / 2.0}]
    if {$kind eq "pfet"} {
        rect nwell [expr {$x1 - 0.18}] [expr {-$h - 0.18}] [expr {$x2 + 0.18}] [expr {$h + 0.18}]
    }
    rect $diff $x1 -$h $x2 $h
    foreach x $gates {
        rect poly [expr {$x - $l / 2.0}] [expr {-$h - 0.13}] [expr {$x + $l / 2.0}] [expr {$h + 0.13}]
    }
    foreach x $strips {
        rect $contact [expr {$x - 0.255}] [expr {-$h + 0.06}] [expr {$x + 0.255}] [expr {$h - 0.06}]
        rect li [expr {$x - 0.265}] [expr {-$h - 0.02}] [expr {$x + 0.265}] [expr {$h + 0.02}]
        rect viali [expr {$x - 0.265}] [expr {-$h + 0.06}] [expr {$x + 0.265}] [expr {$h - 0.06}]
        rect m1 [expr {$x - 0.32}] [expr {-$h}] [expr {$x + 0.32}] $h
    }
}

# Contact each gate at both ends of its finger, for gates wide enough to
# hold a contact area two cuts wide
proc lna::wide_heads {w l nf} {
    lassign [wide_places $l $nf] strips gates
    set h [expr {$w / 2.0}]
    set c [expr {$l / 2.0 - 0.05}]
    foreach x $gates {
        foreach dir {1 -1} {
            set y [expr {$dir * $h}]
            rect poly [expr {$x - $l / 2.0}] $y [expr {$x + $l / 2.0}] [expr {$y + $dir * 0.78}]
            rect pc [expr {$x - $c}] [expr {$y + $dir * 0.19}] [expr {$x + $c}] [expr {$y + $dir * 0.70}]
            rect li [expr {$x - $c - 0.08}] [expr {$y + $dir * 0.19}] [expr {$x + $c + 0.08}] [expr {$y + $dir * 0.72}]
            rect viali [expr {$x - $c}] [expr {$y + $dir * 0.19}] [expr {$x + $c}] [expr {$y + $dir * 0.72}]
            rect m1 [expr {$x - $c - 0.06}] [expr {$y + $dir * 0.16}] [expr {$x + $c + 0.06}] [expr {$y + $dir * 0.75}]
        }
    }
}

# Join the gates above the fingers by a poly bar, for gates too narrow to
# hold a contact, and contact the bar at its left end only. A header's gate
# resistance does not matter, and one contact keeps its net a chain.
proc lna::wide_bar {w l nf} {
    lassign [wide_places $l $nf] strips gates
    set y [expr {$w / 2.0 + 0.25}]
    set x1 [expr {[lindex $gates 0] - $l / 2.0}]
    set x2 [expr {[lindex $gates end] + $l / 2.0}]
    foreach x $gates {
        rect poly [expr {$x - $l / 2.0}] [expr {$w / 2.0}] [expr {$x + $l / 2.0}] $y
    }
    rect poly $x1 $y $x2 [expr {$y + 0.67}]
    set a [expr {$x1 + 0.08}]
    set b [expr {$x1 + 2.0}]
    rect pc $a [expr {$y + 0.08}] $b [expr {$y + 0.59}]
    rect viali $a [expr {$y + 0.07}] $b [expr {$y + 0.60}]
    rect li $x1 [expr {$y + 0.07}] [expr {$b + 0.08}] [expr {$y + 0.60}]
    rect m1 $x1 [expr {$y + 0.04}] [expr {$b + 0.06}] [expr {$y + 0.63}]
}

# Draw a row of wide fingers into its own cell, with heads on both finger
# ends (ends) or a poly bar along the top (bar)
proc lna::wide_device {cell kind w l nf gate} {
    variable magdir
    load $cell -silent
    box values 0 0 0 0
    wide_fingers $kind $w $l $nf
    if {$gate eq "ends"} {
        wide_heads $w $l $nf
    } else {
        wide_bar $w $l $nf
    }
    cellname filepath $cell $magdir
    save
    parse $cell
}

# Strap the strips of one net with via1 areas and metal2 from y1 to y2
proc lna::wide_strap {info nets net y1 y2} {
    set xs {}
    foreach s [dict get $info strips] n $nets {
        if {$n ne $net} {continue}
        lassign $s x sy1 sy2
        rect via1 [expr {$x - 0.29}] [expr {max($y1, $sy1 + 0.03)}] [expr {$x + 0.29}] [expr {min($y2, $sy2 - 0.03)}]
        lappend xs $x
    }
    return $xs
}
