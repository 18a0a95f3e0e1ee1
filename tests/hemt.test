# HEMT case of section 2.4.1

package require tcltest
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path [file join $root lib]
package require danfit

set study [file join $root studies hemt study.tcl]
set circuit [file join $root studies hemt hemt.spice]
set committed [file join $root studies hemt results.md]
set runs [file join $root build tests hemt]
file delete -force $runs
file mkdir $runs

source $study

# Boltzmann's constant in J/K
set boltzmann 1.380649e-23

# Resistors of the table under Fig. 2.4: ohms and the nodes either side
set resistors {
    rg  {ohms 8.0 plus x1.g1 minus x1.gi}
    ri  {ohms 5.0 plus x1.x minus x1.si}
    rs  {ohms 2.1 plus x1.si minus 0}
    rd  {ohms 2.0 plus x1.di minus x1.d1}
    rds {ohms 160.0 plus x1.di minus x1.si}
}

# Lines of the table of one drain temperature in a results.md
proc section {path td} {
    if {![file isfile $path]} {
        error "no results file $path"
    }
    set channel [open $path]
    set text [read $channel]
    close $channel
    set lines {}
    set inside 0
    foreach line [split $text \n] {
        if {[string match "## *" $line]} {
            set inside [expr {$line eq "## T_d = $td K"}]
        }
        if {$inside && [string match "|*" $line]} {
            lappend lines $line
        }
    }
    if {![llength $lines]} {
        error "no table of T_d = $td K in $path"
    }
    return $lines
}

# One value of a table row of results.md
proc value {lines figure} {
    foreach line $lines {
        set cells [lmap cell [split [string map {\\| !} $line] |] {string trim $cell}]
        if {[lindex $cells 1] eq $figure} {
            return [lindex $cells 2]
        }
    }
    error "no row \"$figure\""
}

# Run the study's command line, and return its exit code and standard error
proc command {name args} {
    set errors [file join $::runs $name.err]
    set code 0
    if {[catch {exec [info nameofexecutable] $::study {*}$args 2> $errors} output options]} {
        set status [dict get $options -errorcode]
        set code [expr {[lindex $status 0] eq "CHILDSTATUS" ? [lindex $status 2] : $status}]
    }
    set channel [open $errors]
    set text [read $channel]
    close $channel
    return [list $code [split [string trimright $text \n] \n]]
}

# Run one bad command line and report its exit code, its count of error
# lines and whether it left its output folder or results file
proc refused {name args} {
    set out [file join $::runs $name]
    set results [file join $::runs $name.md]
    lassign [command $name {*}$args -out $out -results $results] code lines
    puts "  $name: exit $code, \"[lindex $lines 0]\""
    return [list $code [llength $lines] [file exists $out] [file exists $results]]
}

# Deck of one noise run and of one AC run per resistor with a unit current
# across it, so each resistor's share of the output noise can be checked
proc noiseDeck {td} {
    set lines [list "hemt two-temperature noise at T_d = $td K" \
        ".include \"$::circuit\"" \
        ".temp 16.85" \
        "X1 g d 0 hemt td=$td" \
        "Rsrc in g 50" \
        "Vin in 0 dc 0 ac 1" \
        "Rl d 0 50 noisy=0"]
    dict for {name resistor} $::resistors {
        lappend lines "I$name [dict get $resistor plus] [dict get $resistor minus] dc 0 ac 0"
    }
    lappend lines ".control" "set num_threads=1" "set numdgt=12" \
        "noise v(d) vin lin 1 10e9 10e9 1" \
        "let n_total = onoise_spectrum" \
        "let n_rsrc = onoise_rsrc"
    set names {n_total n_rsrc}
    dict for {name resistor} $::resistors {
        lappend lines "let n_$name = onoise_r.x1.$name"
        lappend names n_$name
    }
    lappend lines "print [join $names]" "alter vin ac = 0"
    dict for {name resistor} $::resistors {
        lappend lines "alter i$name ac = 1" "ac lin 1 10e9 10e9" \
            "let z_$name = abs(v(d))" "print z_$name" "alter i$name ac = 0"
    }
    lappend lines "echo \"noise_done = 1\"" ".endc" ".end" ""
    return [join $lines \n]
}

# Temperature of each resistor that its share of the output noise implies,
# from n^2 = 4 k T / R |Z|^2 with Z the transfer from its unit current
proc temperatures {td} {
    set folder [file join $::runs noise_td$td]
    set values [danfit::session::values [danfit::session::run $folder [noiseDeck $td]]]
    if {[danfit::session::get $values noise_done] != 1} {
        error "ngspice stopped before the end of the noise deck"
    }
    set result [dict create]
    set sum [expr {[danfit::session::get $values n_rsrc] ** 2}]
    dict for {name resistor} $::resistors {
        set noise [danfit::session::get $values n_$name]
        set transfer [danfit::session::get $values z_$name]
        dict set result $name [expr {$noise ** 2 * [dict get $resistor ohms]
            / (4 * $::boltzmann * $transfer ** 2)}]
        dict set result share_$name [expr {$noise ** 2}]
        set sum [expr {$sum + $noise ** 2}]
    }
    dict set result total [expr {[danfit::session::get $values n_total] ** 2}]
    dict set result sum $sum
    return $result
}

