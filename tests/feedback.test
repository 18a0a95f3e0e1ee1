# Feedback transform against hand values and the correlation-matrix method

package require tcltest
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path [file join $root lib]
package require danfit

set cases [file join $root tests cases feedback]
set runs [file join $root build tests feedback]
file delete -force $runs
file mkdir $runs

# True when two complex numbers lie within a distance
proc near {z expected {tolerance 1e-9}} {
    return [expr {[danfit::complex::abs [danfit::complex::sub $z $expected]] <= $tolerance}]
}

# True when two numbers agree within a relative tolerance
proc within {x expected {tolerance 1e-9}} {
    return [expr {abs($x - $expected) <= $tolerance * abs($expected)}]
}

# Relative distance of two parameter sets, over F_op - 1, R_n, G_op and B_op
proc apart {a b} {
    set worst 0
    foreach key {rn gop bop} {
        set worst [expr {max($worst, abs([dict get $a $key] - [dict get $b $key]) / abs([dict get $b $key]))}]
    }
    set fa [expr {[dict get $a fop] - 1}]
    set fb [expr {[dict get $b fop] - 1}]
    return [expr {max($worst, abs($fa - $fb) / $fb)}]
}

# Copy the hand-written run folder to a folder of its own
proc runFolder {name} {
    set folder [file join $::runs $name]
    file mkdir $folder
    foreach file {results.csv sparam.csv} {
        file copy -force [file join $::cases $file] $folder
    }
    return $folder
}

# Run the command line, and return the exit code and the last danfit line
proc command {args} {
    set code [catch {exec tclsh [file join $::root bin danfit] {*}$args 2>@1} message]
    set lines [lsearch -all -inline -regexp [split $message \n] {^danfit: }]
    return [list $code [lindex $lines end]]
}

# The hand case of the design notes: Z11 100, Z12 10, Z21 400, Z22 500 ohm,
# a noiseless series element of Z_f = j300 ohm, and R_n 10 ohm, G_n1 1 mS,
# Y_gamma 2 + 1j mS
set handZ {{100 0} {10 0} {400 0} {500 0}}
set handNoise {rn 10.0 gn1 1e-3 ggamma 2e-3 bgamma 1e-3}
set handNetwork [dict create position series elements {} value {0.0 300.0}]

# M1 at its bias, from the hand-written run folder
set m1 [danfit::feedback::readRun $cases]
set mosNoise [danfit::fit::uncorrelated [dict get $m1 parameters]]
set mosS [dict get $m1 s]

puts "feedback.test: the X matrix, the correlation-matrix method, hand cases and bad input"

test feedback-hand-x {X of the hand case: 1, (108 + 144j) ohm, 0 and 0.64 - 0.48j} -body {
    set x [danfit::feedback::xMatrix $handZ [danfit::feedback::fourPort series {0.0 300.0}]]
    puts "  X = [danfit::twoport::format $x]"
    lassign $x x11 x12 x21 x22
    list [near $x11 {1 0}] [near $x12 {108 144} 1e-9] [near $x21 {0 0}] [near $x22 {0.64 -0.48}]
} -result {1 1 1 1}

test feedback-hand-parameters {R'_n 45.46 ohm, Y'_gamma (0.0176 - 0.1544j) / 45.46 S, G'_n1 0.140783 mS} -body {
    set x [danfit::feedback::xMatrix $handZ [danfit::feedback::fourPort series {0.0 300.0}]]
    set u [danfit::feedback::throughX $handNoise $x]
    puts [format "  R'_n %.6f ohm, Y'_gamma %.6e%+.6ej S, G'_n1 %.6e S" [dict get $u rn] \
        [dict get $u ggamma] [dict get $u bgamma] [dict get $u gn1]]
    list [within [dict get $u rn] 45.46] \
        [near [list [dict get $u ggamma] [dict get $u bgamma]] [list [expr {0.0176 / 45.46}] [expr {-0.1544 / 45.46}]] 1e-12] \
        [within [dict get $u gn1] [expr {6.72e-4 - 0.02414912 / 45.46}]]
} -result {1 1 1}

