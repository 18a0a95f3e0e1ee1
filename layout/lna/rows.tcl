# LNA finger row wiring

namespace eval lna {
    variable drops {}
}

# Place a device cell and return its shapes in top cell coordinates
proc lna::put {cell x y} {
    place $cell $x $y
    set x [grid $x]; set y [grid $y]
    set strips {}
    foreach s [shape $cell strips] {
        lassign $s sx y1 y2
        lappend strips [list [expr {$sx + $x}] [expr {$y1 + $y}] [expr {$y2 + $y}]]
    }
    set gates {}
    foreach g [shape $cell gates] {
        lassign $g x1 y1 x2 y2
        set side [expr {$y1 + $y2 > 0 ? "top" : "bottom"}]
        lappend gates [list [expr {$x1 + $x}] [expr {$y1 + $y}] [expr {$x2 + $x}] [expr {$y2 + $y}] $side]
    }
    set info [dict create x $x y $y strips $strips gates $gates]
    foreach key {ring heads plate bottom top} {
        if {[dict exists [dict get $lna::shapes $cell] $key]} {
            lassign [shape $cell $key] x1 y1 x2 y2
            dict set info $key [list [expr {$x1 + $x}] [expr {$y1 + $y}] [expr {$x2 + $x}] [expr {$y2 + $y}]]
        }
    }
    if {[dict exists [dict get $lna::shapes $cell] heads_rects]} {
        set heads {}
        foreach r [shape $cell heads_rects] {
            lassign $r x1 y1 x2 y2
            lappend heads [list [expr {$x1 + $x}] [expr {$y1 + $y}] [expr {$x2 + $x}] [expr {$y2 + $y}]]
        }
        dict set info head_list [lsort -real -index 1 $heads]
    }
    return $info
}

# Find the finger under a gate contact
proc lna::finger_of {info gx} {
    set count 0
    foreach s [dict get $info strips] {
        if {[lindex $s 0] < $gx} {incr count}
    }
    return [expr {$count - 1}]
}

# Join the gate ends of fingers first to last on both sides with a poly bar,
# and contact every finger end to it, so that each finger is fed from both
# ends. At L = 0.15 um the generator contacts a finger at one end only.
proc lna::gate_bus {info first last {rows 1}} {
    set strips [dict get $info strips]
    foreach side {top bottom} {
        set pads {}
        foreach g [dict get $info gates] {
            if {[lindex $g 4] eq $side} {
                lappend pads $g
            }
        }
        lassign [lindex $pads 0] px1 py1 px2 py2
        set xs {}
        for {set f $first} {$f <= $last} {incr f} {
            lappend xs [expr {([lindex $strips $f 0] + [lindex $strips [expr {$f + 1}] 0]) / 2.0}]
        }
        # Pull an end of the bar back to the finger where the neighbour outside
        # the range has a pad on this side, and leave that finger uncut there
        set centres [lmap g $pads {expr {([lindex $g 0] + [lindex $g 2]) / 2.0}}]
        set pitch [expr {[lindex $xs 1] - [lindex $xs 0]}]
        set cut $xs
        set xa [expr {[lindex $xs 0] - 0.165}]
        set xb [expr {[lindex $xs end] + 0.165}]
        foreach end {0 end} sign {-1 1} {
            set neighbour [expr {[lindex $xs $end] + $sign * $pitch}]
            foreach c $centres {
                if {abs($c - $neighbour) < 0.1} {
                    set cut [lreplace $cut {*}[lrepeat 2 [lsearch $cut [lindex $xs $end]]]]
                    if {$sign < 0} {
                        set xa [expr {[lindex $xs 0] - 0.075}]
                    } else {
                        set xb [expr {[lindex $xs end] + 0.075}]
                    }
                }
            }
        }
        set edge [expr {$side eq "top" ? [lindex $strips 0 2] + 0.06 : [lindex $strips 0 1] - 0.06}]

        # A second row of contacts lies 0.36 um further out, away from the
        # strips, which keeps the mcon rows 0.19 um apart
        set out [expr {$side eq "top" ? 0.36 : -0.36}]
        set ys [list $py1]
        if {$rows > 1} {lappend ys [expr {$py1 + $out}]}
        set far [lindex $ys end]
        rect poly $xa [expr {min($py1, $far) - 0.08}] $xb [expr {max($py2, $far + 0.17) + 0.08}]

        # Keep the li bar to the contact height, 0.17 um clear of the strips
        rect li [expr {[lindex $cut 0] - 0.165}] [expr {min($py1, $far)}] \
            [expr {[lindex $cut end] + 0.165}] [expr {max($py2, $far + 0.17)}]
        foreach x $xs {
            rect poly [expr {$x - 0.075}] $edge [expr {$x + 0.075}] $py1
        }
        foreach y $ys {
            foreach x $cut {
                rect pc [expr {$x - 0.085}] $y [expr {$x + 0.085}] [expr {$y + 0.17}]
                rect viali [expr {$x - 0.085}] $y [expr {$x + 0.085}] [expr {$y + 0.17}]
            }
        }
    }
}

