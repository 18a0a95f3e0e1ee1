# Sizing of the block: files, settings, rows and the choice

package require tcltest
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path [file join $root lib]
package require danfit

set cases [file join $root tests cases size]
set runs [file join $root build tests size]
file delete -force $runs
file mkdir $runs

set tt [list tt 1.8]
set hot [list ss_hot 1.62]

# Settings of the rows and allowances as size-lna reads them
proc rowSettings {} {
    return [dict create rows [danfit::size::readRows signoff/lna.limits.toml] \
        allow-nf 0.45 allow-s11 4.3 allow-gain 1.3 spread 1.0694]
}

# A candidate with figures at the typical and the hot point
proc candidate {n1 atTypical atHot} {
    set figures [dict create]
    foreach point [list $::tt $::hot] values [list $atTypical $atHot] {
        lassign $values s11 gain nf idd
        dict set figures $point [dict create s11 $s11 gain $gain nf $nf idd $idd]
    }
    return [dict create n1 $n1 n2 112 rf_l 1.05 figures $figures]
}

# Shortfall of one row of a candidate
proc short {row values {hot {-15 20 3.5 2.9}}} {
    lindex [dict get [danfit::size::shortfalls [rowSettings] [candidate 120 $values $hot]] $row] 0
}

test size-sizes-read {the committed sizes file reads} -body {
    set sizes [danfit::size::readSizes cells/lna/sizes.spice]
    list [dict get $sizes m1_nf] [dict get $sizes rf_l] [dict get $sizes cmim_w]
} -result {168 0.95 30}

test size-sizes-garbled {a line that is not a .param fails} -body {
    danfit::size::readSizes [file join $cases garbled_sizes.spice]
} -returnCodes error -match glob -result {garbled line 3 of */garbled_sizes.spice: "m2_w 280"}

test size-sizes-missing-key {a sizes file without R_f fails} -body {
    danfit::size::readSizes [file join $cases no_rf_sizes.spice]
} -returnCodes error -match glob -result {*no_rf_sizes.spice sets no rf_w}

test size-sizes-missing-file {a missing sizes file fails} -body {
    danfit::size::readSizes [file join $cases none.spice]
} -returnCodes error -match glob -result {no file */none.spice}

test size-sizes-text {a written sizes file names its command and holds the new values} -body {
    set text [danfit::size::sizesText cells/lna/sizes.spice {m1_nf 132 m1_w 330 rf_l 1.1} \
        "danfit size-lna -out x"]
    set path [file join $runs written.spice]
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
    set sizes [danfit::size::readSizes $path]
    list [lindex [split $text \n] 0] [dict get $sizes m1_nf] [dict get $sizes m1_w] \
        [dict get $sizes rf_l] [dict get $sizes rf_w] [dict get $sizes m2_nf]
} -result {{* Written by danfit size-lna: danfit size-lna -out x} 132 330 1.1 2.85 112}

test size-corners {the corners of the limits file} -body {
    set corners [danfit::size::readCorners signoff/lna.limits.toml]
    list [dict size $corners] [dict get $corners ss_hot]
} -result {9 {process ss temp 85}}

test size-rows {the rows that the search holds, with their bounds} -body {
    danfit::size::readRows signoff/lna.limits.toml
} -result {s11 {max -10} gain {min 15} nf {max 4.5} idd {max 3.5}}

test size-unknown-corner {an unknown corner fails by name} -body {
    danfit::size::settings {corners {tt nokit_hot}}
} -returnCodes error -match glob -result {unknown corner "nokit_hot": use one of tt_cold, tt, *}

test size-empty-range {a search range with no points fails} -body {
    danfit::size::settings {m1-fingers {}}
} -returnCodes error -result {-m1-fingers "" gives no value}

test size-bad-fingers {a finger count that is not whole fails} -body {
    danfit::size::settings {m2-fingers {112 10.5}}
} -returnCodes error -result {-m2-fingers "10.5" is not a whole number of fingers}

test size-mirror-ratio {an M2 finger count that the mirror ratio cannot follow fails} -body {
    danfit::size::settings {m2-fingers {112 120}}
} -returnCodes error -result {M2 of 120 fingers leaves MBp 4.286 fingers at the mirror ratio of 112 to 4}

test size-mirror-sizes {a candidate carries MBp and MCb at the mirror ratio} -body {
    set sizes [danfit::size::candidateSizes [danfit::size::readSizes cells/lna/sizes.spice] 132 140]
    list [dict get $sizes m1_w] [dict get $sizes m2_w] [dict get $sizes mbp_nf] [dict get $sizes mbp_w] \
        [dict get $sizes mcb_nf] [dict get $sizes mcb_w] [dict get $sizes mc2_w]
} -result {330 350 5 12.5 5 12.5 350}

