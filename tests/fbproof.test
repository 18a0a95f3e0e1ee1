# Feedback proof at M1: transformed parameters against fresh extractions

package require tcltest
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path [file join $root lib]
package require danfit
source [file join $root tests sizes.tcl]

set heldout [file join $root tests cases heldout m1.txt]
set subckt [file join $root tests cases fbproof m1_shunt.spice]
set runs [file join $root build tests fbproof]
file delete -force $runs
file mkdir $runs

# Limit of the proof, in dB
set limit 0.25

# Elements of the shunt cases, as the subcircuits draw them
set shuntC 100e-15
set shuntR 800.0

# Source inductors besides the one of closest approach
set inductors {1e-9 5e-9}

# The command line of one extraction of M1 or of a subcircuit around it
proc command {folder args} {
    set options [list -out $folder]
    foreach {key value} $args {
        lappend options -$key $value
    }
    return [list [info nameofexecutable] [file join $::root bin danfit] extract {*}$options]
}

# The command line of M1 at its bias with extra options
proc device {folder args} {
    set bias [m1Bias]
    return [command $folder {*}$bias {*}$args]
}

# The command line of a subcircuit of M1 at M1's bias
proc part {folder name args} {
    set bias [dict filter [m1Bias] key id vds corner temp]
    set line [command $folder {*}$bias {*}$args]
    return [linsert $line 3 -subckt $::subckt $name]
}

# Run command lines through the pool of danfit corners, failing on any failure
proc runAll {commands names} {
    set result [danfit::corners::pool $commands $names [danfit::corners::cores]]
    foreach name $names outcome [dict get $result outcomes] {
        if {[dict get $outcome status] ne "ok"} {
            error "$name failed: [dict get $outcome reason]"
        }
    }
}

# Direct F of a fresh run at the held-out impedances, from its check.csv
proc direct {folder} {
    return [danfit::circles::readCsv [file join $folder check.csv] {name gamma_re gamma_im f_direct} \
        {gamma_re gamma_im f_direct}]
}

# Errors in dB of eq. (2.1) with transformed parameters against a fresh run
proc errors {params folder} {
    set result {}
    foreach row [direct $folder] {
        set gamma [list [dict get $row gamma_re] [dict get $row gamma_im]]
        set predicted [danfit::fit::predict $params $gamma]
        lappend result [dict create name [dict get $row name] \
            error_db [expr {10 * log10($predicted / [dict get $row f_direct])}]]
    }
    return $result
}

puts "fbproof.test: M1 [dict get [m1Bias] w] um in [dict get [m1Bias] nf] fingers at [danfit::bias::current [dict get [m1Bias] id]], tt, 27 C"

# Run M1, the fixed source inductors and the shunt cases at once
set cases [dict create plain [file join $runs plain]]
set commands [list [device [file join $runs plain]]]
foreach inductance $inductors {
    set name [format "ls_%gnH" [expr {1e9 * $inductance}]]
    dict set cases $name [file join $runs $name]
    lappend commands [device [dict get $cases $name] source-l $inductance check $heldout]
}
foreach name {shunt_c shunt_r} {
    dict set cases $name [file join $runs $name]
    lappend commands [part [dict get $cases $name] m1_$name check $heldout]
}
runAll $commands [dict keys $cases]

# Find the source inductor of closest approach, then run it
set plain [danfit::feedback::readRun [dict get $cases plain]]
set sweep [danfit::feedback::sweep $plain {} {0 10e-9 41} 1]
set closest [dict get $sweep inductance]
puts [format "  closest approach at %.4f nH, |S11* - Gamma_op| %.5f" [expr {1e9 * $closest}] \
    [dict get $sweep distance]]
dict set cases ls_closest [file join $runs ls_closest]
runAll [list [device [dict get $cases ls_closest] source-l $closest check $heldout]] ls_closest

# Transform the plain run to every case
set kelvin [dict get $plain kelvin]
set transformed [dict create]
foreach inductance [list {*}$inductors $closest] name [list {*}[lrange [dict keys $cases] 1 2] ls_closest] {
    dict set transformed $name [danfit::feedback::through $plain series [list [list l $inductance]]]
}
dict set transformed shunt_c [danfit::feedback::through $plain shunt [list [list c $shuntC]]]
dict set transformed shunt_r [danfit::feedback::through $plain shunt [list [list r $shuntR]]]