test feedback-hand-sign {X12 with its sign swapped misses the hand R'_n by far more than the tolerance} -body {
    set x [danfit::feedback::xMatrix $handZ [danfit::feedback::fourPort series {0.0 300.0}]]
    lassign $x x11 x12 x21 x22
    set swapped [list $x11 [danfit::complex::scale $x12 -1] $x21 $x22]
    set u [danfit::feedback::throughX $handNoise $swapped]
    puts [format "  R'_n with -X12: %.4f ohm against 45.46" [dict get $u rn]]
    within [dict get $u rn] 45.46 1e-3
} -result 0

test feedback-hand-methods {the correlation-matrix method gives the hand case too} -body {
    set s [danfit::twoport::z2s $handZ]
    set byX [danfit::feedback::byX $handNoise $s $handNetwork 290.0]
    set byC [danfit::feedback::byCorrelation $handNoise $s $handNetwork 290.0]
    set expected [danfit::fit::correlated [dict create rn 45.46 gn1 [expr {6.72e-4 - 0.02414912 / 45.46}] \
        ggamma [expr {0.0176 / 45.46}] bgamma [expr {-0.1544 / 45.46}]]]
    list [expr {[apart [dict get $byX params] $expected] < 1e-9}] \
        [expr {[apart [dict get $byC params] $expected] < 1e-9}]
} -result {1 1}

# Shunt R of 1 kohm on a noiseless two-port, Y11 1j mS, Y12 0, Y21 50 mS,
# Y22 1 mS, at 290 K: R'_n = 1 / (R |Y21 - 1/R|^2), Y'_gamma = Y11 + Y21, G'_n1 = 0
set lossyY {{0 1e-3} {0 0} {50e-3 0} {1e-3 0}}
set quiet {rn 0.0 gn1 0.0 ggamma 0.0 bgamma 0.0}
set lossyRn [expr {1.0 / (1000 * 0.049 * 0.049)}]

test feedback-hand-lossy {shunt R on a noiseless two-port: R_n 0.416493 ohm, Y_op 50 - 1j mS, F_op 1 + 4 R_n 50 mS} -body {
    set s [danfit::twoport::y2s $lossyY]
    set network [danfit::feedback::network shunt {{r 1000}} 915e6]
    set result {}
    foreach method {byX byCorrelation} {
        set params [dict get [danfit::feedback::$method $quiet $s $network 290.0] params]
        puts [format "  %s: F_op %.7f, R_n %.6f ohm, G_op %.6f mS, B_op %.6f mS" $method \
            [dict get $params fop] [dict get $params rn] [expr {1e3 * [dict get $params gop]}] \
            [expr {1e3 * [dict get $params bop]}]]
        lappend result [within [dict get $params rn] $lossyRn] [within [dict get $params gop] 0.05] \
            [within [dict get $params bop] -1e-3] [within [dict get $params fop] [expr {1 + 4 * $lossyRn * 0.05}]]
    }
    set result
} -result {1 1 1 1 1 1 1 1}

test feedback-hand-lossy-temperature {the resistor's noise follows the circuit temperature: R_n at 580 K is twice that at 290 K} -body {
    set s [danfit::twoport::y2s $lossyY]
    set network [danfit::feedback::network shunt {{r 1000}} 915e6]
    set cold [dict get [danfit::feedback::byX $quiet $s $network 290.0] params rn]
    set hot [dict get [danfit::feedback::byX $quiet $s $network 580.0] params rn]
    within [expr {$hot / $cold}] 2.0
} -result 1

test feedback-hand-series-r {series R on a noiseless two-port adds R (T / T0) to R_n when Z21 is large} -body {
    # E_n of a lead resistor referred to the input is e_r (1 - Z'11 / Z'21)
    set z {{20 -500} {20 0} {20000 0} {300 0}}
    set s [danfit::twoport::z2s $z]
    set network [danfit::feedback::network series {{r 5}} 915e6]
    set rn [dict get [danfit::feedback::byX $quiet $s $network 290.0] params rn]
    set expected [expr {5 * [danfit::complex::abs2 [danfit::complex::sub {1 0} \
        [danfit::complex::div {25 -500} {20005 0}]]]}]
    puts [format "  R_n %.6f ohm, by hand %.6f ohm" $rn $expected]
    within $rn $expected
} -result 1

