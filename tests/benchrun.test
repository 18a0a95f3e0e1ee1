# Wire noise share and the bench runner as a command

package require tcltest
namespace import ::tcltest::*
source [file join [file dirname [file normalize [info script]]] benchdeck.tcl]
source [file join $benchdeck::root benches lna run.tcl]

set runs [file join $benchdeck::root build tests benchrun]
set runner [file join $benchdeck::root benches lna run.tcl]

# Noise terms as print all writes them, 5 nV at the output in all
set terms [join {
    "frequency = 9.150000e+08"
    "inoise_spectrum = 1.000000e-09"
    "onoise.m.xdut.x4.msky130_fd_pr__nfet_01v8 = 3.000000e-09"
    "onoise.m.xdut.x4.msky130_fd_pr__nfet_01v8.id = 3.000000e-09"
    "onoise_r.xdut.rw1 = 1.000000e-09"
    "onoise_r.xdut.rw1_1overf = 0.000000e+00"
    "onoise_r.xdut.rw1_thermal = 1.000000e-09"
    "onoise_r.xdut.rw2 = 2.000000e-09"
    "onoise_r.xdut.rw2_1overf = 0.000000e+00"
    "onoise_r.xdut.rw2_thermal = 2.000000e-09"
    "onoise_r.xdut.rw3 = 5.000000e-10"
    "onoise_r.xdut.rw3_thermal = 5.000000e-10"
    "onoise_r.xdut.x389.rend1 = 1.000000e-09"
    "onoise_rs = 3.000000e-09"
    "onoise_spectrum = 5.000000e-09"
} \n]

# An extracted netlist with three wire resistors on two nets
set extracted [join {
    ".subckt lna vdd vss rfin rfout en fc ibias"
    "X4 rfout__label7xt187 gn__label0xt94 vss__label6xt177 vss__label6xt176 sky130_fd_pr__nfet_01v8 w=2.5 l=0.15"
    "Rw1 vss vss__label6xn2 14.5329"
    "Rw2 gn gn__label0xn52 1245.73"
    "Rw3 vss__label6xt1 vss__label6xt2 3.2"
    ".ends"
} \n]

# Replace or drop one line of a text
proc without_line {text old {new ""}} {
    set lines [split $text \n]
    set index [lsearch -exact $lines $old]
    if {$index < 0} {
        error "line not in the text: $old"
    }
    if {$new eq ""} {
        return [join [lreplace $lines $index $index] \n]
    }
    return [join [lreplace $lines $index $index $new] \n]
}

puts "benchrun.test: wire share on noise terms written into the test"

test wire-share-hand {three wire resistors give (1 + 4 + 0.25) / 25 of the output noise} -body {
    set folder [file join $runs hand]
    file mkdir $folder
    set figures [benchrun::wireFigures $terms $extracted $folder]
    set channel [open [file join $folder wire_share.txt]]
    set breakdown [split [string trim [read $channel]] \n]
    close $channel
    list [benchdeck::agree [dict get $figures wire_share] 0.21 1e-9] \
        [lindex $breakdown 0] \
        [lindex $breakdown 1 0] [benchdeck::agree [lindex $breakdown 1 1] 0.16 1e-6] \
        [lindex $breakdown 2 0] [benchdeck::agree [lindex $breakdown 2 1] 0.05 1e-6]
} -errorOutput {*gn*16.00%*vss*5.00%*} -match glob -result {1 {net share} gn 1 vss 1}

test wire-share-no-spectrum {noise terms without onoise_spectrum fail} -body {
    benchrun::wireFigures [without_line $terms "onoise_spectrum = 5.000000e-09"] \
        $extracted [file join $runs hand]
} -returnCodes error -result {the noise terms hold no onoise_spectrum}

test wire-share-garbled {a garbled noise term line fails} -body {
    benchrun::wireFigures [without_line $terms "onoise_r.xdut.rw2 = 2.000000e-09" \
        "onoise_r.xdut.rw2 = 2.0.0e-09"] $extracted [file join $runs hand]
} -returnCodes error -result {garbled noise term line "onoise_r.xdut.rw2 = 2.0.0e-09"}

test wire-share-missing-term {a wire resistor of the netlist without a noise term fails} -body {
    benchrun::wireFigures [without_line $terms "onoise_r.xdut.rw3 = 5.000000e-10"] \
        $extracted [file join $runs hand]
} -returnCodes error -result {1 of 3 wire resistors have no noise term (first rw3)}