test size-odd-fingers {an odd finger count of M1, one that leaves MBp odd, or a mirror the layout does not draw fails} -body {
    set messages {}
    foreach range {{m1-fingers {120 121}} {m2-fingers {112 140}} {m2-fingers {112 168}}} {
        catch {danfit::size::settings $range} message
        lappend messages $message
    }
    set messages
} -result {{M1 of 121 fingers: the layout draws M1, M2, MBp, MC2 and MCb in even finger counts} {MBp of 5 fingers: the layout draws M1, M2, MBp, MC2 and MCb in even finger counts} {M2 of 168 fingers needs MBp of 6 fingers, and the layout draws MBp in 4 only}}

test size-copy-sink {each copy carries the benches' sink with its names numbered} -body {
    set lines [danfit::size::copyLines ".subckt lna vdd vss rfin rfout en fc ibias\n.ends lna" 3 {m1_nf 1}]
    set count [llength [danfit::size::contentLines benches/lna/sink.spice *]]
    list [expr {"Vpin_3 ibias_3 nsink_3 0" in $lines}] \
        [expr {"XMNm_3 nsink_3 nref_3 0 0 sky130_fd_pr__nfet_01v8 w=10 l=2" in $lines}] \
        [llength [lsearch -all -regexp $lines {^[VIX]\w*_3 }]] [expr {$count / 2 + 2}]
} -result {1 1 7 7}

test size-short-rf {an R_f length with no body fails} -body {
    danfit::size::settings {rf-l {0.05 1.0}}
} -returnCodes error -result {-rf-l 0.05 leaves R_f no body}

test size-check-range {-check takes no search range} -body {
    danfit::size::settings {check cells/lna/sizes.spice rf-l 1.0}
} -returnCodes error -result {-rf-l is a search range, which -check does not take}

test size-garbled-check {a garbled sizes file to check fails} -body {
    danfit::size::settings [list check [file join $cases garbled_sizes.spice]]
} -returnCodes error -match glob -result {garbled line 3 of *}

test size-search-supply {a search without 1.8 V fails, because the current row is held there} -body {
    danfit::size::settings {vdd {1.62 1.98}}
} -returnCodes error -result {-vdd must hold 1.8 V, where the search holds the current row}

test size-idd-unpredicted {a check without 1.8 V leaves the current row out and says so} -body {
    set settings [rowSettings]
    set candidate [candidate 120 {-15 20 3.0 2.9} {-15 20 3.5 2.9}]
    dict unset candidate figures $::tt
    list [dict exists [danfit::size::shortfalls $settings $candidate] idd] \
        [lindex [danfit::size::rowLines $settings $candidate] 0]
} -result {0 {idd   not predicted: no point at 1.8 V}}

test size-nf-limit {NF just past the row with its allowance misses, just inside meets} -body {
    list [expr {[short nf {-15 20 4.051 2.9}] > 0}] [expr {[short nf {-15 20 4.049 2.9}] < 0}]
} -result {1 1}

test size-s11-limit {S11 just past the row with its allowance misses, just inside meets} -body {
    list [expr {[short s11 {-14.299 20 3 2.9}] > 0}] [expr {[short s11 {-14.301 20 3 2.9}] < 0}]
} -result {1 1}

test size-gain-limit {gain just past the row with its allowance misses, just inside meets} -body {
    list [expr {[short gain {-15 16.299 3 2.9}] > 0}] [expr {[short gain {-15 16.301 3 2.9}] < 0}]
} -result {1 1}

test size-idd-limit {the current with its spread at 1.8 V, just past and just inside} -body {
    set edge [expr {3.5 / 1.0694}]
    list [expr {[short idd [list -15 20 3 [expr {$edge + 0.001}]]] > 0}] \
        [expr {[short idd [list -15 20 3 [expr {$edge - 0.001}]]] < 0}] \
        [expr {[short idd {-15 20 3 2.0} {-15 20 3 9.9}] < 0}]
} -result {1 1 1}

test size-worst-point {the worst point is taken in either order} -body {
    set settings [rowSettings]
    set a [danfit::size::shortfalls $settings [candidate 120 {-15 20 3.0 2.9} {-15 20 3.5 2.9}]]
    set b [danfit::size::shortfalls $settings [candidate 120 {-15 20 3.5 2.9} {-15 20 3.0 2.9}]]
    list [lindex [dict get $a nf] 1] [lindex [dict get $b nf] 1] \
        [lindex [dict get $a nf] 2] [lindex [dict get $b nf] 2]
} -result {{ss_hot 1.62} {tt 1.8} 3.5 3.5}