test fbproof-gate {the subcircuits' R_g is the drawn gate resistance of M1} -body {
    set settings [danfit::extract::settings [m1Bias]]
    set channel [open $subckt]
    set text [read $channel]
    close $channel
    set values [regexp -all -inline {\nRg gate gi (\S+)\n} $text]
    set drawn [dict get $settings gateResistance]
    puts [format "  R_g %.9f ohm drawn, %s in the subcircuits" $drawn [lmap {line value} $values {set value}]]
    lmap {line value} $values {expr {abs($value / $drawn - 1) < 1e-9}}
} -result {1 1}

test fbproof-sweep {the closest approach lies inside the sweep} -body {
    dict get $sweep edge
} -result 0

test fbproof-bias {each fresh run sits at M1's bias: V_GS within 0.1 mV of the plain run} -body {
    set vgs [dict get [danfit::corners::reportedRow [dict get $cases plain]] vgs_v]
    set worst 0
    dict for {name folder} $cases {
        set row [danfit::corners::reportedRow $folder]
        set worst [expr {max($worst, abs([dict get $row vgs_v] - $vgs))}]
    }
    puts [format "  V_GS %.6f V, largest difference %.2e V" $vgs $worst]
    expr {$worst < 1e-4}
} -result 1

foreach name [lrange [dict keys $cases] 1 end] {
    test fbproof-$name "transformed parameters ($name) predict F within $limit dB of the fresh run" -body {
        set rows [errors [dict get $transformed $name params] [dict get $cases $name]]
        set worst [danfit::extract::worst $rows]
        puts [format "  %s: largest error %+.3e dB at %s, over %d impedances" $name \
            [dict get $worst error_db] [dict get $worst name] [llength $rows]]
        list [llength $rows] [danfit::extract::within $rows $limit]
    } -result {12 1}

    test fbproof-$name-s "S after feedback ($name) equals the fresh run's S" -body {
        set fresh [danfit::feedback::readRun [dict get $cases $name]]
        set distance [danfit::twoport::difference [dict get $transformed $name s] [dict get $fresh s]]
        puts [format "  %s: relative distance of S %.2e" $name $distance]
        expr {$distance < 1e-4}
    } -result 1
}

test fbproof-closest {the fresh run at the L_s of closest approach has the predicted |S11* - Gamma_op|} -body {
    set fresh [danfit::feedback::readRun [dict get $cases ls_closest]]
    set distance [danfit::feedback::distance [dict create params [dict get $fresh parameters] \
        s [dict get $fresh s]]]
    puts [format "  fresh %.5f, predicted %.5f" $distance [dict get $sweep distance]]
    expr {abs($distance - [dict get $sweep distance]) < 1e-4}
} -result 1

test fbproof-untransformed {the plain parameters miss the degenerated device's F by more than the transform does} -body {
    set plainRows [errors [dict get $plain parameters] [dict get $cases ls_5nH]]
    set fedRows [errors [dict get $transformed ls_5nH params] [dict get $cases ls_5nH]]
    set plainWorst [expr {abs([dict get [danfit::extract::worst $plainRows] error_db])}]
    set fedWorst [expr {abs([dict get [danfit::extract::worst $fedRows] error_db])}]
    puts [format "  without the transform %.3f dB, with it %.2e dB" $plainWorst $fedWorst]
    expr {$plainWorst > 100 * $fedWorst}
} -result 1

test fbproof-resistor-noise {the shunt R case sees the resistor's noise: leaving it out misses F by far more} -body {
    set network [danfit::feedback::network shunt [list [list r $shuntR]] [dict get $plain freq]]
    set u [danfit::fit::uncorrelated [dict get $plain parameters]]
    set cold [danfit::feedback::byX $u [dict get $plain s] $network 1e-9]
    set rows [errors [dict get $cold params] [dict get $cases shunt_r]]
    set worst [expr {abs([dict get [danfit::extract::worst $rows] error_db])}]
    puts [format "  noiseless R_f misses by %.3f dB" $worst]
    expr {$worst > $limit}
} -result 1

cleanupTests
