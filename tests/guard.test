# Operating point guard of the benches

package require tcltest
namespace import ::tcltest::*
source [file join [file dirname [file normalize [info script]]] benchdeck.tcl]
source [file join $benchdeck::root benches lna run.tcl]

set runs [file join $benchdeck::root build tests guard]
set runner [file join $benchdeck::root benches lna run.tcl]

# A physical operating point at 1.8 V, as the ac bench prints it at tt
set physical [dict create \
    v(xdut.gn) 0.7377 v(xdut.gp) 0.9288 v(xdut.vddv) 1.7826 v(xdut.vcas) 0.1803 \
    v(xdut.dp) 1.3375 v(xdut.db) 1.3554 v(rfout) 0.7377 v(ibias) 0.9288 i(vdd) -2.7918e-03]

# The physical point with some values replaced
proc point {args} {
    global physical
    return [dict merge $physical [dict create {*}$args]]
}

# The guard's verdict on a point at 1.8 V: ok, or the error line
proc verdict {values {state on}} {
    if {[catch {benchrun::guard::check $values 1.8 $state} message]} {
        return $message
    }
    return ok
}

puts "guard.test: bounds of the guard, 0.2 V past each supply"

test guard-physical {a physical point passes and gives the delivered current} -body {
    benchrun::guard::check $physical 1.8 on
} -result 0.0027918

test guard-low-bound {a net at -0.199 V passes and one at -0.201 V fails} -body {
    list [verdict [point v(xdut.gn) -0.199]] [verdict [point v(xdut.gn) -0.201]]
} -result {ok {operating point outside the supplies: gn at -0.201 V with en high, outside -0.20 to 2.00 V}}

test guard-high-bound {a net at 1.999 V passes and one at 2.001 V fails at 1.8 V} -body {
    list [verdict [point v(xdut.vcas) 1.999]] [verdict [point v(xdut.vcas) 2.001]]
} -result {ok {operating point outside the supplies: vcas at 2.001 V with en high, outside -0.20 to 2.00 V}}

test guard-high-follows-vdd {the high bound follows the supply: 1.83 V fails at 1.62 V and passes at 1.98 V} -body {
    catch {benchrun::guard::check [point v(xdut.vddv) 1.83] 1.62 on} message
    list [catch {benchrun::guard::check [point v(xdut.vddv) 1.83] 1.98 on}] $message
} -result {0 {operating point outside the supplies: vddv at 1.83 V with en high, outside -0.20 to 1.82 V}}

test guard-every-net {each net of the guard alone at 2.5 V fails and is named} -body {
    set names {}
    foreach net $benchrun::guard::nets {
        set message [verdict [point $net 2.5]]
        regexp {^operating point outside the supplies: (\S+) at 2.5 V} $message -> name
        lappend names $name
    }
    set names
} -result {gn gp vddv vcas dp db rfout ibias}

test guard-sample-37 {the point of the ac run at tt_hot, sample 37 fails on gn} -body {
    verdict [point v(xdut.gn) 1213.49 v(xdut.vcas) 645.3674 v(rfout) -0.796181 i(vdd) -5.03774e-03]
} -result {operating point outside the supplies: gn at 1213 V with en high, outside -0.20 to 2.00 V}

puts "guard.test: the worst net, in both orders"

test guard-worst-vcas {with gn 0.5 V and vcas 3 V past the bounds, vcas is named} -body {
    verdict [point v(xdut.gn) -0.7 v(xdut.vcas) 5.0]
} -match glob -result {*: vcas at 5 V *}

test guard-worst-gn {with gn 3 V and vcas 0.5 V past the bounds, gn is named} -body {
    verdict [point v(xdut.gn) -3.2 v(xdut.vcas) 2.5]
} -match glob -result {*: gn at -3.2 V *}

puts "guard.test: the supply current"

test guard-supply-delivers {a source delivering 1 pA passes with en high} -body {
    verdict [point i(vdd) -1e-12]
} -result ok

test guard-supply-none-on {a source delivering nothing fails with en high} -body {
    verdict [point i(vdd) 0]
} -result {operating point with the vdd source delivering no current with en high}

test guard-supply-none-off {a source delivering nothing passes with en low} -body {
    verdict [point i(vdd) 0] off
} -result ok

