# Noise budget of the noise bench

package require tcltest
namespace import ::tcltest::*
source [file join [file dirname [file normalize [info script]]] benchdeck.tcl]
source [file join $benchdeck::root benches lna run.tcl]

set cases [file join $benchdeck::root tests cases shares]
set runs [file join $benchdeck::root build tests shares]
set runner [file join $benchdeck::root benches lna run.tcl]

set netlist [benchrun::readText [file join $cases cells.spice]]
set bench [benchrun::readText [file join $cases bench.sp]]
set larger [benchrun::readText [file join $cases m1_larger.txt]]

# Replace one exact line of a text, or drop it where no new line is given
proc edited {text old {new ""}} {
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

# Drop every line of a device, its total and its parts, or of a netlist instance
proc without {text args} {
    set lines [split $text \n]
    foreach name $args {
        set length [string length $name]
        set kept {}
        foreach line $lines {
            if {[string range $line 0 $length-1] ne $name
                    || [string index $line $length] ni {. _ " " ""}} {
                lappend kept $line
            }
        }
        if {[llength $kept] == [llength $lines]} {
            error "no line of $name in the text"
        }
        set lines $kept
    }
    return [join $lines \n]
}

# Run the budget on noise terms in a folder of its own and return the figures
proc budget {name terms {cells ""}} {
    global runs netlist bench cases
    if {$cells eq ""} {
        set cells $netlist
    }
    set folder [file join $runs $name]
    file mkdir $folder
    set path [file join $folder noise_terms.txt]
    benchrun::writeText $path $terms
    return [benchrun::shares::figures $path $cells $bench $cases $folder]
}

# Rows of the shares file that the budget wrote, without its heading
proc written {name} {
    global runs
    set lines [split [string trim [benchrun::readText [file join $runs $name noise_shares.txt]]] \n]
    if {[lindex $lines 0] ne "group share terms"} {
        error "the shares file of $name begins with \"[lindex $lines 0]\""
    }
    set rows {}
    foreach line [lrange $lines 1 end] {
        lappend rows {*}$line
    }
    return $rows
}

puts "shares.test: groups of a hand-written extracted netlist, in both orders"

test shares-m1-larger {M1 at 0.34 over M2 at 0.16 keeps each share on its own name} -body {
    list [budget m1-larger $larger] [written m1-larger]
} -result [list \
    {share_source 0.36 share_m1 0.34 share_m1_flicker 0.09 share_m2 0.16 share_rf_body 0.04\
        share_rf_heads 0.02 share_wires 0.01 share_rest 0.07} \
    {source 0.36 1 m1 0.34 2 m1_flicker 0.09 2 m2 0.16 2 rf_body 0.04 1\
        rf_heads 0.02 2 wires 0.01 2 rest 0.07 5}]

test shares-m2-larger {M2 at 0.34 over M1 at 0.16 keeps each share on its own name} -body {
    set terms [benchrun::readText [file join $cases m2_larger.txt]]
    list [budget m2-larger $terms] [written m2-larger]
} -result [list \
    {share_source 0.36 share_m1 0.16 share_m1_flicker 0.036864 share_m2 0.34 share_rf_body 0.04\
        share_rf_heads 0.02 share_wires 0.01 share_rest 0.07} \
    {source 0.36 1 m1 0.16 2 m1_flicker 0.036864 2 m2 0.34 2 rf_body 0.04 1\
        rf_heads 0.02 2 wires 0.01 2 rest 0.07 5}]

puts "shares.test: missing and garbled noise terms"

test shares-missing {a missing noise terms file fails} -body {
    set folder [file join $runs missing]
    file delete -force $folder
    file mkdir $folder
    benchrun::shares::figures [file join $folder noise_terms.txt] $netlist $bench $cases $folder
} -returnCodes error -match glob -result {no file */missing/noise_terms.txt}

test shares-empty {an empty noise terms file fails} -body {
    budget empty ""
} -returnCodes error -result {the noise terms hold no onoise_spectrum}

test shares-cut-short {a noise terms file cut short inside a name fails} -body {
    budget cut-short [string range $larger 0 [string first onoise_rs_thermal $larger]+14]
} -returnCodes error -result {garbled noise term line "onoise_rs_therm"}

test shares-nan {a device total printed as nan fails} -body {
    budget nan [edited $larger "onoise_rs = 6.0000000000e-09" "onoise_rs = nan"]
} -returnCodes error -result {garbled noise term line "onoise_rs = nan"}

puts "shares.test: terms and netlists that do not match"

test shares-unknown-block-device {a term of a block device that the netlist does not hold fails} -body {
    set line "onoise.m.xdut.x5.msky130_fd_pr__pfet_01v8 = 2.0000000000e-09"
    budget unknown-block [edited $larger $line \
        "$line\nonoise.m.xdut.x9.msky130_fd_pr__nfet_01v8 = 0.0000000000e+00"]
} -returnCodes error \
    -result {noise term onoise.m.xdut.x9.msky130_fd_pr__nfet_01v8 names x9, which the netlist does not hold}

test shares-unknown-bench-device {a term of a bench device that the bench does not hold fails} -body {
    budget unknown-bench [edited $larger "onoise_rs = 6.0000000000e-09" \
        "onoise_rload = 1.0000000000e-09\nonoise_rs = 6.0000000000e-09"]
} -returnCodes error -result {noise term onoise_rload names rload, which the bench does not hold}

test shares-finger-without-term {an M1 finger of the netlist without a noise term fails} -body {
    budget finger [without $larger onoise.m.xdut.x1.msky130_fd_pr__nfet_01v8]
} -returnCodes error -result {m1 device x1 of the netlist has no noise term}

test shares-flicker-missing {an M1 finger without its 1/f part fails} -body {
    budget flicker [edited $larger "onoise.m.xdut.x0.msky130_fd_pr__nfet_01v8.1overf = 3.0000000000e-09"]
} -returnCodes error \
    -result {M1 term onoise.m.xdut.x0.msky130_fd_pr__nfet_01v8 has no 1/f part}

# Each named group taken out of the netlist and the terms alike
foreach {group terms instances} {
    m1 {onoise.m.xdut.x0.msky130_fd_pr__nfet_01v8 onoise.m.xdut.x1.msky130_fd_pr__nfet_01v8} {X0 X1}
    m2 {onoise.m.xdut.x2.msky130_fd_pr__pfet_01v8 onoise.m.xdut.x3.msky130_fd_pr__pfet_01v8} {X2 X3}
    rf_heads {onoise_r.xdut.x6.x0.rend1 onoise_r.xdut.x6.x0.rend2} {X6}
    source {onoise_rs} {}
    rf_body {onoise_rnf} {}
} {
    test shares-empty-$group "a budget with no $group fails" -body {
        set cells [expr {[llength $instances] ? [without $netlist {*}$instances] : $netlist}]
        budget empty-$group [without $larger {*}$terms] $cells
    } -returnCodes error -match glob -result "no noise term falls in $group (*)"
}

puts "shares.test: sum of the groups against onoise_spectrum squared"

# The groups add up to 1e-16 V^2/Hz, and these totals lie 1.1e-6 above,
# 0.9e-6 above and 1.1e-6 below
test shares-sum-past {a total 1.1e-6 above the groups fails} -body {
    budget sum-past [edited $larger "onoise_spectrum = 1.0000000000e-08" \
        "onoise_spectrum = 1.0000005500e-08"]
} -returnCodes error -match glob -result {the groups add up to 1e-16 V^2/Hz * 1.1e-06 apart (at most 1e-06, *}

test shares-sum-inside {a total 0.9e-6 above the groups passes} -body {
    set figures [budget sum-inside [edited $larger "onoise_spectrum = 1.0000000000e-08" \
        "onoise_spectrum = 1.0000004500e-08"]]
    list [dict get $figures share_source] [dict get $figures share_m1]
} -result {0.36 0.34}

test shares-sum-past-below {a total 1.1e-6 below the groups fails} -body {
    budget sum-below [edited $larger "onoise_spectrum = 1.0000000000e-08" \
        "onoise_spectrum = 9.9999945000e-09"]
} -returnCodes error -match glob -result {the groups add up to 1e-16 V^2/Hz * 1.1e-06 apart (at most 1e-06, *}

# Rs printed to four digits may lie 5e-13 V/sqrt(Hz) off, 6e-5 of the total
# power, so a total 4.8e-5 above passes with it and fails at full digits
test shares-sum-digits {a term printed to four digits widens the sum's limit by its rounding} -body {
    set total "onoise_spectrum = 1.0000240000e-08"
    set coarse [edited [edited $larger "onoise_spectrum = 1.0000000000e-08" $total] \
        "onoise_rs = 6.0000000000e-09" "onoise_rs = 6.000e-09"]
    set full [edited $larger "onoise_spectrum = 1.0000000000e-08" $total]
    set passed [dict get [budget sum-coarse $coarse] share_source]
    set failed [catch {budget sum-full $full} message]
    puts "  four digits: share_source $passed; full digits: $message"
    list $passed $failed
} -result {0.359983 1}

puts "shares.test: the noise bench on the schematic at ss_hot, 1.62 V"

# Device totals of the noise terms, told apart from their parts by name
proc device_totals {terms} {
    set parts {1overf id igb igd igs rbdb rbpb rbpd rbps rbsb rd rg rs}
    set totals {}
    dict for {name value} $terms {
        if {$name in {frequency inoise_spectrum onoise_spectrum}
                || [regexp {_(thermal|1overf)$} $name]
                || ([regexp {^onoise\.m\..*\.([a-z0-9]+)$} $name -> part] && $part in $parts)} {
            continue
        }
        lappend totals $name
    }
    return $totals
}

test shares-schematic-ss-hot {the source's share gives the bench's NF and every total lands in one group} -body {
    set folder [file join $runs schematic-ss-hot]
    file delete -force $folder
    file mkdir $folder

    # Write the corner and the schematic as signoff hands them over. The bench
    # includes the sizes itself, and a relative include would not resolve in
    # the run folder, so the schematic's own include of them is dropped.
    set header [file join $folder header.spice]
    set cells [file join $folder cells.spice]
    benchrun::writeText $header "[join [benchdeck::header ss 85 1.62] \n]\n"
    set schematic [benchrun::readText [file join $benchdeck::root cells lna lna.spice]]
    benchrun::writeText $cells [edited $schematic ".include sizes.spice"]

    # Run the bench through the runner
    set errors [file join $folder stderr.txt]
    set status [catch {
        exec env SIGNOFF_DIR=$folder SIGNOFF_HEADER=$header SIGNOFF_NETLIST=$cells \
            SIGNOFF_TEMP=85 SIGNOFF_CORNER=ss_hot SIGNOFF_VDD=1.62 \
            [info nameofexecutable] $runner benches/lna/noise.sp 2> $errors
    } output]
    foreach line [split [string trim [benchrun::readText $errors]] \n] {
        puts "  | $line"
    }
    if {$status} {
        error "runner failed: $output"
    }
    set figures [dict create]
    foreach line [split $output \n] {
        if {![regexp {^(\w+) = (\S+)$} $line -> name value]} {
            error "not a figure line: $line"
        }
        dict set figures $name $value
    }

    # Refer the source's share to 290 K and compare with the bench's NF
    set kelvin [expr {85 + 273.15}]
    set share [dict get $figures share_source]
    set factor [expr {1 + (1 - $share) / ($share * 290 / $kelvin)}]
    set nf [expr {10 * log10($factor)}]
    puts [format "  nf_db %.4f from the bench, %.4f from share_source %s" \
        [dict get $figures nf_db] $nf $share]

    # Group the run's own files again and count each device total's groups
    set terms [benchrun::noiseTerms [benchrun::readText [file join $folder noise_terms.txt]]]
    set mapped [string map [list {$ROOT} $benchdeck::root] [benchdeck::read benches/lna/noise.sp]]
    set result [benchrun::shares::budget $terms \
        [benchrun::shares::cellDevices [benchrun::readText [file join $folder cells_tempco.spice]]] \
        [benchrun::shares::benchDevices $mapped [file join $benchdeck::root benches lna]]]
    set totals [device_totals $terms]
    set landed [dict create]
    set sum 0.0
    foreach group $benchrun::shares::groups {
        foreach name [dict get $result groups $group terms] {
            dict incr landed $name
            set sum [expr {$sum + double([dict get $terms $name]) ** 2}]
        }
        puts [format "  %-10s %s from %d terms" $group [dict get $figures share_$group] \
            [llength [dict get $result groups $group terms]]]
    }
    puts "  m1_flicker [dict get $figures share_m1_flicker]"
    set strays {}
    dict for {name count} $landed {
        if {$name ni $totals || $count != 1} {
            lappend strays $name
        }
    }
    set unplaced {}
    foreach name $totals {
        if {[dict get $terms $name] != 0 && ![dict exists $landed $name]} {
            lappend unplaced $name
        }
    }

    # The tests' runs print seven digits, so the sum is held to 1e-5
    set total [expr {double([dict get $terms onoise_spectrum]) ** 2}]
    set gap [expr {abs($sum - $total) / $total}]
    puts [format "  %d device totals, %d placed, sum %.3g from onoise_spectrum squared" \
        [llength $totals] [dict size $landed] $gap]
    puts "  rf_share [dict get $figures rf_share] from the bench"
    list [benchdeck::agree $nf [dict get $figures nf_db] 0.01] $strays $unplaced \
        [expr {$gap <= 1e-5}] \
        [benchdeck::agree [dict get $figures share_rf_body] [dict get $figures rf_share] 1e-5] \
        [file exists [file join $folder noise_shares.txt]]
} -result {1 {} {} 1 1 1}

cleanupTests
