# Noise figure of the block's noise bench

package require tcltest
namespace import ::tcltest::*
source [file join [file dirname [file normalize [info script]]] benchdeck.tcl]
source [file join $benchdeck::root benches lna run.tcl]

set runs [file join $benchdeck::root build tests nf]
set bench [benchdeck::read benches/lna/noise.sp]

# Replace one exact line of a deck, and fail where it is missing
proc replace_line {deck old new} {
    set lines [split $deck \n]
    set index [lsearch -exact $lines $old]
    if {$index < 0} {
        error "line not in the deck: $old"
    }
    return [join [lreplace $lines $index $index $new] \n]
}

# Lines of the bench that add R_f's body noise
proc body_noise_lines {deck} {
    set found {}
    foreach pattern {{^\.param rf_weff } {^\.param rf_body } {^\.param rf_head }
            {^\.model rfbody } {^\.model rfhead } {^Rnf } {^Rnh } {^Vnf } {^Fnf }} {
        set line [lsearch -inline -regexp [split $deck \n] $pattern]
        if {$line eq ""} {
            error "noise bench has no line matching $pattern"
        }
        lappend found $line
    }
    return [join $found \n]
}

puts "nf.test: noise bench at tt, 85 C, against a source at a literal 290 K"

test nf-literal-dtemp-85c {bench NF at 85 C agrees with a literal-dtemp source within 0.05 dB} -body {
    set deck [benchdeck::assemble $bench tt 85 1.8]
    set referred [benchdeck::value \
        [benchdeck::simulate $deck [file join $runs referred]] nf_db]

    # The second run holds the source resistor itself at 290 K
    set literal [replace_line $deck "Rs src rfin 50" "Rs src rfin 50 dtemp=-68.15"]
    set literal [replace_line $literal \
        "let f = 1 + (n_total - n_source) / (n_source * 290 / t_kelvin)" \
        "let f = n_total / n_source"]
    set direct [benchdeck::value \
        [benchdeck::simulate $literal [file join $runs literal]] nf_db]

    puts "  referred in .control $referred dB, literal dtemp $direct dB"
    benchdeck::agree $referred $direct 0.05
} -result 1

puts "nf.test: R_f body noise against 4kTR of the same resistor"

# Deck of R_f alone into an open load, either as the kit models it or with
# the runner's body tempco and the bench's body noise
proc resistor_deck {corrected temp} {
    global bench
    set resistor "XRf rfout gn 0 sky130_fd_pr__res_xhigh_po w={rf_w} l={rf_l}"
    if {$corrected} {
        set resistor [lindex [benchrun::correctLengths $resistor [benchrun::bodyScale $temp]] 0]
    }
    set lines [list \
        "R_f noise check" \
        {*}[danfit::kit::section tt] \
        ".temp $temp" \
        ".include $benchdeck::root/cells/lna/sizes.spice" \
        ".subckt rfonly rfout" \
        $resistor \
        "Vg gn 0 0" \
        ".ends" \
        "Xdut rfout rfonly" \
        "Iprobe 0 rfout dc 1u ac 1" \
        "Rload rfout 0 1e9 noisy=0"]
    if {$corrected} {
        lappend lines [body_noise_lines $bench]
    }
    lappend lines \
        ".control" \
        "op" \
        "let r_dc = v(rfout) / 1u" \
        "print r_dc" \
        "noise v(rfout) Iprobe lin 1 915e6 915e6 1" \
        "setplot noise1" \
        "let n_out = onoise_spectrum^2" \
        "print n_out" \
        ".endc" \
        ".end"
    return [join $lines \n]
}

# Output noise over 4kT times the DC resistance
proc resistor_noise_ratio {corrected temp} {
    global runs
    set folder [file join $runs resistor-$corrected-$temp]
    set output [benchdeck::simulate [resistor_deck $corrected $temp] $folder]
    set resistance [benchdeck::value $output r_dc]
    set noise [benchdeck::value $output n_out]
    set kelvin [expr {$temp + 273.15}]
    set ratio [expr {$noise / (4 * 1.380649e-23 * $kelvin * $resistance)}]
    puts [format "  %s C, %s: R %.1f ohm, noise over 4kTR %.4f" $temp \
        [expr {$corrected ? "with tempco and body noise" : "kit model alone"}] $resistance $ratio]
    return $ratio
}

foreach temp {-40 27 85} {
    test rf-body-noise-$temp "R_f with the bench's body noise gives 4kTR within 2% at $temp C" -body {
        benchdeck::agree [resistor_noise_ratio 1 $temp] 1.0 0.02
    } -result 1

    test rf-kit-model-$temp "the kit's res_xhigh_po alone gives under half of 4kTR at $temp C" -body {
        expr {[resistor_noise_ratio 0 $temp] < 0.5}
    } -result 1
}

cleanupTests