# Join same-net gate contacts on one side into metal1 bars
proc lna::gate_bars {info fingers side net ext} {
    set runs {}
    set run {}
    foreach g [dict get $info gates] {
        lassign $g x1 y1 x2 y2 gside
        if {$gside ne $side} {continue}
        set finger [finger_of $info [expr {($x1 + $x2) / 2.0}]]
        if {[lindex $fingers $finger] eq $net} {
            if {$run eq {}} {
                set run [list $x1 $y1 $x2 $y2]
            } else {
                lset run 2 $x2
            }
        } elseif {$run ne {}} {
            lappend runs $run
            set run {}
        }
    }
    if {$run ne {}} {lappend runs $run}

    set bars {}
    foreach run $runs {
        lassign $run x1 y1 x2 y2
        set x1 [expr {$x1 - 0.06}]; set x2 [expr {$x2 + 0.06}]
        set y1 [expr {$y1 - 0.03}]; set y2 [expr {$y2 + 0.03}]
        if {$side eq "top"} {
            set y2 [expr {$y2 + $ext}]
        } else {
            set y1 [expr {$y1 - $ext}]
        }
        rect m1 $x1 $y1 $x2 $y2
        lappend bars [list $x1 $y1 $x2 $y2]
    }
    return $bars
}

# Tie one gate contact to a neighbouring strip of the same net
proc lna::gate_tie {info finger strip} {
    foreach g [dict get $info gates] {
        lassign $g x1 y1 x2 y2 side
        if {[finger_of $info [expr {($x1 + $x2) / 2.0}]] != $finger} {continue}
        lassign [lindex [dict get $info strips] $strip] sx sy1 sy2
        if {$side eq "top"} {
            rect m1 [expr {$sx - 0.115}] [expr {$sy2 - 0.1}] [expr {$sx + 0.115}] [expr {$y2 + 0.03}]
        } else {
            rect m1 [expr {$sx - 0.115}] [expr {$y1 - 0.03}] [expr {$sx + 0.115}] [expr {$sy1 + 0.1}]
        }
        rect m1 [expr {min($x1 - 0.06, $sx - 0.115)}] [expr {$y1 - 0.03}] \
            [expr {max($x2 + 0.06, $sx + 0.115)}] [expr {$y2 + 0.03}]
    }
}

# Strap the strips of one net with vias and a metal2 bar
proc lna::strap {info nets net ylo yhi {xlo {}} {xhi {}}} {
    set xs {}
    set index 0
    foreach s [dict get $info strips] {
        if {[lindex $nets $index] eq $net} {
            set sx [lindex $s 0]
            rect via1 [expr {$sx - 0.13}] $ylo [expr {$sx + 0.13}] $yhi
            lappend xs $sx
        }
        incr index
    }
    set x1 [expr {[tcl::mathfunc::min {*}$xs] - 0.13}]
    set x2 [expr {[tcl::mathfunc::max {*}$xs] + 0.13}]
    if {$xlo ne {}} {set x1 [expr {min($x1, $xlo)}]}
    if {$xhi ne {}} {set x2 [expr {max($x2, $xhi)}]}
    rect m2 $x1 $ylo $x2 $yhi
    return [list $x1 $x2]
}