test wire-share-no-wires {a netlist without Rw gives no wire_share and says why} -body {
    set schematic [without_line [without_line [without_line $extracted \
        "Rw1 vss vss__label6xn2 14.5329"] "Rw2 gn gn__label0xn52 1245.73"] \
        "Rw3 vss__label6xt1 vss__label6xt2 3.2"]
    benchrun::wireFigures $terms $schematic [file join $runs hand]
} -errorOutput "run.tcl: no wire_share: the netlist has no Rw wire resistor*" \
    -match glob -result {}

puts "benchrun.test: figures picked from the ngspice output"

test figures-picked {the printed figures come back in the order of the bench's print lines} -body {
    benchrun::figures "Note: ok\nrf_share = 8.2e-02\nnf_db = 3.27e+00\n" {nf_db rf_share}
} -result {nf_db 3.27e+00 rf_share 8.2e-02}

test figures-missing {a figure that ngspice did not print fails} -body {
    benchrun::figures "nf_db = 3.27e+00\n" {nf_db rf_share}
} -returnCodes error -result {ngspice printed no rf_share}

test figures-garbled {a figure printed as nan fails} -body {
    benchrun::figures "nf_db = nan\nrf_share = 8.2e-02\n" {nf_db rf_share}
} -returnCodes error -result {garbled value for nf_db: "nf_db = nan"}

puts "benchrun.test: the noise bench through the runner on a stand-in"

# Run the runner as signoff does, with the given settings, and return its
# exit code, standard output and standard error
proc run_bench {bench folder settings} {
    global runner
    file mkdir $folder
    set errors [file join $folder stderr.txt]
    set status [catch {
        exec env {*}$settings [info nameofexecutable] $runner $bench 2> $errors
    } output options]
    set code 0
    if {$status} {
        set errorcode [dict get $options -errorcode]
        if {[lindex $errorcode 0] ne "CHILDSTATUS"} {
            error "runner did not start: $output"
        }
        set code [lindex $errorcode 2]
        regsub {\n?child process exited abnormally$} $output {} output
    }
    set channel [open $errors]
    set stderr [string trim [read $channel]]
    close $channel
    return [list $code $output $stderr]
}

# Write a header and a stand-in netlist for one run, and return the settings
proc stand_in_settings {folder temp cells} {
    file mkdir $folder
    set header [file join $folder header.spice]
    set netlist [file join $folder cells.spice]
    foreach {path text} [list $header [join [benchdeck::header tt $temp 1.8] \n] $netlist $cells] {
        set channel [open $path w]
        puts $channel $text
        close $channel
    }
    return [list SIGNOFF_DIR=$folder SIGNOFF_HEADER=$header SIGNOFF_NETLIST=$netlist \
        SIGNOFF_TEMP=$temp SIGNOFF_VDD=1.8 SIGNOFF_CORNER=tt]
}

# A matched input of 5 ohm of wire and a 45 ohm termination, a VCVS to the output.
# M1, M2 and R_f sit between ideal sources, which take all their noise, so the
# noise budget finds its groups and the hand figures stay those of the loop.
set matched [benchdeck::stand_in \
    "Rw1 rfin rfin__label0xn1 5" \
    "Rterm rfin__label0xn1 gn 45" \
    "Vgn gn vss 0" \
    "Eout rfout vss rfin vss 5" \
    "Rbias vdd ibias 1k" \
    "Vgp gp vdd 0" \
    "XM1 rfout gn vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15" \
    "XM2 rfout gp vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15" \
    "XRf rfout gn vss sky130_fd_pr__res_xhigh_po w=2.85 l=0.62"]

test wire-share-stand-in {5 ohm of wire in a 100 ohm loop gives a wire share of 0.05} -body {
    set folder [file join $runs stand-in]
    lassign [run_bench benches/lna/noise.sp $folder [stand_in_settings $folder 27 $matched]] \
        code output stderr
    puts "  exit $code, stdout: [join [split $output \n] {; }]"
    foreach line [split $stderr \n] {
        puts "  | $line"
    }

    # Every line of the output must be a figure
    set figures [dict create]
    foreach line [split $output \n] {
        if {![regexp {^(\w+) = (\S+)$} $line -> name value]} {
            error "not a figure line: $line"
        }
        dict set figures $name $value
    }

    # The three resistors see the same current, so each share is R / 100 ohm
    set share [dict get $figures wire_share]
    set nf [dict get $figures nf_db]
    set hand_nf [expr {10 * log10(1 + 300.15 / 290.0)}]
    puts [format "  wire_share %s, hand 0.05; nf_db %s, hand %.4f" $share $nf $hand_nf]

    # Rs, the wire and Rterm share the budget, the block's groups are silent
    set hand [dict create share_source 0.5 share_wires 0.05 share_rest 0.45 share_m1 0 \
        share_m1_flicker 0 share_m2 0 share_rf_body 0 share_rf_heads 0]
    set budget {}
    dict for {name value} $hand {
        puts "  $name [dict get $figures $name], hand $value"
        lappend budget [benchdeck::agree [dict get $figures $name] $value 0.0005]
    }
    list $code [benchdeck::agree $share 0.05 0.0005] [benchdeck::agree $nf $hand_nf 0.01] \
        [file exists [file join $folder wire_share.txt]] $budget \
        [file exists [file join $folder noise_shares.txt]]
} -result {0 1 1 1 {1 1 1 1 1 1 1 1} 1}