# Elements of both positions and both senses of reactance
set networks {
    series {{l 1e-9}} series {{l 5e-9}} series {{c 2e-12}} series {{r 5} {l 2e-9}}
    series {{r 20}} shunt {{c 50e-15}} shunt {{l 100e-9}} shunt {{r 800}}
    shunt {{r 800} {c 20e-15}} shunt {{r 2000} {l 40e-9}}
}

test feedback-methods {X matrix and correlation matrices agree at every element, on two devices} -body {
    set devices [list hand $handNoise [danfit::twoport::z2s $handZ] m1 $mosNoise $mosS]
    set worst 0
    foreach {name u s} $devices {
        foreach {position elements} $networks {
            set network [danfit::feedback::network $position $elements 915e6]
            set a [danfit::feedback::byX $u $s $network 300.15]
            set b [danfit::feedback::byCorrelation $u $s $network 300.15]
            set distance [expr {max([apart [dict get $a params] [dict get $b params]],
                [danfit::twoport::difference [dict get $a s] [dict get $b s]])}]
            set worst [expr {max($worst, $distance)}]
        }
    }
    puts [format "  largest relative difference %.2e over %d cases" $worst [llength $networks]]
    expr {$worst < 1e-9}
} -result 1

test feedback-methods-move {each element moves the parameters, so the agreement is not of two copies of the input} -body {
    set s $mosS
    set before [danfit::fit::correlated $mosNoise]
    set least 1
    foreach {position elements} $networks {
        set after [dict get [danfit::feedback::byX $mosNoise $s \
            [danfit::feedback::network $position $elements 915e6] 300.15] params]
        set least [expr {min($least, [apart $after $before])}]
    }
    puts [format "  least move %.2e" $least]
    expr {$least > 1e-4}
} -result 1

test feedback-s-series {S after a series element is Z + Z_f J} -body {
    set s $mosS
    set network [danfit::feedback::network series {{l 2e-9} {r 3}} 915e6]
    set after [dict get [danfit::feedback::byX $mosNoise $s $network 300.15] s]
    set zf [list 3.0 [expr {2 * acos(-1) * 915e6 * 2e-9}]]
    set expected [danfit::twoport::z2s [danfit::twoport::add [danfit::twoport::s2z $s] \
        [list $zf $zf $zf $zf]]]
    expr {[danfit::twoport::difference $after $expected] < 1e-12}
} -result 1

test feedback-s-shunt {S after a shunt element is Y + Y_f K} -body {
    set s $mosS
    set network [danfit::feedback::network shunt {{c 30e-15}} 915e6]
    set after [dict get [danfit::feedback::byX $mosNoise $s $network 300.15] s]
    set yf [list 0.0 [expr {2 * acos(-1) * 915e6 * 30e-15}]]
    set minus [danfit::complex::scale $yf -1]
    set expected [danfit::twoport::y2s [danfit::twoport::add [danfit::twoport::s2y $s] \
        [list $yf $minus $minus $yf]]]
    expr {[danfit::twoport::difference $after $expected] < 1e-12}
} -result 1

test feedback-network {series impedances add, shunt admittances add} -body {
    set omega [expr {2 * acos(-1) * 1e9}]
    set series [dict get [danfit::feedback::network series {{l 1e-9} {c 1e-12} {r 2}} 1e9] value]
    set shunt [dict get [danfit::feedback::network shunt {{r 500} {c 1e-12}} 1e9] value]
    list [near $series [list 2.0 [expr {$omega * 1e-9 - 1 / ($omega * 1e-12)}]]] \
        [near $shunt [list 2e-3 [expr {$omega * 1e-12}]]]
} -result {1 1}

test feedback-network-open {shunt L and C at resonance leave no element and fail} -body {
    set omega [expr {2 * acos(-1) * 1e9}]
    danfit::feedback::network shunt [list {l 1e-9} [list c [expr {1 / ($omega * $omega * 1e-9)}]]] 1e9
} -returnCodes error -match glob -result {*resonate to an open circuit*}