# Study at one drain temperature
set settings [::hemt::options [list -td 2000 -out [file join $runs study] \
    -results [file join $runs results.md]]]
puts "hemt.test: study at T_d 2000 K into [file join $runs study]"
set failed [catch {::hemt::run $settings} cases]
if {$failed} {
    puts "  study failed: $cases"
} else {
    set case [lindex $cases 0]
    set params [dict get $case extraction intrinsic reference]
    set sweep [dict get $case feedback sweep]
}

test hemt-study-runs {the study runs at T_d 2000 K} -body {
    set failed
} -result 0

test hemt-bias-skipped {the extraction skips the bias stage} -body {
    dict get $case extraction bias skipped
} -result 1

test hemt-physical {F_op is at least 1 and R_n is positive} -body {
    puts [format "  F_op %.4f, R_n %.2f ohm" [dict get $params fop] [dict get $params rn]]
    list [expr {[dict get $params fop] >= 1}] [expr {[dict get $params rn] > 0}]
} -result {1 1}

test hemt-inside {the closest approach lies inside the sweep} -body {
    lassign [dict get $settings sweep] low high
    set inductance [dict get $sweep inductance]
    list [dict get $sweep edge] [expr {$inductance > $low && $inductance < $high}]
} -result {0 1}

test hemt-committed-approach {L_s of closest approach matches the committed results.md} -body {
    set shown [format %.3f [expr {1e9 * [dict get $sweep inductance]}]]
    set listed [value [section $committed 2000] "L_s of closest approach"]
    puts "  L_s $shown nH, committed $listed nH"
    expr {$shown eq $listed}
} -result 1

test hemt-committed-table {the T_d 2000 K table matches the committed results.md} -body {
    set fresh [section [file join $runs results.md] 2000]
    set old [section $committed 2000]
    set differing [lmap new $fresh line $old {
        if {$new eq $line} continue
        list $new $line
    }]
    foreach pair $differing {
        puts "  now       [lindex $pair 0]"
        puts "  committed [lindex $pair 1]"
    }
    list [llength $fresh] [llength $differing]
} -result {13 0}

test hemt-committed-origin {the committed results.md names make hemt on its first line} -body {
    set channel [open $committed]
    gets $channel first
    close $channel
    string match "Written by studies/hemt/study.tcl via `make hemt`, which runs `tclsh studies/hemt/study.tcl *`." $first
} -result 1

test hemt-edge {a sweep whose least distance lies at its edge fails} -body {
    set short [dict merge $settings [dict create sweep {0 0.2e-9 5}]]
    ::hemt::approach $short 2000 [file join $runs study td2000 extract] [file join $runs edge]
} -returnCodes error -match glob -result {T_d 2000 K: the least |S11\* - Gamma_op| lies at the edge of the sweep*}

# Noise at two drain temperatures
puts "hemt.test: noise shares of the resistors at T_d 1000 and 3000 K"
set noise [dict create]
foreach td {1000 3000} {
    dict set noise $td [temperatures $td]
    puts "  T_d $td K: [join [lmap name [dict keys $resistors] {
        format "%s %.2f K" $name [dict get $noise $td $name]
    }] {, }]"
}

test hemt-noise-ratio {the share of R_ds triples from T_d 1000 to 3000 K} -body {
    set ratio [expr {[dict get $noise 3000 share_rds] / [dict get $noise 1000 share_rds]}]
    puts [format "  ratio %.9f" $ratio]
    expr {abs($ratio - 3) <= 1e-6}
} -result 1

test hemt-noise-temperatures {R_ds sits at T_d and the other resistors at 290 K} -body {
    set wrong {}
    foreach td {1000 3000} {
        dict for {name resistor} $resistors {
            set expected [expr {$name eq "rds" ? $td : 290.0}]
            set kelvin [dict get $noise $td $name]
            if {abs($kelvin / $expected - 1) > 1e-5} {
                lappend wrong [format "%s at T_d %d K: %.4f K, not %g K" $name $td $kelvin $expected]
            }
        }
    }
    join $wrong \n
} -result {}

test hemt-noise-complete {the resistors and the source make all of the output noise} -body {
    set worst 0
    foreach td {1000 3000} {
        set total [dict get $noise $td total]
        set worst [expr {max($worst, abs([dict get $noise $td sum] / $total - 1))}]
    }
    puts [format "  worst %.2e of the total" $worst]
    expr {$worst <= 1e-9}
} -result 1

# Bad input
puts "hemt.test: bad input on the command line"

test hemt-bad-zero {a T_d of 0 fails with one line and writes nothing} -body {
    refused zero -td 0
} -result {1 1 0 0}

test hemt-bad-negative {a T_d of -5 fails with one line and writes nothing} -body {
    refused negative -td -5
} -result {1 1 0 0}

test hemt-bad-text {a T_d of abc fails with one line and writes nothing} -body {
    refused text -td abc
} -result {1 1 0 0}

test hemt-bad-among-good {one bad T_d among good ones fails before any run} -body {
    refused among -td {1000 0 3000}
} -result {1 1 0 0}

test hemt-bad-circuit {a missing circuit file fails with one line and writes nothing} -body {
    refused circuit -td 2000 -circuit [file join $runs none.spice]
} -result {1 1 0 0}

cleanupTests