test guard-supply-takes-in {a source taking in 1 pA fails in both states} -body {
    list [verdict [point i(vdd) 1e-12]] [verdict [point i(vdd) 1e-12] off]
} -result {{operating point with the vdd source taking in 1e-09 mA with en high} {operating point with the vdd source taking in 1e-09 mA with en low}}

test guard-sample-93 {the point of the ac run at tt_cold, sample 93 fails} -body {
    verdict [point v(xdut.gn) -10.59 v(rfout) 3.01 v(xdut.vddv) 1.93 i(vdd) 28.2e-3]
} -result {operating point outside the supplies: gn at -10.59 V with en high, outside -0.20 to 2.00 V}

puts "guard.test: missing and garbled printouts"

test guard-missing-net {a net missing from the printout fails} -body {
    verdict [dict remove $physical v(xdut.db)]
} -result {the operating point with en high has no v(xdut.db)}

test guard-missing-supply {a printout without the supply current fails} -body {
    verdict [dict remove $physical i(vdd)] off
} -result {the operating point with en low has no i(vdd)}

test guard-read {print's lines are read, name to value} -body {
    benchrun::printedValues "v(xdut.gn) = 7.377411e-01\n\ni(vdd) = -2.79181e-03\n" "operating point"
} -result {v(xdut.gn) 7.377411e-01 i(vdd) -2.79181e-03}

test guard-garbled {a garbled value fails} -body {
    benchrun::printedValues "v(xdut.gn) = 7.37.7e-01\n" "operating point"
} -returnCodes error -result {garbled operating point line "v(xdut.gn) = 7.37.7e-01"}

test guard-not-a-line {a line without a value fails} -body {
    benchrun::printedValues "v(xdut.gn) = 7.3e-01\nNo. of Data Rows : 1\n" "operating point"
} -returnCodes error -result {garbled operating point line "No. of Data Rows : 1"}

test guard-twice {a value printed twice fails} -body {
    benchrun::printedValues "v(rfout) = 0.7\nv(rfout) = 0.8\n" "operating point"
} -returnCodes error -result {operating point v(rfout) appears twice}

test guard-bad-supply {a supply that is not a positive number fails} -body {
    list [catch {benchrun::guard::check $physical 0 on} first] $first \
        [catch {benchrun::guard::check $physical 1.8x on} second] $second
} -result {1 {supply "0" is not a positive number} 1 {supply "1.8x" is not a positive number}}

test guard-missing-file {a guard file that ngspice did not write fails} -body {
    set folder [file join $runs missing-file]
    file delete -force $folder
    file mkdir $folder
    benchrun::guard::judge {on guard_on.txt} $folder 1.8
} -returnCodes error -match glob -result {ngspice wrote no operating point to */guard_on.txt}

test guard-garbled-file {a garbled line in the guard file fails the judgement} -body {
    set folder [file join $runs garbled-file]
    file delete -force $folder
    file mkdir $folder
    benchrun::writeText [file join $folder guard_on.txt] "op1.v(xdut.gn) = 7.3e-01\nop1.v(xdut.gp) = nan\n"
    benchrun::guard::judge {on guard_on.txt} $folder 1.8
} -returnCodes error -result {garbled operating point line "op1.v(xdut.gp) = nan"}

puts "guard.test: the operating point kept by the analysis, read from its op plot"

# Write a guard file of a point as ngspice prints it from a plot, and judge
# it at 1.8 V: ok with the plot, or the error line
proc judged {name plot values {state on}} {
    global runs
    set folder [file join $runs $name]
    file delete -force $folder
    file mkdir $folder
    set file [dict get {on guard_on.txt off guard_off.txt} $state]
    set lines [lmap {key value} $values {format "%s = %s" $plot$key $value}]
    benchrun::writeText [file join $folder $file] "[join $lines \n]\n"
    if {[catch {benchrun::guard::judge [dict create $state $file] $folder 1.8} message]} {
        return $message
    }
    return [list ok [regexp -inline {\((?:op|tran)[0-9]+\)} [lindex $message 0]]]
}

test guard-plot-read {a physical point read from op1 passes and names its plot} -body {
    judged plot-read op1. $physical
} -result {ok (op1)}

test guard-plot-net-inside {a net 0.199 V below vss in the op plot passes} -body {
    judged plot-inside op1. [point v(xdut.gp) -0.199]
} -result {ok (op1)}

