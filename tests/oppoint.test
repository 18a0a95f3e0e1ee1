# Operating point of the block at a mismatch sample with a second DC solution

package require tcltest
namespace import ::tcltest::*
source [file join [file dirname [file normalize [info script]]] benchdeck.tcl]
source [file join $benchdeck::root benches lna run.tcl]

set runs [file join $benchdeck::root build tests oppoint]
set runner [file join $benchdeck::root benches lna run.tcl]
set optionsLine {.include $ROOT/benches/lna/options.spice}

# Sample 57 of the kit's mismatch library at tt, -40 C and 1.8 V, which a
# draw of 200 samples on the schematic found outside the supplies without
# the bench options. The block carries the sizes of that draw, from
# tests/cases/oppoint, because the sizes of size-lna land inside.
set corner tt_mm
set temp -40
set seed 57

# Run a bench through the runner on the schematic at the sample, and return
# its exit code, figures and standard error
proc run_sample {name bench} {
    global runs runner corner temp seed
    set folder [file join $runs $name]
    file delete -force $folder
    file mkdir $folder

    # Write the sample's corner and the schematic as signoff hands them over,
    # without the schematic's relative include of the sizes
    set header [file join $folder header.spice]
    set cells [file join $folder cells.spice]
    set lines [concat [benchdeck::header $corner $temp 1.8] [list ".option seed=$seed"]]
    benchrun::writeText $header "[join $lines \n]\n"
    set schematic [benchrun::readText [file join $benchdeck::root cells lna lna.spice]]
    set sizes [benchrun::readText [file join $benchdeck::root tests cases oppoint sizes.spice]]
    benchrun::writeText $cells "$sizes\n[string map {".include sizes.spice" ""} $schematic]"

    set errors [file join $folder stderr.txt]
    set status [catch {
        exec env SIGNOFF_DIR=$folder SIGNOFF_HEADER=$header SIGNOFF_NETLIST=$cells \
            SIGNOFF_TEMP=$temp SIGNOFF_VDD=1.8 SIGNOFF_CORNER=tt_cold SIGNOFF_SEED=$seed \
            [info nameofexecutable] $runner $bench 2> $errors
    } output options]
    set code 0
    if {$status} {
        set code [lindex [dict get $options -errorcode] 2]
        regsub {\n?child process exited abnormally$} $output {} output
    }
    set figures [dict create]
    foreach line [split $output \n] {
        if {[regexp {^(\w+) = (\S+)$} $line -> figure value]} {
            dict set figures $figure $value
        }
    }
    set stderr [string trim [benchrun::readText $errors]]
    puts "  $name: exit $code, [lindex [split $stderr \n] end]"
    return [list $code $figures $stderr]
}

# A copy of a bench without the shared options, in the run folder
proc without_options {name bench} {
    global runs optionsLine
    set text [benchrun::readText [file join $benchdeck::root $bench]]
    if {[string first $optionsLine $text] < 0} {
        error "$bench does not include the bench options"
    }
    set folder [file join $runs benches]
    file mkdir $folder
    set path [file join $folder $name.sp]
    benchrun::writeText $path [string map [list $optionsLine ""] $text]
    return $path
}

puts "oppoint.test: sample $seed at $corner, $temp C, 1.8 V on the schematic"

test oppoint-without-options {without the bench options the dc bench lands outside the supplies and is voided} -body {
    set bench [without_options plain-dc benches/lna/dc.sp]
    lassign [run_sample plain-dc $bench] code figures stderr
    list $code [dict size $figures] \
        [regexp {run\.tcl: operating point outside the supplies: gn at -[0-9.]+ V with en high} \
            [lindex [split $stderr \n] end]]
} -result {1 0 1}

test oppoint-with-options {with the bench options the dc bench finds the physical point} -body {
    lassign [run_sample dc benches/lna/dc.sp] code figures stderr
    set idd [dict get $figures idd_ma]
    set ratio [dict get $figures mirror_ratio]
    puts [format "  idd_ma %.4f, mirror_ratio %.3f, vrfout %.4f V" $idd $ratio \
        [dict get $figures vrfout]]
    list $code [expr {$idd > 2.5 && $idd < 3.5}] [expr {$ratio > 25 && $ratio < 31}] \
        [string match "*operating point with en high (op1): gn 0.7*" $stderr]
} -result {0 1 1 1}

test oppoint-ac-without-options {without the bench options the ac bench lands outside the supplies too} -body {
    set bench [without_options plain-ac benches/lna/ac.sp]
    lassign [run_sample plain-ac $bench] code figures stderr
    list $code [dict size $figures] \
        [string match "run.tcl: operating point outside the supplies: *" \
            [lindex [split $stderr \n] end]]
} -result {1 0 1}

test oppoint-ac-with-options {with the bench options the ac bench meets the gain and S11 rows} -body {
    lassign [run_sample ac benches/lna/ac.sp] code figures stderr
    set gain [dict get $figures gain_db]
    set s11 [dict get $figures s11_max_db]
    puts [format "  gain_db %.3f, s11_max_db %.3f" $gain $s11]
    list $code [expr {$gain >= 15}] [expr {$s11 <= -10}]
} -result {0 1 1}

cleanupTests