# The sweep on M1, whose closest approach is near 2.5 nH
set sweepRun $m1

test feedback-sweep-refined {the refined L_s lies between the grid neighbours and beats every grid point} -body {
    set sweep [danfit::feedback::sweep $sweepRun {} {0 10e-9 11} 0]
    set grid [lsort -real [lmap row [dict get $sweep rows] {lindex $row 1}]]
    set best [lsearch -exact -real [lmap row [dict get $sweep rows] {lindex $row 1}] [lindex $grid 0]]
    set low [lindex [dict get $sweep rows] [expr {$best - 1}] 0]
    set high [lindex [dict get $sweep rows] [expr {$best + 1}] 0]
    puts [format "  L_s %.4f nH, distance %.5f, grid least %.5f" [expr {1e9 * [dict get $sweep inductance]}] \
        [dict get $sweep distance] [lindex $grid 0]]
    list [expr {[dict get $sweep distance] <= [lindex $grid 0]}] \
        [expr {[dict get $sweep inductance] > $low && [dict get $sweep inductance] < $high}] \
        [dict get $sweep edge]
} -result {1 1 0}

test feedback-sweep-grids {two grids give the same L_s within their refinement} -body {
    set coarse [danfit::feedback::sweep $sweepRun {} {0 10e-9 6} 0]
    set fine [danfit::feedback::sweep $sweepRun {} {1e-9 4e-9 31} 0]
    within [dict get $coarse inductance] [dict get $fine inductance] 1e-6
} -result 1

test feedback-sweep-edges {a range below the minimum ends at its top, one above it at its bottom, both marked} -body {
    set below [danfit::feedback::sweep $sweepRun {} {0 1e-9 5} 0]
    set above [danfit::feedback::sweep $sweepRun {} {6e-9 9e-9 5} 0]
    list [dict get $below edge] [expr {[dict get $below inductance] > 0.75e-9}] \
        [dict get $above edge] [expr {[dict get $above inductance] < 6.75e-9}]
} -result {1 1 1 1}

test feedback-sweep-other {a fixed series R shifts the swept distance} -body {
    set plain [danfit::feedback::sweep $sweepRun {} {0 10e-9 11} 0]
    set lossy [danfit::feedback::sweep $sweepRun {{r 10}} {0 10e-9 11} 0]
    expr {[dict get $lossy distance] != [dict get $plain distance]}
} -result 1

test feedback-command {the command writes a folder that circles reads} -body {
    set folder [runFolder command]
    set out [file join $runs command_fb]
    lassign [command feedback -from $folder -series-l 1n -out $out] code line
    lassign [command circles -from $out] circlesCode circlesLine
    set row [lindex [danfit::circles::readCsv [file join $out results.csv] {method fop} {fop}] 0]
    list $code [file exists [file join $out feedback.csv]] [dict get $row method] $circlesCode \
        [file exists [file join $out smith.png]]
} -result {0 1 transformed 0 1}

test feedback-command-values {the folder holds the transformed parameters and S} -body {
    set folder [runFolder values]
    set out [file join $runs values_fb]
    command feedback -from $folder -shunt-r 2k -out $out
    set run [danfit::feedback::readRun $folder]
    set expected [danfit::feedback::through $run shunt {{r 2000}}]
    set written [danfit::feedback::readRun $out]
    list [expr {[apart [dict get $written parameters] [dict get $expected params]] < 1e-8}] \
        [expr {[danfit::twoport::difference [dict get $written s] [dict get $expected s]] < 1e-8}]
} -result {1 1}

test feedback-command-sweep {the sweep writes sweep.csv and reports at the closest L_s} -body {
    set folder [runFolder sweep]
    set out [file join $runs sweep_fb]
    lassign [command feedback -from $folder -sweep-series-l 0 2n 9 -out $out] code line
    set lines [split [string trim [read [set channel [open [file join $out sweep.csv]]]]] \n]
    close $channel
    list $code [llength $lines] [string match "# refined,*" [lindex $lines end]]
} -result {0 11 1}