test size-choose-margin {the most NF margin is chosen in either order} -body {
    set better [candidate 132 {-15 20 3.0 2.9} {-15 20 3.6 2.9}]
    set worse [candidate 120 {-15 20 3.0 2.9} {-15 20 3.8 2.9}]
    set settings [rowSettings]
    list [dict get [lindex [danfit::size::choose $settings [list $better $worse]] 0] n1] \
        [dict get [lindex [danfit::size::choose $settings [list $worse $better]] 0] n1]
} -result {132 132}

test size-choose-tie {within 0.01 dB of NF the one of less gain is chosen, in either order} -body {
    set lower [candidate 132 {-15 19 3.0 2.9} {-15 18 3.600 2.9}]
    set higher [candidate 120 {-15 20 3.0 2.9} {-15 21 3.605 2.9}]
    set settings [rowSettings]
    list [dict get [lindex [danfit::size::choose $settings [list $lower $higher]] 0] n1] \
        [dict get [lindex [danfit::size::choose $settings [list $higher $lower]] 0] n1]
} -result {132 132}

test size-choose-none {no candidate that meets every row names the best and its binding row, in either order} -body {
    set settings [rowSettings]
    set near [candidate 120 {-15 20 3.0 2.9} {-15 20 4.3 2.9}]
    set far [candidate 132 {-15 20 3.0 2.9} {-12 20 4.1 2.9}]
    set messages {}
    foreach order [list [list $near $far] [list $far $near]] {
        catch {danfit::size::choose $settings $order} message
        lappend messages $message
    }
    lsort -unique $messages
} -result {{no candidate of the search meets every row: the best, M1 120 fingers, M2 and MC2 112, R_f l 1.05 um, misses nf by 0.25 at ss_hot_vdd_1.62 (4.3)}}

test size-weights {interpolation weights sum to 1 and follow a quadratic in ln J} -body {
    set densities {5e-6 7e-6 9e-6 11e-6 13e-6}
    set j 8.2e-6
    set sum 0.0
    set value 0.0
    foreach {i weight} [danfit::size::weights $densities $j] {
        set sum [expr {$sum + $weight}]
        set value [expr {$value + $weight * log([lindex $densities $i]) ** 2}]
    }
    list [expr {abs($sum - 1) < 1e-12}] [expr {abs($value - log($j) ** 2) < 1e-9}]
} -result {1 1}

test size-missing-extraction {a corner without an M1 extraction fails} -body {
    danfit::size::m1At {} tt 9e-6
} -returnCodes error -result {no extraction of M1 at tt}

test size-outside-grid {a density off the M1 grid fails} -body {
    set entry [dict create kind m1 corner tt density 5e-6 part {}]
    danfit::size::m1At [list $entry [dict set entry density 7e-6]] tt 9e-6
} -returnCodes error -result {M1 at 9 uA/um lies outside the grid of tt, 5 to 7 uA/um}

test size-values {the sign-off's values read by row and point} -body {
    set values [danfit::size::readValues [file join $cases signoff_values.csv]]
    list [dict get $values nf [list ss_hot 1.62]] [dict get $values idd [list tt 1.8]]
} -result {4.0409824436 2.877506337}

test size-values-garbled {a values file of another header fails} -body {
    danfit::size::readValues [file join $cases garbled_sizes.spice]
} -returnCodes error -match glob -result {*is not a values.csv of signoff*}

test size-written-garbled {a wrdata file with a cut line fails} -body {
    set path [file join $runs band.txt]
    set channel [open $path w]
    puts $channel " frequency i(vmim) i(vmim)"
    puts $channel " 8.6e+08 0.0"
    close $channel
    danfit::size::readWritten $path
} -returnCodes error -match glob -result {garbled line in *band.txt*}

# Run the command line, returning its exit status and standard error
proc command {args} {
    set program [file join $::root bin danfit]
    set failed [catch {exec [info nameofexecutable] $program size-lna {*}$args} output]
    return [list $failed [lindex [split [string trim $output] \n] end]]
}

test size-command-errors {the command line gives one line for each bad input} -body {
    list [command -m1-fingers ""] [command -corners nokit_hot] \
        [command -check [file join $cases garbled_sizes.spice]] [command -rf-l 1.0 -check cells/lna/sizes.spice]
} -match glob -result {{1 {danfit: -m1-fingers "" gives no value}} {1 {danfit: unknown corner "nokit_hot": *}} {1 {danfit: garbled line 3 of *}} {1 {danfit: -rf-l is a search range, which -check does not take}}}

cleanupTests
