# Extraction: bias, grid edges and bad input

package require tcltest
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path [file join $root lib]
package require danfit

set runs [file join $root build tests extract]
file delete -force $runs
file mkdir $runs

# A 10 um nfet at 100 uA and 85 C, without gate resistance, with one direct
# run from 50 ohm
set small [list w 10 nf 4 id 100u rg 0 temp 85 quiet 1 \
    check [file join $root tests cases extract fifty.txt]]

# Run the command line and return its exit code, stderr lines and folder state
proc command {out args} {
    set code [catch {exec tclsh [file join $::root bin danfit] extract {*}$args -out $out 2>@1} message]
    set lines [lsearch -all -inline -regexp [split $message \n] {^danfit: }]
    return [list $code [llength $lines] [lindex $lines end] [file exists $out]]
}

puts "extract.test: a 10 um nfet at 100 uA, tt, 85 C"
set result [danfit::extract::run [dict merge $small [list out [file join $runs small]]]]
set log [file join $runs small ngspice.log]

test extract-small-gop {G_op of a 10 um device lies below 0.01 mS and is found inside the grid} -body {
    set reference [dict get $result intrinsic reference]
    puts [format "  G_op %.4f mS, B_op %.4f mS, F_op %.5f, R_n %.1f ohm, extension %s" \
        [expr {1e3 * [dict get $reference gop]}] [expr {1e3 * [dict get $reference bop]}] \
        [dict get $reference fop] [dict get $reference rn] [dict get $result intrinsic grid extension]]
    list [expr {[dict get $reference gop] < 0.01e-3}] [expr {[dict get $reference gop] > 0}] \
        [dict get $result intrinsic grid inside]
} -result {1 1 1}

test extract-small-bias {the bias lies within 0.1% of the requested current} -body {
    set error [dict get $result bias error]
    puts [format "  I_D off by %.2e" $error]
    expr {abs($error) < 1e-3}
} -result 1

test extract-small-fits {the reference and linear fits agree and both fit the grid} -body {
    set reference [dict get $result intrinsic reference]
    set linear [dict get $result intrinsic linear]
    set spread 0
    foreach key {fop rn gop bop} {
        set spread [expr {max($spread, abs([dict get $linear $key] / [dict get $reference $key] - 1))}]
    }
    puts [format "  largest relative difference %.2e, residuals %.2e and %.2e dB" $spread \
        [dict get $reference residual_db] [dict get $linear residual_db]]
    list [expr {$spread < 1e-4}] [expr {[dict get $reference residual_db] < 1e-3}] \
        [expr {[dict get $linear residual_db] < 1e-3}]
} -result {1 1 1}

# A deck of the 10 um nfet from 50 ohm whose source resistor is put at
# 290 K by a literal dtemp, and whose F is the plain ratio of output noise
proc literalDeck {vgs} {
    return [join [list "10 um nfet from a 290 K source" \
        {*}[danfit::kit::section tt] ".temp 85" \
        "Vg g 0 [format %.12g $vgs]" "Vd d 0 0.9" \
        "Xm dx gx 0 0 sky130_fd_pr__nfet_01v8 w=10 l=0.15 nf=4" \
        "Lg g gx 1" "Ld d dx 1" "Cin in gx 1e-6" "Cout dx out 1e-6" "Rl out 0 50 noisy=0" \
        "Is 0 in dc 0 ac 1" "Rs in 0 50 dtemp=-68.15" \
        ".control" "set numdgt=12" "noise v(out) is lin 1 915e6 915e6 1" "setplot noise1" \
        "let literal_f = onoise_spectrum^2 / onoise_rs^2" "print literal_f" ".endc" ".end" ""] \n]
}

test extract-source-temperature {F from 50 ohm at 85 C: the share referred to 290 K equals a literal dtemp run} -body {
    set output [danfit::session::run [file join $runs literal] [literalDeck [dict get $result bias vgs]]]
    set literal [danfit::session::get [danfit::session::values $output] literal_f]
    set referred [dict get [lindex [dict get $result intrinsic check] 0] direct]
    puts [format "  F referred %.8f, F with dtemp %.8f" $referred $literal]
    expr {abs($referred / $literal - 1) < 1e-6}
} -result 1

test extract-pfet {a pfet is biased with negative gate and drain voltages} -body {
    set pfet [danfit::extract::run [list device pfet_01v8 w 10 nf 4 id 100u rg 0 quiet 1 \
        out [file join $runs pfet]]]
    set bias [dict get $pfet bias]
    set reference [dict get $pfet intrinsic reference]
    puts [format "  V_GS %.4f V, V_DS %.3f V, I_D off by %.1e, G_op %.4f mS, F_op %.5f" \
        [dict get $bias vgs] [dict get $bias vds] [dict get $bias error] \
        [expr {1e3 * [dict get $reference gop]}] [dict get $reference fop]]
    list [expr {[dict get $bias vgs] < 0}] [format %.3f [dict get $bias vds]] \
        [expr {abs([dict get $bias error]) < 1e-3}] [dict get $pfet intrinsic grid inside]
} -result {1 -0.900 1 1}

# Narrow the coarse pass's top so that G_op of the 10 um device lies above it
proc narrowed {top body} {
    set saved $::danfit::grid::gTop
    set ::danfit::grid::gTop $top
    set code [catch {uplevel 1 $body} message options]
    set ::danfit::grid::gTop $saved
    return -options $options $message
}

