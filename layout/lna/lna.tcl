# LNA layout

set lna_here [file dirname [file normalize [info script]]]
set lna_root [file dirname [file dirname $lna_here]]
foreach part {base devices rows wide band supply mim route} {
    source [file join $lna_here $part.tcl]
}

set lna::magdir [file join $lna_root build mag]
file delete -force $lna::magdir
file mkdir $lna::magdir
lna::read_sizes [file join $lna_root cells lna sizes.spice]

# Device cells first, then the top cell that places them
lna::draw_devices
addpath $lna::magdir
load lna -silent
snap internal

# Floorplan, bottom to top, one track of each channel per net
set lna::rails [dict create enb 1.0 vss {2.0 5.0} vddv {5.6 8.6}]
set xleft 9.6
set pitch 1.0
set lower {vdd vss fcb enb ibias gp rfout gn}
set upper {gp ibias fcb fc en enb vddv vdd}
set tracks [dict create]
set y 1.0
foreach net $lower {
    dict set tracks lower $net $y
    set y [expr {$y + $pitch}]
}
lassign [lna::band_reach] below above
set band_y [expr {$y - $pitch + 1.1 + $below}]
set y [expr {$band_y + $above + 1.1}]
set channel_y $y
foreach net $upper {
    dict set tracks upper $net $y
    set y [expr {$y + $pitch}]
}
set channel [list [expr {$channel_y - 0.6}] [expr {$y - $pitch + 0.6}]]
set supply_y [expr {$y - $pitch + 1.2}]

# Band first, then the supply stack with the MIM array over it
lna::draw_band $xleft $band_y
set joins {}
set x [expr {[dict get $lna::band right] + 1.0}]
foreach net {gp ibias enb fcb vdd} {
    lappend joins $net $x
    set x [expr {$x + 0.8}]
}
set y [lna::draw_header $xleft $supply_y]
set y [lna::draw_decap $xleft [expr {$y + 1.4}]]
lna::draw_rails $y $channel
lna::draw_mims $xleft [expr {$supply_y + 1.2}]

# Tie the logic's ground track and the switched supply track to their buses
lassign [dict get $lna::band vss_bus] x1 y1 x2 y2
lna::drop lower vss [expr {$x1 + 2.0}] [expr {$y1 + 0.4}] m1 0.8
lassign [dict get $lna::band vddv_bus] x1 y1 x2 y2
lna::drop upper vddv [expr {$x2 - 1.0}] [expr {$y2 - 0.4}] m1 0.8
lna::via_row 1 [expr {$x2 - 1.0}] [expr {$y2 - 0.4}] 0.5

set spans [lna::route $tracks $joins]
puts "lna: routed channels"

# Ports in schematic order, then probe labels
lassign [dict get $lna::band vss_bus] x1 y1 x2 y2
lna::label_net vdd m2 {*}[dict get $lna::band vdd_pin] 1
lna::label_edge vss m3 $x1 $y1 $x2 [expr {$y1 + 0.08}]
lna::label_net rfin m3 {*}[dict get $lna::mims rfin] 1
lna::label_net rfout m2 {*}[dict get $lna::band rfout_pin] 1
foreach {net channel} {en upper fc upper ibias lower} {
    set x [expr {[lindex [dict get $spans $channel $net] 0] + 0.3}]
    lna::label_net $net m2 $x [dict get $tracks $channel $net] 1
}
foreach net {gp enb fcb} {
    set x [expr {[lindex [dict get $spans upper $net] 0] + 0.3}]
    lna::label_net $net m2 $x [dict get $tracks upper $net]
}
lassign [dict get $lna::band vddv_bus] x1 y1 x2 y2
lna::label_net vddv m2 [expr {$x1 + 4.0}] [expr {$y1 + 0.05}]
puts "lna: labelled ports and probe nets"

# Report the size and write the stream
select top cell
set scale [cif scale out]
puts [format "lna: cell is %.2f x %.2f um" [expr {[box width] * $scale}] [expr {[box height] * $scale}]]
gds write [file join $lna_root build gds lna.gds]
puts "lna: wrote build/gds/lna.gds"
quit -noprompt