# Bad input: one line, a non-zero exit and no result folder
set bad {
    no-value      {-series-l}                      {missing value for -series-l}
    garbled       {-series-l 1x}                   {-series-l "1x" is not a number}
    negative-l    {-series-l -1n}                  {-series-l must be a positive inductance, not "-1n"}
    zero-l        {-shunt-l 0}                     {-shunt-l must be a positive inductance, not "0"}
    zero-c        {-series-c 0}                    {-series-c must be a positive capacitance, not "0"}
    zero-r        {-shunt-r 0}                     {-shunt-r must be a positive resistance, not "0"}
    mixed         {-series-l 1n -shunt-r 800}      {series and shunt elements cannot be mixed*}
    mixed-sweep   {-shunt-c 10f -sweep-series-l 0 1n 5} {series and shunt elements cannot be mixed*}
    none          {}                               {no feedback element*}
    sweep-steps   {-sweep-series-l 0 1n 2}         {-sweep-series-l STEPS must be a whole number of at least 3}
    sweep-order   {-sweep-series-l 2n 1n 5}        {-sweep-series-l needs 0 <= FROM < TO}
    sweep-short   {-sweep-series-l 0 1n}           {missing value for -sweep-series-l}
    unknown       {-series-x 1n}                   {unknown setting "series-x"}
}
foreach {name arguments message} $bad {
    test feedback-bad-$name "bad input ($name) fails with one line and no folder" -body {
        set folder [runFolder bad_$name]
        set out [file join $runs bad_${name}_fb]
        set code [catch {exec tclsh [file join $root bin danfit] feedback -from $folder {*}$arguments \
            -out $out 2>@1} output]
        set lines [lsearch -all -inline -not -exact [split [string trim $output] \n] \
            "child process exited abnormally"]
        list $code [llength $lines] [string match "danfit: $message" [lindex $lines 0]] [file exists $out]
    } -result {1 1 1 0}
}

test feedback-bad-folder {a missing run folder fails} -body {
    command feedback -from [file join $runs nowhere] -series-l 1n
} -result [list 1 "danfit: no run folder [file join $runs nowhere]"]

test feedback-bad-results {a run folder without results.csv fails} -body {
    set folder [file join $runs empty]
    file mkdir $folder
    lassign [command feedback -from $folder -series-l 1n -out [file join $runs empty_fb]] code line
    list $code $line [file exists [file join $runs empty_fb]]
} -result [list 1 "danfit: no results.csv in [file join $runs empty]" 0]

test feedback-bad-sparam {a run folder without sparam.csv fails} -body {
    set folder [runFolder nosparam]
    file delete [file join $folder sparam.csv]
    lassign [command feedback -from $folder -series-l 1n -out [file join $runs nosparam_fb]] code line
    list $code $line [file exists [file join $runs nosparam_fb]]
} -result [list 1 "danfit: no sparam.csv in [file join $runs nosparam]" 0]

test feedback-bad-garbled {a garbled results.csv fails} -body {
    set folder [runFolder garbled]
    set channel [open [file join $folder results.csv] a]
    puts $channel "nfet_01v8,10,0.15,4"
    close $channel
    lassign [command feedback -from $folder -series-l 1n -out [file join $runs garbled_fb]] code line
    list $code [string match "danfit: garbled line * of *results.csv" $line] [file exists [file join $runs garbled_fb]]
} -result {1 1 0}

# Bad input of the extraction's new options, caught before ngspice runs
set subckt [file join $root tests cases fbproof m1_shunt.spice]
set badExtract [list \
    missing-file [list -subckt [file join $runs none.spice] m1_shunt_c] "no subcircuit file [file join $runs none.spice]" \
    missing-name [list -subckt $subckt m1_nothing] "no subcircuit m1_nothing in $subckt or the files it includes" \
    one-value [list -subckt $subckt] "missing value for -subckt" \
    source-zero [list -w 10 -id 1m -source-l 0] "-source-l must be a positive inductance" \
    source-negative [list -w 10 -id 1m -source-l -1n] "-source-l must be a positive inductance" \
    source-garbled [list -w 10 -id 1m -source-l 1q] {-source-l "1q" is not a number} \
    kit-nokit [list -device nokit -w 10 -id 1m] "unknown device \"nokit\": use nfet_01v8 or pfet_01v8" \
    subckt-width [list -subckt $subckt m1_shunt_c -w 300] "-w applies to a kit device, not to a subcircuit"]