# Tie an end strip to the metal1 side of its guard ring
proc lna::ring_tie {info strip side} {
    lassign [lindex [dict get $info strips] $strip] sx sy1 sy2
    lassign [dict get $info ring] rx1 ry1 rx2 ry2
    set ym [expr {($sy1 + $sy2) / 2.0}]
    if {$side eq "left"} {
        rect m1 [expr {$rx1 + 0.02}] [expr {$ym - 0.5}] $sx [expr {$ym + 0.5}]
    } else {
        rect m1 $sx [expr {$ym - 0.5}] [expr {$rx2 - 0.02}] [expr {$ym + 0.5}]
    }
}

# Locate the metal1 of a guard ring side
proc lna::ring_side {info side} {
    lassign [dict get $info ring] rx1 ry1 rx2 ry2
    if {$side eq "left"} {
        return [expr {$rx1 + 0.085}]
    }
    return [expr {$rx2 - 0.085}]
}

# Record a drop from a terminal down or up to a channel track
proc lna::drop {channel net x y layer width} {
    variable drops
    lappend drops [list $channel $net [grid $x] $y $layer $width]
}

# Strap the top and bottom sides of a ring on metal1, clear of the gaps
proc lna::ring_straps {x1 y1 x2 y2 gaps} {
    set c 0.17
    set spans [list [list [expr {$x1 + 0.5}] [expr {$x2 - 0.5}]]]
    foreach gap $gaps {
        set next {}
        foreach span $spans {
            lassign $span a b
            lassign $gap g1 g2
            if {$g2 <= $a || $g1 >= $b} {
                lappend next $span
                continue
            }
            if {$g1 - $a > 0.5} {lappend next [list $a $g1]}
            if {$b - $g2 > 0.5} {lappend next [list $g2 $b]}
        }
        set spans $next
    }
    foreach ya [list $y1 [expr {$y2 - $c}]] {
        foreach span $spans {
            lassign $span a b
            rect viali $a $ya $b [expr {$ya + $c}]

            # Run the metal on to the corners where no gap stops it, so that it
            # meets the metal of the side straps
            set y3 [expr {$ya == $y1 ? $y1 + 0.4 : $y2 - 0.4}]
            if {$a == $x1 + 0.5} {
                set a [expr {$x1 - 0.03}]
                rect m1 [expr {$x1 - 0.03}] $ya [expr {$x1 + $c + 0.03}] $y3
            }
            if {$b == $x2 - 0.5} {
                set b [expr {$x2 + 0.03}]
                rect m1 [expr {$x2 - $c - 0.03}] $ya [expr {$x2 + 0.03}] $y3
            }
            rect m1 [expr {$a - 0.06}] [expr {$ya - 0.03}] [expr {$b + 0.06}] [expr {$ya + $c + 0.03}]
        }
    }
}

