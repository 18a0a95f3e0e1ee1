# Bench deck helpers

package require tcltest
namespace import ::tcltest::*
source [file join [file dirname [file normalize [info script]]] benchdeck.tcl]

puts "benchdeck.test: value lines and tolerances"

test value-plain {a printed figure is read} -body {
    benchdeck::value "x\nnf_db = 3.8924898137e+00\ny" nf_db
} -result 3.8924898137e+00

test value-missing {a missing figure fails} -body {
    benchdeck::value "gain_db = 17.2" nf_db
} -returnCodes error -result {no line for nf_db}

test value-garbled {a garbled figure fails} -body {
    benchdeck::value "nf_db = 3.8.9" nf_db
} -returnCodes error -match glob -result {garbled value for nf_db*}

test value-conflict {two different values under one name fail} -body {
    benchdeck::value "nf_db = 3.8\nnf_db = 3.9" nf_db
} -returnCodes error -match glob -result {conflicting values for nf_db*}

test value-prefix {a longer name is not taken for the figure} -body {
    benchdeck::value "nf_db_max = 5\nnf_db = 4" nf_db
} -result 4

test agree-inside {0.049 dB apart agrees at 0.05 dB} -body {
    list [benchdeck::agree 4.000 4.049 0.05] [benchdeck::agree 4.049 4.000 0.05]
} -result {1 1}

test agree-just-past {0.051 dB apart fails at 0.05 dB, in both orders} -body {
    list [benchdeck::agree 4.000 4.051 0.05] [benchdeck::agree 4.051 4.000 0.05]
} -result {0 0}

test agree-garbled {a figure that is not a number fails} -body {
    benchdeck::agree 4.0 nan? 0.05
} -returnCodes error -result {not a number: nan?}

test simulate-error {an ngspice run that fails raises an error} -body {
    benchdeck::simulate "broken deck\nR1 a\n.end" \
        [file join $benchdeck::root build tests benchdeck broken]
} -returnCodes error -match glob -result {ngspice*}

test assemble-header {the header carries the corner's section of the library, temperature and supply} -body {
    set deck [benchdeck::assemble "title\nX1 a b lna\n.end" ss 85 1.62]
    set lines [split $deck \n]
    set section [danfit::kit::section ss]
    set count [llength $section]
    list [lindex $lines 0] [expr {[lrange $lines 1 $count] eq $section}] \
        [llength [lsearch -all $section "*parameters_fet_ss.spice\""]] \
        [lindex $lines $count+1] [lindex $lines $count+2]
} -result {title 1 1 {.temp 85} {.param vdd=1.62}}

cleanupTests