foreach {name arguments message} $badExtract {
    test feedback-extract-$name "extract with bad input ($name) fails with one line and no folder" -body {
        set out [file join $runs extract_$name]
        set code [catch {exec tclsh [file join $root bin danfit] extract {*}$arguments -out $out 2>@1} output]
        set lines [lsearch -all -inline -not -exact [split [string trim $output] \n] \
            "child process exited abnormally"]
        list $code [llength $lines] [lindex $lines 0] [file exists $out] [file exists $out.partial]
    } -result [list 1 1 "danfit: $message" 0 0]
}

test feedback-extract-ports {a subcircuit without three ports fails} -body {
    set path [file join $runs two.spice]
    set channel [open $path w]
    puts $channel ".subckt two a b\nR1 a b 1k\n.ends"
    close $channel
    danfit::extract::settings [list subckt [list $path two]]
} -returnCodes error -result "subcircuit two in [file join $runs two.spice] has 2 ports, not gate, drain and source"

# Write a file in the run folder and return its path
proc writeCase {name text} {
    set path [file join $::runs $name]
    set channel [open $path w]
    puts $channel $text
    close $channel
    return $path
}

test feedback-extract-header-forms {ports after params:, on continuation lines, or in an included file are found} -body {
    set params [writeCase params.spice ".subckt three g d s params: t=2\nR1 g d 1k\n.ends"]
    set joined [writeCase joined.spice ".subckt three g\n+ d s\nR1 g d 1k\n.ends"]
    writeCase inner.spice ".subckt three g d s\nR1 g d 1k\n.ends"
    set outer [writeCase outer.spice "* outer\n.include inner.spice"]
    set loop [writeCase loop.spice ".include loop.spice"]
    list [dict get [danfit::extract::part [list $params three]] name] \
        [dict get [danfit::extract::part [list $joined three]] name] \
        [dict get [danfit::extract::part [list $outer three]] name] \
        [catch {danfit::extract::part [list $loop three]} message] $message
} -result [list three three three 1 "no subcircuit three in [file join $runs loop.spice] or the files it includes"]

test feedback-extract-subckt-deck {the deck includes the subcircuit and puts gate, drain and source on its ports, source through L_s} -body {
    set settings [danfit::extract::settings [list subckt [list $subckt m1_shunt_c] id 2.8m \
        source-l 1n out [file join $runs deck]]]
    set netlist [danfit::extract::netlist $settings]
    list [expr {[string first ".include \"$subckt\"" $netlist] >= 0}] \
        [regexp {\nXdut_intrinsic g_intrinsic d_intrinsic sdut_intrinsic m1_shunt_c\n} $netlist] \
        [regexp {\nLsrcdut_intrinsic sdut_intrinsic 0 1e-09\n} $netlist] \
        [regexp {\nXsp gsp dsp ssp m1_shunt_c\n} $netlist]
} -result {1 1 1 1}

test feedback-extract-kit-deck {a kit device with L_s has its source and body on the inductor} -body {
    set settings [danfit::extract::settings [list w 10 nf 4 id 1m source-l 2n out [file join $runs kitdeck]]]
    set netlist [danfit::extract::netlist $settings]
    list [regexp {\nXdut_intrinsic d_intrinsic g_intrinsic sdut_intrinsic sdut_intrinsic sky130_fd_pr__nfet_01v8 } $netlist] \
        [regexp {\nLsrcdut_intrinsic sdut_intrinsic 0 2e-09\n} $netlist]
} -result {1 1}

test feedback-extract-unbiased {a subcircuit without -id has no bias stage and 0 V on its drain} -body {
    set settings [danfit::extract::settings [list subckt [list $subckt m1_shunt_c] out [file join $runs nobias]]]
    set deck [danfit::extract::deck $settings]
    list [danfit::extract::unbiased $settings] [regexp {\nVd dbias 0 0\n} $deck] \
        [expr {[string first "dc vg" $deck] < 0}]
} -result {1 1 1}

cleanupTests