test guard-plot-net-outside {a net 0.201 V above vdd in the op plot fails} -body {
    judged plot-outside op1. [point v(rfout) 2.001]
} -result {operating point outside the supplies: rfout at 2.001 V with en high, outside -0.20 to 2.00 V}

test guard-plot-takes-in {a supply taking current in, read from op2 with en low, fails} -body {
    judged plot-takes-in op2. [point i(vdd) 2e-6] off
} -result {operating point with the vdd source taking in 0.002 mA with en low}

test guard-plot-missing {an empty guard file, as ngspice leaves it when the op plot is missing, fails} -body {
    judged plot-missing "" {}
} -result {ngspice printed no operating point to guard_on.txt, so the op plot that it reads is missing}

test guard-plot-current {values printed from the current plot, with no op plot named, fail} -body {
    judged plot-current "" $physical
} -result {v(xdut.gn) in guard_on.txt is not read from an op plot or the first point of a transient}

test guard-plot-other {values printed from an ac plot fail} -body {
    judged plot-other ac1. $physical
} -result {ac1.v(xdut.gn) in guard_on.txt is not read from an op plot or the first point of a transient}

# The wake bench reads the first point of each transient
proc firstPoints {plot values} {
    set points [dict create]
    dict for {key value} $values {
        dict set points "$key\[0\]" $value
    }
    return [judged $plot $plot. $points]
}

test guard-plot-tran-first {the first point of a transient, its operating point, passes} -body {
    firstPoints tran2 $physical
} -result {ok (tran2)}

test guard-plot-tran-later {a later point of a transient fails} -body {
    set points [dict create]
    dict for {key value} $physical {
        dict set points "$key\[5\]" $value
    }
    judged plot-tran-later tran1. $points
} -result {tran1.v(xdut.gn)[5] in guard_on.txt is not read from an op plot or the first point of a transient}

test guard-plot-tran-outside {a first point outside the supplies fails} -body {
    firstPoints tran1 [point v(xdut.gn) 2.5]
} -result {operating point outside the supplies: gn at 2.5 V with en high, outside -0.20 to 2.00 V}

test guard-plot-mixed {a file that mixes two op plots fails} -body {
    set folder [file join $runs plot-mixed]
    file delete -force $folder
    file mkdir $folder
    set lines {}
    dict for {key value} $physical {
        lappend lines "[expr {$key eq "i(vdd)" ? "op2" : "op1"}].$key = $value"
    }
    benchrun::writeText [file join $folder guard_on.txt] "[join $lines \n]\n"
    benchrun::guard::judge {on guard_on.txt} $folder 1.8
} -returnCodes error -result {guard_on.txt mixes the plots op1 and op2}

puts "guard.test: the benches print the guard"

test guard-no-print {a bench that prints no operating point for the guard fails} -body {
    benchrun::guard::wanted "title\n.control\nop\nprint v(rfout)\n.endc\n"
} -returnCodes error -result {the bench prints no operating point to guard_on.txt for the guard}

# Names on a bench's print line to one guard file
proc printed {bench name} {
    set pattern "^\\s*print\\s+(\[^>\]+)>\\s*[string map {. \\.} $name]\\s*$"
    regexp -line -- $pattern $bench -> names
    return [lsort $names]
}

test guard-benches {ac, noise and dc print every guarded net and the supply from an op plot, dc with en low too} -body {
    set expected [lsort [concat $benchrun::guard::nets [list $benchrun::guard::supply]]]
    set result {}
    foreach name {ac noise dc} {
        set bench [benchrun::readText [file join $benchdeck::root benches lna $name.sp]]
        set wanted [benchrun::guard::wanted $bench]
        set plots {}
        foreach file [dict values $wanted] {
            set names [printed $bench $file]
            set plot [lsort -unique [lmap key $names {regsub {\..*$} $key {}}]]
            set nets [lsort [lmap key $names {regsub {^op[0-9]+\.} $key {}}]]
            lappend plots [list $plot [expr {$nets eq $expected}]]
        }
        lappend result $name [dict keys $wanted] $plots
    }
    set result
} -result {ac on {{op1 1}} noise on {{op1 1}} dc {on off} {{op1 1} {op2 1}}}

puts "guard.test: the runner with the guard on stand-ins"