puts "benchrun.test: runner failures"

test runner-missing-netlist {a missing netlist gives a one-line error and a non-zero exit} -body {
    set folder [file join $runs missing]
    set settings [stand_in_settings $folder 27 $matched]
    set settings [lmap item $settings {
        expr {[string match SIGNOFF_NETLIST=* $item] ? "SIGNOFF_NETLIST=$folder/nokit.spice" : $item}
    }]
    lassign [run_bench benches/lna/noise.sp $folder $settings] code output stderr
    puts "  exit $code, stderr: $stderr"
    list $code $output [llength [split $stderr \n]] [string match "run.tcl: no file *nokit.spice" $stderr]
} -result {1 {} 1 1}

test runner-missing-temp {an unset SIGNOFF_TEMP gives a one-line error and a non-zero exit} -body {
    set folder [file join $runs no-temp]
    set settings [lsearch -all -inline -not [stand_in_settings $folder 27 $matched] SIGNOFF_TEMP=*]
    lassign [run_bench benches/lna/noise.sp $folder [concat -u SIGNOFF_TEMP $settings]] \
        code output stderr
    puts "  exit $code, stderr: $stderr"
    list $code $output $stderr
} -result {1 {} {run.tcl: SIGNOFF_TEMP is not set}}

test runner-ngspice-error {an ngspice error gives a one-line error and a non-zero exit} -body {
    set folder [file join $runs ngspice-error]
    set broken [benchdeck::stand_in "Rin rfin vss 50" "Xbad rfout vss nokit_device"]
    lassign [run_bench benches/lna/ac.sp $folder [stand_in_settings $folder 27 $broken]] \
        code output stderr
    set last [lindex [split $stderr \n] end]
    puts "  exit $code, last line: $last"
    list $code $output [string match "run.tcl: ngspice *" $last] \
        [file exists [file join $folder ngspice.log]]
} -result {1 {} 1 1}

# The line on which the benches print their operating point for the guard
set guardLine [lsearch -inline -regexp [split [benchrun::readText \
    [file join $benchdeck::root benches lna ac.sp]] \n] {> guard_on\.txt$}]

# Write a small bench deck of the stand-in on a loaded supply with the given
# .control lines after its guarded operating point
proc small_bench {folder args} {
    global guardLine
    file mkdir $folder
    set path [file join $folder bench.sp]
    set channel [open $path w]
    puts $channel [join [list "Runner check" "Vdd vdd 0 1.8" "Rload vdd 0 1k" \
        "Xdut vdd 0 rfin rfout en fc ibias lna" \
        ".control" "op" $guardLine {*}$args ".endc" ".end"] \n]
    close $channel
    return $path
}

test runner-error-mid-line {an error that follows a progress line on the same line is found} -body {
    list [benchrun::errorLine " Reference value :  8.60000e+08Error: no such plot named op1\nNo. of Data Rows : 21\n"] \
        [benchrun::errorLine "Note: Starting dynamic gmin stepping\nNo. of Data Rows : 1\ngain_db = 2.07e+01\n"]
} -result {{Reference value :  8.60000e+08Error: no such plot named op1} {}}

test runner-ngspice-error-line {an ngspice error line fails the run even when ngspice exits 0} -body {
    set folder [file join $runs error-line]
    set bench [small_bench $folder "let y = 2" "let x = v(nokit)" "print y"]
    lassign [run_bench $bench $folder [stand_in_settings $folder 27 $matched]] code output stderr
    set last [lindex [split $stderr \n] end]
    puts "  exit $code, last line: $last"
    list $code $output [string match "run.tcl: ngspice error *" $last]
} -result {1 {} 1}

test runner-missing-terms {a noise terms file that ngspice did not write fails the run} -body {
    set folder [file join $runs missing-terms]
    set bench [small_bench $folder "let y = 2" "print y" "if 0" "print all > noise_terms.txt" "end"]
    lassign [run_bench $bench $folder [stand_in_settings $folder 27 $matched]] code output stderr
    set last [lindex [split $stderr \n] end]
    puts "  exit $code, last line: $last"
    list $code $output [string match "run.tcl: ngspice wrote no noise terms *" $last]
} -result {1 {} 1}

cleanupTests
