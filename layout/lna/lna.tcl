# LNA layout

set lna_here [file dirname [file normalize [info script]]]
set lna_root [file dirname [file dirname $lna_here]]
foreach part {base devices rows band supply mim route} {
    source [file join $lna_here $part.tcl]
}

set lna::magdir [file join $lna_root build mag]
file mkdir $lna::magdir
lna::read_sizes [file join $lna_root cells lna sizes.spice]

# Device cells first, then the top cell that places them
lna::draw_devices
addpath $lna::magdir
load lna -silent
snap internal

# Floorplan, bottom to top, one track of each channel per net
set xleft 4.0
set pitch 1.0
set lower {vdd vss fcb enb ibias gp rfout gn}
set upper {gp ibias fcb fc en enb vddv vss vdd}
set tracks [dict create]
set y 1.0
foreach net $lower {
    dict set tracks lower $net $y
    set y [expr {$y + $pitch}]
}
lassign [lna::band_reach] below above
set band_y [expr {$y - $pitch + 1.1 + $below}]
set y [expr {$band_y + $above + 1.1}]
foreach net $upper {
    dict set tracks upper $net $y
    set y [expr {$y + $pitch}]
}
set supply_y [expr {$y - $pitch + 1.2}]

# Band first, then the supply rows and the MIM array over them
lna::draw_band $xleft $band_y
set joins {}
set x [expr {[dict get $lna::band right] + 1.0}]
foreach net {gp ibias enb fcb vss vdd} {
    lappend joins $net $x
    set x [expr {$x + 0.8}]
}
lna::draw_supply $xleft $supply_y $x
lna::draw_mims 2.6 [expr {$supply_y + 0.6}]

set spans [lna::route $tracks $joins]
puts "lna: routed channels"

# Ports in schematic order, then probe labels
foreach {net channel} {vdd lower vss lower rfin {} rfout lower en upper fc upper ibias lower} {
    if {$channel eq ""} {
        lna::label_net $net m3 [dict get $lna::mims rfin_x] $band_y 1
        continue
    }
    set x [expr {[lindex [dict get $spans $channel $net] 0] + 0.3}]
    lna::label_net $net m2 $x [dict get $tracks $channel $net] 1
}
foreach net {gp vddv enb fcb} {
    set x [expr {[lindex [dict get $spans upper $net] 0] + 0.3}]
    lna::label_net $net m2 $x [dict get $tracks upper $net]
}
puts "lna: labelled ports and probe nets"

# Report the size and write the stream
select top cell
set scale [cif scale out]
puts [format "lna: cell is %.2f x %.2f um" [expr {[box width] * $scale}] [expr {[box height] * $scale}]]
gds write [file join $lna_root build gds lna.gds]
puts "lna: wrote build/gds/lna.gds"
quit -noprompt