# Run the runner as signoff does on a stand-in and return exit code, output
# and standard error
proc run_stand_in {name bench cells} {
    global runs runner
    set folder [file join $runs $name]
    file delete -force $folder
    file mkdir $folder
    set header [file join $folder header.spice]
    set netlist [file join $folder cells.spice]
    benchrun::writeText $header "[join [benchdeck::header tt 27 1.8] \n]\n"
    benchrun::writeText $netlist "$cells\n"
    set errors [file join $folder stderr.txt]
    set status [catch {
        exec env SIGNOFF_DIR=$folder SIGNOFF_HEADER=$header SIGNOFF_NETLIST=$netlist \
            SIGNOFF_TEMP=27 SIGNOFF_VDD=1.8 SIGNOFF_CORNER=tt \
            [info nameofexecutable] $runner $bench 2> $errors
    } output options]
    set code 0
    if {$status} {
        set code [lindex [dict get $options -errorcode] 2]
        regsub {\n?child process exited abnormally$} $output {} output
    }
    return [list $code $output [string trim [benchrun::readText $errors]]]
}

# An amplifier stand-in with a 100 ohm input and the given extra elements
proc amplifier {args} {
    benchdeck::stand_in "Rin rfin vss 100" "Eout rfout vss rfin vss 5" "Rbias vdd ibias 1k" {*}$args
}

test guard-runner-passes {a stand-in at a physical point gives its figures} -body {
    lassign [run_stand_in passes benches/lna/ac.sp [amplifier]] code output stderr
    puts "  exit $code, stdout: [join [split $output \n] {; }]"
    list $code [llength [split $output \n]] \
        [string match "*run.tcl: operating point with en high (op1): gn 0.000 V*" $stderr]
} -result {0 2 1}

test guard-runner-no-plot {the ac bench without keepopinfo has no op plot, and the run fails with one line} -body {
    set folder [file join $runs no-plot-bench]
    file mkdir $folder
    set bench [benchrun::readText [file join $benchdeck::root benches lna ac.sp]]
    if {![regsub -line {^(\.options klu) keepopinfo$} $bench {\1} bench]} {
        error "ac.sp sets no keepopinfo"
    }
    set path [file join $folder ac.sp]
    benchrun::writeText $path $bench
    lassign [run_stand_in no-plot $path [amplifier]] code output stderr
    set last [lindex [split $stderr \n] end]
    puts "  exit $code, last line: $last"
    list $code $output [string match "run.tcl: ngspice error *op1*" $last]
} -result {1 {} 1}

test guard-runner-net {a net outside the supplies voids the run with one line and no figure} -body {
    lassign [run_stand_in net benches/lna/ac.sp [amplifier "Vpush vcas vss 2.3"]] \
        code output stderr
    set last [lindex [split $stderr \n] end]
    puts "  exit $code, last line: $last"
    list $code $output $last
} -result {1 {} {run.tcl: operating point outside the supplies: vcas at 2.3 V with en high, outside -0.20 to 2.00 V}}

test guard-runner-supply {a supply that takes current in voids the run} -body {
    set cells [benchdeck::stand_in "Rin rfin vss 100" "Eout rfout vss rfin vss 5" \
        "Iback vss vdd 3m"]
    lassign [run_stand_in supply benches/lna/ac.sp $cells] code output stderr
    set last [lindex [split $stderr \n] end]
    puts "  exit $code, last line: $last"
    list $code $output $last
} -result {1 {} {run.tcl: operating point with the vdd source taking in 3 mA with en high}}

test guard-runner-off {a net outside the supplies with en low voids the dc run} -body {
    set cells [benchdeck::stand_in "Rin rfin vss 100" "Rout rfout vss 1k" \
        "Sload vdd vss en vss switch" "Sbias vdd ibias en vss switch" \
        "Eoff vcas vss vdd en -1" ".model switch sw vt=0.9 vh=0.1 ron=1k roff=1e12"]
    lassign [run_stand_in off benches/lna/dc.sp $cells] code output stderr
    set last [lindex [split $stderr \n] end]
    puts "  exit $code, last line: $last"
    list $code $output $last
} -result {1 {} {run.tcl: operating point outside the supplies: vcas at -1.8 V with en low, outside -0.20 to 2.00 V}}

cleanupTests
