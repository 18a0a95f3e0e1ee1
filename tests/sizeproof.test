# Sizing of the block against fresh extractions and the benches

package require tcltest
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root tests benchdeck.tcl]
source [file join $root tests sizes.tcl]
danfit::size::benchProcs

set runs [file join $root build tests sizeproof]
file delete -force $runs
file mkdir $runs

set f0 [format %.6g 915e6]

# Extract M1 at the current density of the proofs' M1 in fingers of a
# width, and return its run
proc extractM1 {name fingers finger rg} {
    set bias [m1Bias]
    set vds [dict get $bias vds]
    set density [expr {[dict get $bias id] / [dict get $bias w]}]
    set w [expr {$fingers * $finger}]
    set folder [file join $::runs $name]
    puts "sizeproof: extracting M1, $fingers fingers of $finger um"
    danfit::extract::run [dict create w $w nf $fingers id [expr {$density * $w}] vds $vds \
        corner tt temp 27 rg $rg out $folder quiet 1]
    return [danfit::feedback::readRun $folder]
}

# Largest relative difference of F_op - 1, R_n, G_op and B_op
proc paramsApart {a b} {
    set worst [expr {abs(([dict get $a fop] - 1) / ([dict get $b fop] - 1) - 1)}]
    foreach key {rn gop bop} {
        set worst [expr {max($worst, abs([dict get $a $key] / [dict get $b $key] - 1))}]
    }
    return $worst
}

# Largest difference of two Y matrices over the largest element of the second
proc yApart {a b} {
    set worst 0.0
    set scale 0.0
    foreach x $a y $b {
        set worst [expr {max($worst, [danfit::complex::abs [danfit::complex::sub $x $y]])}]
        set scale [expr {max($scale, [danfit::complex::abs $y])}]
    }
    return [expr {$worst / $scale}]
}

# A run as a part, scaled by a factor
proc partOf {run factor} {
    set part [danfit::block::device [dict get $run s] [dict get $run parameters] $::f0 {}]
    return [danfit::block::scaled $part $factor]
}

test sizeproof-scaling {120 fingers scaled to 96 hold a fresh extraction of 96 within 1%} -body {
    set reference [extractM1 m1_120 120 2.5 0]
    set other [extractM1 m1_96 96 2.5 0]
    set scaled [danfit::block::parameters [partOf $reference 0.8]]
    set fresh [danfit::block::parameters [partOf $other 1.0]]
    set y [yApart [dict get [partOf $reference 0.8] ys $f0] [dict get [partOf $other 1.0] ys $f0]]
    set op [expr {hypot([dict get $scaled gop] - [dict get $fresh gop], [dict get $scaled bop] - [dict get $fresh bop])
        / hypot([dict get $fresh gop], [dict get $fresh bop])}]
    set result {}
    foreach {name value} [list F_op [expr {abs([dict get $scaled fop] / [dict get $fresh fop] - 1)}] \
            R_n [expr {abs([dict get $scaled rn] / [dict get $fresh rn] - 1)}] Y_op $op Y $y] {
        puts [format "sizeproof: 120 fingers scaled to 96 against 96: %s %.3f%%" $name [expr {100 * $value}]]
        lappend result $name [expr {$value < 0.01}]
    }
    set result
} -result {F_op 1 R_n 1 Y_op 1 Y 1}

test sizeproof-finger-width {scaling across finger widths is off: 60 fingers of 5 um against 2.5 um scaled} -body {
    set narrow [extractM1 m1_40_drawn 40 2.5 auto]
    set wide [extractM1 m1_60x5_drawn 60 5.0 auto]
    set params [paramsApart [danfit::block::parameters [partOf $narrow 3.0]] \
        [danfit::block::parameters [partOf $wide 1.0]]]
    puts [format "sizeproof: 40 fingers of 2.5 um scaled to 300 um against 60 fingers of 5 um, drawn gate: %.2f%%" \
        [expr {100 * $params}]]
    expr {$params > 0.05}
} -result 1

# Prediction of the committed sizes at the typical point and the worst NF
# point of the schematic, intrinsic gate as on the schematic
set predictions [file join $runs check]
puts "sizeproof: size-lna -check on the committed sizes at tt and ss_hot"
set report [danfit::size::run [list check cells/lna/sizes.spice corners {tt ss_hot} vdd {1.62 1.8} \
    gate none jobs 2 signoff [file join $root tests cases size signoff_values.csv] out $predictions]]
puts $report

# Predicted figures at a point
proc predicted {point} {
    set channel [open [file join $::predictions predictions.csv]]
    set lines [lrange [split [string trim [read $channel]] \n] 1 end]
    close $channel
    foreach line $lines {
        set fields [split $line ,]
        if {[lrange $fields 3 4] eq $point} {
            return [dict create s11 [lindex $fields 5] gain [lindex $fields 6] nf [lindex $fields 7]]
        }
    }
    error "no prediction at $point"
}

# The ac and noise benches on the schematic at a point, with the body tempco
# of every res_xhigh_po that run.tcl gives them
proc simulated {corner temp vdd} {
    set folder [file join $::runs bench_${corner}_$vdd]
    file mkdir $folder
    file copy -force [file join $::root cells lna sizes.spice] $folder
    set channel [open [file join $::root cells lna lna.spice]]
    lassign [benchrun::correctLengths [read $channel] [benchrun::bodyScale $temp]] netlist
    close $channel
    set cells [file join $folder cells.spice]
    set channel [open $cells w]
    puts $channel $netlist
    close $channel
    set figures [dict create]
    foreach bench {ac noise} {
        puts "sizeproof: $bench bench on the schematic at $corner, $vdd V"
        set deck [benchdeck::assemble [benchdeck::read benches/lna/$bench.sp] \
            [string range $corner 0 1] $temp $vdd ".include $cells"]
        set output [benchdeck::simulate $deck [file join $folder $bench]]
        foreach {kind row name} {ac s11 s11_max_db ac gain gain_db noise nf nf_db} {
            if {$kind eq $bench} {
                dict set figures $row [benchdeck::value $output $name]
            }
        }
    }
    return $figures
}

foreach {name corner temp vdd} {typical tt 27 1.8 hot ss_hot 85 1.62} {
    test sizeproof-bench-$name "prediction against the benches on the schematic at $corner, $vdd V" -body {
        set guess [predicted [list $corner $vdd]]
        set bench [simulated $corner $temp $vdd]
        set result {}
        foreach {row tolerance} {nf 0.3 gain 0.5 s11 1.5} {
            set difference [expr {[dict get $bench $row] - [dict get $guess $row]}]
            puts [format "sizeproof: %s %s: predicted %.3f, bench %.3f, difference %+.3f (within %g)" \
                $corner $row [dict get $guess $row] [dict get $bench $row] $difference $tolerance]
            lappend result [benchdeck::agree [dict get $bench $row] [dict get $guess $row] $tolerance]
        }
        set result
    } -result {1 1 1}
}

test sizeproof-no-candidate {a row that no candidate meets writes no sizes file} -body {
    set out [file join $runs unmet]
    file mkdir $out
    set channel [open [file join $out sizes.spice] w]
    puts $channel "* left by an earlier run"
    close $channel
    set failed [catch {danfit::size::run [list corners tt vdd 1.8 m1-fingers 120 m2-fingers 112 \
        rf-l 1.05 allow-nf 3 jobs 2 out $out]} message]
    list $failed [string match "no candidate of the search meets every row: the best, M1 120 fingers,* misses nf by *" $message] \
        [file exists [file join $out sizes.spice]]
} -result {1 1 0}

cleanupTests
