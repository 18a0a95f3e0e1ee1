# LNA finger row wiring

namespace eval lna {
    variable drops {}
    variable ring_width 0.6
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
    if {[dict exists [dict get $lna::shapes $cell] ring_width]} {
        dict set info ring_width [shape $cell ring_width]
    }
    foreach key {ring heads plate bottom plate2 bottom2 top} {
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

# Contact the gate ends of fingers first to last on both sides, two fingers
# to a pad, so that each finger is fed from both ends. At L = 0.15 um the
# generator contacts a finger at one end only. Each pad holds licon and mcon
# areas two cuts wide that take in the generator's own contact, because
# Magic reads a row of single cuts back from GDS as one node per cut.
proc lna::gate_bus {info first last} {
    set strips [dict get $info strips]
    set xs {}
    for {set f $first} {$f <= $last} {incr f} {
        lappend xs [expr {([lindex $strips $f 0] + [lindex $strips [expr {$f + 1}] 0]) / 2.0}]
    }
    set groups {}
    for {set k 0} {$k < [llength $xs]} {incr k 2} {
        lappend groups [lrange $xs $k [expr {$k + 1}]]
    }
    if {[llength [lindex $groups end]] == 1} {
        set groups [lreplace $groups end-1 end [concat {*}[lrange $groups end-1 end]]]
    }
    foreach side {top bottom} {
        set centres {}
        foreach g [dict get $info gates] {
            lassign $g px1 py1 px2 py2 gside
            if {$gside eq $side} {
                lappend centres [expr {($px1 + $px2) / 2.0}]
                set foot [expr {$side eq "top" ? $py1 : $py2}]
            }
        }
        set edge [expr {$side eq "top" ? [lindex $strips 0 2] + 0.06 : [lindex $strips 0 1] - 0.06}]
        set dir [expr {$side eq "top" ? 1 : -1}]
        foreach x $xs {
            rect poly [expr {$x - 0.075}] $edge [expr {$x + 0.075}] $foot
        }
        foreach group $groups {
            set own {}
            foreach x $group {
                foreach c $centres {
                    if {abs($c - $x) < 0.1} {lappend own $x}
                }
            }
            pad $group $own $foot $dir
        }
    }
}

# Draw one gate pad over a group of fingers, out from the foot of the
# generator's contacts in the direction dir. The licon and mcon areas start
# at the first generator contact (own), on its cuts, and run two cuts inwards.
proc lna::pad {group own foot dir} {
    set xa [lindex $group 0]
    set xb [lindex $group end]
    set x [lindex $own 0]
    set sign [expr {$x < ($xa + $xb) / 2.0 ? 1 : -1}]
    set near [expr {$x - $sign * 0.085}]
    foreach {layer width grow y1 y2} {poly 0.51 0.08 -0.08 0.59 pc 0.51 0 0 0.51 li 0.53 0.08 0 0.53
                                      viali 0.53 0 0 0.53 m1 0.53 0.06 -0.03 0.56} {
        set x1 [expr {$near - $sign * $grow}]
        set x2 [expr {$near + $sign * ($width + $grow)}]
        if {$layer eq "poly"} {
            set x1 [expr {$sign > 0 ? min($x1, $xa - 0.075) : max($x1, $xb + 0.075)}]
            set x2 [expr {$sign > 0 ? max($x2, $xb + 0.075) : min($x2, $xa - 0.075)}]
        }
        rect $layer $x1 [expr {$foot + $dir * $y1}] $x2 [expr {$foot + $dir * $y2}]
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
    set half 0.085
    if {[dict exists $info ring_width]} {
        set half [expr {[dict get $info ring_width] / 2.0}]
    }
    if {$side eq "left"} {
        return [expr {$rx1 + $half}]
    }
    return [expr {$rx2 - $half}]
}

# Record a drop from a terminal down or up to a channel track
proc lna::drop {channel net x y layer width} {
    variable drops
    lappend drops [list $channel $net [grid $x] $y $layer $width]
}

# Draw a tap ring inside the outline, tap, li and metal1 on every side. Each
# side's contacts are one area two cuts wide, which Magic reads back from
# GDS as one node, where a row of single cuts would be a node per cut.
# Gaps, each a side and a span along it, leave out mcon and metal1. Pieces,
# a side and a length, cut that side's contact areas into pieces of about
# that length. A row whose bodies must be tied closely needs them, because
# Magic reaches a body through the tap only as far as a contact area's centre.
proc lna::tap_ring {x1 y1 x2 y2 kind {gaps {}} {pieces {}}} {
    variable ring_width
    set w $ring_width
    set contact [dict get {ptap psc ntap nsc} $kind]
    set tap [dict get {ptap psubdiff ntap nsubdiff} $kind]
    if {$kind eq "ntap"} {
        rect nwell [expr {$x1 - 0.18}] [expr {$y1 - 0.18}] [expr {$x2 + 0.18}] [expr {$y2 + 0.18}]
    }

    # Sides of tap and li
    foreach layer [list $tap li] {
        rect $layer $x1 $y1 $x2 [expr {$y1 + $w}]
        rect $layer $x1 [expr {$y2 - $w}] $x2 $y2
        rect $layer $x1 $y1 [expr {$x1 + $w}] $y2
        rect $layer [expr {$x2 - $w}] $y1 $x2 $y2
    }

    # Contacts, the upright sides stopping 0.2 um short of the others
    set e 0.12
    set f [expr {$w + 0.2}]
    set sides [dict create \
        bottom [list $y1 [expr {$y1 + $w}] [expr {$x1 + $e}] [expr {$x2 - $e}] $x1 $x2] \
        top [list [expr {$y2 - $w}] $y2 [expr {$x1 + $e}] [expr {$x2 - $e}] $x1 $x2] \
        left [list $x1 [expr {$x1 + $w}] [expr {$y1 + $f}] [expr {$y2 - $f}] $y1 $y2] \
        right [list [expr {$x2 - $w}] $x2 [expr {$y1 + $f}] [expr {$y2 - $f}] $y1 $y2]]
    dict for {side place} $sides {
        lassign $place c1 c2 a b
        set piece [expr {[dict exists $pieces $side] ? [dict get $pieces $side] : 1e9}]
        side_rect $side $contact $c1 $c2 $a $b $piece
    }

    # Metal1 and mcon, split at the gaps
    dict for {side place} $sides {
        lassign $place c1 c2 a b m1 m2
        set piece [expr {[dict exists $pieces $side] ? [dict get $pieces $side] : 1e9}]
        set cuts [list [list $a $b]]
        set metal [list [list $m1 $m2]]
        foreach gap $gaps {
            lassign $gap gside g1 g2
            if {$gside ne $side} {continue}
            set cuts [cut_span $cuts [expr {$g1 - 0.06}] [expr {$g2 + 0.06}]]
            set metal [cut_span $metal $g1 $g2]
        }
        foreach span $cuts {
            if {[lindex $span 1] - [lindex $span 0] >= 0.6} {
                side_rect $side viali $c1 $c2 {*}$span $piece
            }
        }
        foreach span $metal {
            side_rect $side m1 $c1 $c2 {*}$span
        }
    }
}

# Paint a rectangle on one ring side, across from c1 to c2 and along from a
# to b, in pieces 0.2 um apart
proc lna::side_rect {side layer c1 c2 a b {piece 1e9}} {
    if {$b - $a > $piece} {
        set count [expr {int(ceil(($b - $a + 0.2) / ($piece + 0.2)))}]
        set piece [expr {($b - $a + 0.2) / $count - 0.2}]
        for {set k 0} {$k < $count} {incr k} {
            set x [expr {$a + $k * ($piece + 0.2)}]
            side_rect $side $layer $c1 $c2 $x [expr {$x + $piece}]
        }
        return
    }
    if {$side in {top bottom}} {
        rect $layer $a $c1 $b $c2
    } else {
        rect $layer $c1 $a $c2 $b
    }
}

# Take the span from g1 to g2 out of a list of spans
proc lna::cut_span {spans g1 g2} {
    set next {}
    foreach span $spans {
        lassign $span a b
        if {$g2 <= $a || $g1 >= $b} {
            lappend next $span
            continue
        }
        if {$g1 > $a} {lappend next [list $a $g1]}
        if {$g2 < $b} {lappend next [list $g2 $b]}
    }
    return $next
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

# Spread via areas over a rectangle along its long side, about 3 um apart,
# each at least two cuts each way where the rectangle allows, so that Magic
# reads it back from GDS as one node
proc lna::via_islands {cut x1 y1 x2 y2} {
    set pitch 3.0
    set across [expr {$x2 - $x1 < $y2 - $y1}]
    if {$across} {
        lassign [list $y1 $x1 $y2 $x2] x1 y1 x2 y2
    }
    set n [expr {max(1, int(($x2 - $x1) / $pitch))}]
    set step [expr {($x2 - $x1) / $n}]
    set h [expr {($y2 - $y1) / 2.0 - 0.2}]
    set w [expr {min(0.5, $step / 2.0 - 0.2)}]
    set c [expr {($y1 + $y2) / 2.0}]
    for {set i 0} {$i < $n} {incr i} {
        set a [expr {$x1 + ($i + 0.5) * $step}]
        if {$across} {
            rect $cut [expr {$c - $h}] [expr {$a - $w}] [expr {$c + $h}] [expr {$a + $w}]
        } else {
            rect $cut [expr {$a - $w}] [expr {$c - $h}] [expr {$a + $w}] [expr {$c + $h}]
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

# Run metal2 straps from the strips of one net to a bus edge, clear of the
# spans, at least the given distance apart
proc lna::risers {info nets net ystrap ybus keep width {apart 0}} {
    set index 0
    set count 0
    set last -1e9
    foreach s [dict get $info strips] {
        set sx [lindex $s 0]
        if {[lindex $nets $index] eq $net && ![inside $sx $keep] && $sx - $last >= $apart} {
            vwire m2 $sx $ystrap $ybus $width
            set last $sx
            incr count
        }
        incr index
    }
    return $count
}