# Draw a tap ring, metal1 on the listed sides
proc lna::tap_ring {x1 y1 x2 y2 kind sides} {
    set contact [dict get {ptap psc ntap nsc} $kind]
    set c 0.17
    if {$kind eq "ntap"} {
        rect nwell [expr {$x1 - 0.18}] [expr {$y1 - 0.18}] [expr {$x2 + 0.18}] [expr {$y2 + 0.18}]
    }
    set tap [dict get {ptap psubdiff ntap nsubdiff} $kind]
    foreach layer [list $tap li] {
        rect $layer $x1 $y1 $x2 [expr {$y1 + $c}]
        rect $layer $x1 [expr {$y2 - $c}] $x2 $y2
        rect $layer $x1 $y1 [expr {$x1 + $c}] $y2
        rect $layer [expr {$x2 - $c}] $y1 $x2 $y2
    }

    # Stop the contacts short of the corners, so that tap and li still cover
    # their ends and the cuts of two sides stay apart.
    set e 0.2
    set f 0.4
    rect $contact [expr {$x1 + $f}] $y1 [expr {$x2 - $f}] [expr {$y1 + $c}]
    rect $contact [expr {$x1 + $f}] [expr {$y2 - $c}] [expr {$x2 - $f}] $y2
    rect $contact $x1 [expr {$y1 + $e}] [expr {$x1 + $c}] [expr {$y2 - $e}]
    rect $contact [expr {$x2 - $c}] [expr {$y1 + $e}] $x2 [expr {$y2 - $e}]
    foreach side $sides {
        if {$side eq "left"} {
            set xa $x1
        } else {
            set xa [expr {$x2 - $c}]
        }
        rect viali $xa [expr {$y1 + 0.3}] [expr {$xa + $c}] [expr {$y2 - 0.3}]
        rect m1 [expr {$xa - 0.03}] [expr {$y1 + 0.24}] [expr {$xa + $c + 0.03}] [expr {$y2 - 0.24}]
    }
}

# Bridge two neighbouring guard rings of one net on metal1
proc lna::bridge {left right y} {
    set xa [ring_side $left right]
    set xb [ring_side $right left]
    rect m1 $xa [expr {$y - 0.3}] $xb [expr {$y + 0.3}]
}

# Paint a bus on a list of metals, tied by via arrays between neighbours
proc lna::bus {x1 y1 x2 y2 layers} {
    foreach layer $layers {
        rect $layer $x1 $y1 $x2 $y2
    }
    set cuts {m1 via1 m2 via2 m3 via3 m4 via4}
    for {set k 0} {$k < [llength $layers] - 1} {incr k} {
        set cut [lindex $cuts [expr {[lsearch $cuts [lindex $layers $k]] + 1}]]
        via_islands $cut $x1 $y1 $x2 $y2
    }
}

# Spread small via arrays over a rectangle. Magic's resistance extraction
# lumps one contact area into a single node, so a bus-wide via area would
# become one point with long resistors out of it.
proc lna::via_islands {cut x1 y1 x2 y2} {
    set size [dict get {via1 0.26 via2 0.28 via3 0.32 via4 1.18} $cut]
    set island [expr {$size + 0.3}]
    set pitch 1.2
    set nx [expr {max(1, int(($x2 - $x1 - 0.2) / $pitch))}]
    set ny [expr {max(1, int(($y2 - $y1 - 0.2) / $pitch))}]
    set dx [expr {($x2 - $x1) / $nx}]
    set dy [expr {($y2 - $y1) / $ny}]
    for {set i 0} {$i < $nx} {incr i} {
        for {set j 0} {$j < $ny} {incr j} {
            set x [expr {$x1 + ($i + 0.5) * $dx}]
            set y [expr {$y1 + ($j + 0.5) * $dy}]
            set h [expr {min($island, $dx - 0.4, $dy - 0.4) / 2.0}]
            rect $cut [expr {$x - $h}] [expr {$y - $h}] [expr {$x + $h}] [expr {$y + $h}]
        }
    }
}

# Test whether x lies inside any of the spans
proc lna::inside {x spans} {
    foreach span $spans {
        if {$x > [lindex $span 0] && $x < [lindex $span 1]} {
            return 1
        }
    }
    return 0
}

# Run metal2 straps from the strips of one net to a bus edge, clear of the spans
proc lna::risers {info nets net ystrap ybus keep width} {
    set index 0
    set count 0
    foreach s [dict get $info strips] {
        set sx [lindex $s 0]
        if {[lindex $nets $index] eq $net && ![inside $sx $keep]} {
            vwire m2 $sx $ystrap $ybus $width
            incr count
        }
        incr index
    }
    return $count
}