test extract-edge-extended {a minimum past the high G_s edge is found by the one extension} -body {
    narrowed 1e-5 {
        set extended [danfit::extract::run [dict merge $small [list out [file join $runs extended]]]]
    }
    set reference [dict get $extended intrinsic reference]
    puts [format "  extension %s, G_op %.4f mS" [dict get $extended intrinsic grid extension] \
        [expr {1e3 * [dict get $reference gop]}]]
    list [dict get $extended intrinsic grid extension] \
        [expr {abs([dict get $reference gop] / [dict get $result intrinsic reference gop] - 1) < 1e-4}]
} -result {{high G_s} 1}

test extract-edge-fails {a minimum still on an edge after the extension fails with one line} -body {
    narrowed 1e-7 {
        danfit::extract::run [dict merge $small [list out [file join $runs edge]]]
    }
} -returnCodes error -match glob -result {the least F lies on the high G_s edge of the grid after one extension*}

test extract-edge-no-result {the failed run leaves no result folder} -body {
    file exists [file join $runs edge]
} -result 0

# Values of the good run's log, for the garbled-output cases
set channel [open $log]
set text [read $channel]
close $channel

test extract-output-missing {a missing grid line fails} -body {
    set values [danfit::session::values [regsub -line {^intrinsic_fine_f_40 = .*$} $text ""]]
    danfit::grid::read $values intrinsic
} -returnCodes error -result {ngspice printed no "intrinsic_fine_f_40" line}

test extract-output-garbled {a garbled grid line fails} -body {
    set values [danfit::session::values [regsub -line {^(intrinsic_coarse_f_7 = ).*$} $text {\1nan}]]
    danfit::grid::read $values intrinsic
} -returnCodes error -result {ngspice printed a garbled "intrinsic_coarse_f_7 = nan" line}

test extract-output-bias {a missing bias line fails} -body {
    set values [danfit::session::values [regsub -line {^bias_gm = .*$} $text ""]]
    danfit::bias::read $values [danfit::extract::settings $small]
} -returnCodes error -result {ngspice printed no "bias_gm" line}

test extract-output-fatal {an ngspice error line fails the run} -body {
    danfit::session::check "No. of Data Rows : 1\nError: no such vector onoise_rs\n" ngspice.log
} -returnCodes error -result {ngspice: Error: no such vector onoise_rs (see ngspice.log)}

# Bias values with a chosen operating-point current
proc biasValues {current} {
    set values [danfit::session::values $::text]
    dict set values bias_id $current
    return $values
}

test extract-bias-limit {an operating point 0.09% off passes and 0.11% off fails} -body {
    set settings [danfit::extract::settings $small]
    set id [dict get $settings id]
    set near [dict get [danfit::bias::read [biasValues [expr {$id * 1.0009}]] $settings] error]
    set far [catch {danfit::bias::read [biasValues [expr {$id * 0.9989}]] $settings} message]
    list [format %.4f [expr {100 * $near}]] $far $message
} -result {0.0900 1 {operating point at 99.89 uA, -0.110% off 100 uA}}

test extract-session-error {ngspice's own error in a deck fails with one line} -body {
    danfit::session::run [file join $runs broken] "broken deck\nX1 a b nokit_subckt\n.end\n"
} -returnCodes error -match glob -result {ngspice: *}

puts "extract.test: bad input on the command line"

test extract-bad-device {an unknown device fails with one line and no result} -body {
    command [file join $runs bad1] -device nokit_nfet -w 10 -id 1m
} -result {1 1 {danfit: unknown device "nokit_nfet": use nfet_01v8 or pfet_01v8} 0}

test extract-bad-bin {a width off the kit's bins fails} -body {
    command [file join $runs bad2] -w 0.3 -id 1m
} -result {1 1 {danfit: finger width 0.3 um (W 0.3 um over 1 finger) of nfet_01v8 at L 0.15 um is off the kit's bins (W/nf from 0.42 to 1010 um at that L)} 0}

test extract-bad-length {a length off the kit's bins fails} -body {
    command [file join $runs bad3] -w 10 -l 0.1 -id 1m
} -result {1 1 {danfit: L 0.1 um of nfet_01v8 is off every bin of the kit} 0}

test extract-bad-corner {an unknown corner fails} -body {
    command [file join $runs bad4] -w 10 -id 1m -corner nokit
} -result {1 1 {danfit: unknown corner "nokit": use one of tt, ss, ff, sf, fs} 0}

test extract-bad-number {a garbled number fails} -body {
    command [file join $runs bad5] -w 10 -id 1mA
} -result {1 1 {danfit: -id "1mA" is not a number} 0}

test extract-bad-option {an unknown option fails} -body {
    command [file join $runs bad6] -w 10 -id 1m -width 3
} -result {1 1 {danfit: unknown setting "width"} 0}

test extract-unreachable {a current that no gate voltage reaches fails after the sweep} -body {
    command [file join $runs bad7] -w 10 -nf 4 -id 50m -rg 0
} -match glob -result {1 3 {danfit: no gate voltage reaches 50 mA: at most * mA at |V_GS| = 1.8 V} 0}

test extract-no-ngspice {a missing ngspice fails with one line} -body {
    set saved $::env(PATH)
    set ::env(PATH) /nonexistent
    set code [catch {exec [info nameofexecutable] [file join $root bin danfit] extract -w 10 -id 1m \
        -out [file join $runs bad8] 2>@1} message]
    set ::env(PATH) $saved
    list $code [lindex [lsearch -all -inline -regexp [split $message \n] {^danfit: }] end]
} -result {1 {danfit: ngspice is not on PATH}}

cleanupTests
