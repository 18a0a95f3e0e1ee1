# Two-port matrices of danfit

package require tcltest
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path [file join $root lib]
package require danfit

set runs [file join $root build tests twoport]
file delete -force $runs
file mkdir $runs

# Print the relative distance of a from b and say whether it is within tolerance
proc near {label a b tolerance} {
    set distance [danfit::twoport::difference $a $b]
    puts [format "  %s %.2e" $label $distance]
    return [expr {$distance <= $tolerance}]
}

# Return the message of a script that must fail, marking a success or a second line
proc failure {script} {
    if {![catch {uplevel 1 $script} message]} {
        return "no error from $script"
    }
    if {[string first \n $message] >= 0} {
        return "more than one line from $script"
    }
    return $message
}

# T network at 915 MHz
set frequency 915e6
set r1 10.0
set r2 20.0
set zc [danfit::complex::inverse [list 0 [expr {2 * acos(-1) * $frequency * 1e-12}]]]
set tee [danfit::twoport::matrix [danfit::complex::add [list $r1 0] $zc] $zc $zc \
    [danfit::complex::add [list $r2 0] $zc]]

# Asymmetric S of an amplifying device
set active {{0.97 -0.21} {0.004 0.031} {-2.76 0.44} {0.83 -0.09}}

puts "twoport.test: T network by hand, 10 ohm, 1 pF, 20 ohm at 915 MHz"

test twoport-hand-zc {the capacitor impedance is -j173.9398 ohm} -body {
    puts [format "  Zc %.6fj ohm" [danfit::complex::im $zc]]
    expr {[danfit::complex::abs [danfit::complex::sub $zc {0 -173.9398}]] < 5e-5}
} -result 1

test twoport-hand-abcd {ABCD from Z, S and Y matches the hand form} -body {
    set a [danfit::complex::add {1 0} [danfit::complex::div [list $r1 0] $zc]]
    set b [danfit::complex::add [list [expr {$r1 + $r2}] 0] \
        [danfit::complex::div [list [expr {$r1 * $r2}] 0] $zc]]
    set c [danfit::complex::inverse $zc]
    set d [danfit::complex::add {1 0} [danfit::complex::div [list $r2 0] $zc]]
    set hand [danfit::twoport::matrix $a $b $c $d]
    puts "  ABCD [danfit::twoport::format $hand]"
    list [near "from Z" [danfit::twoport::z2abcd $tee] $hand 1e-12] \
        [near "from S" [danfit::twoport::s2abcd [danfit::twoport::z2s $tee]] $hand 1e-12] \
        [near "from Y" [danfit::twoport::y2abcd [danfit::twoport::z2y $tee]] $hand 1e-12]
} -result {1 1 1}

puts "twoport.test: the same T network in ngspice"

# Run the T network through an sp analysis and return its printed figures
proc simulate {folder} {
    # Name the real and imaginary part of every element
    set names {}
    set lets {}
    foreach kind {s y z} vector {S Y Z} {
        foreach ij {1_1 1_2 2_1 2_2} {
            set name $kind[string map {_ {}} $ij]
            lappend names ${name}_re ${name}_im
            lappend lets "let ${name}_re = real(${vector}_$ij)" "let ${name}_im = imag(${vector}_$ij)"
        }
    }

    # Write the deck
    file mkdir $folder
    set channel [open [file join $folder tee.cir] w]
    puts $channel [join [list "T network two-port" \
        "Vp1 p1 0 dc 0 ac 1 portnum 1 z0 50" "Vp2 p2 0 dc 0 ac 0 portnum 2 z0 50" \
        "R1 p1 n 10" "C1 n 0 1p" "R2 n p2 20" \
        .control "set num_threads=1" "set numdgt=12" "sp lin 1 915e6 915e6 1" \
        {*}$lets "print [join $names]" .endc .end] \n]
    close $channel

    # Run ngspice and read its log
    set log [file join $folder ngspice.log]
    if {[danfit::session::batch $folder tee.cir ngspice.log ngspice.err]} {
        error "ngspice exited with an error (see $log)"
    }
    set channel [open $log r]
    set text [read $channel]
    close $channel
    return [readFigures $text $names $log]
}

# Pick each named figure from the text of an ngspice log
proc readFigures {text names log} {
    set figures [dict create]
    foreach name $names {
        if {![regexp -line "^$name = (\\S+)\$" $text -> value]} {
            error "ngspice printed no \"$name\" line (see $log)"
        }
        if {![danfit::complex::finite $value]} {
            error "ngspice printed a garbled \"$name = $value\" line (see $log)"
        }
        dict set figures $name $value
    }
    return $figures
}

# Build one matrix from the printed figures of one kind
proc printed {figures kind} {
    return [lmap ij {11 12 21 22} {
        list [dict get $figures $kind${ij}_re] [dict get $figures $kind${ij}_im]
    }]
}

test twoport-ngspice-run {ngspice prints all 24 figures of S, Y and Z} -body {
    set figures [simulate $runs]
    set spiceS [printed $figures s]
    set spiceY [printed $figures y]
    set spiceZ [printed $figures z]
    puts "  S [danfit::twoport::format $spiceS]"
    dict size $figures
} -result 24

test twoport-ngspice-lacking {a log lacking a figure or with a garbled one fails} -body {
    list [failure {readFigures "s11_re = 0.2\n" {s11_re s11_im} ngspice.log}] \
        [failure {readFigures "s11_re = nan\n" {s11_re} ngspice.log}]
} -result {{ngspice printed no "s11_im" line (see ngspice.log)} {ngspice printed a garbled "s11_re = nan" line (see ngspice.log)}}

test twoport-ngspice-y {s2y of ngspice's S matches ngspice's Y} -body {
    near "Y" [danfit::twoport::s2y $spiceS] $spiceY 1e-6
} -result 1

test twoport-ngspice-z {s2z of ngspice's S matches ngspice's Z and the hand Z} -body {
    list [near "against ngspice" [danfit::twoport::s2z $spiceS] $spiceZ 1e-6] \
        [near "against the hand Z" [danfit::twoport::s2z $spiceS] $tee 1e-6]
} -result {1 1}

puts "twoport.test: round trips on an active S"

test twoport-round-trips {S to Z, Y and ABCD and back, and Z and Y through ABCD} -body {
    set z [danfit::twoport::s2z $active]
    set y [danfit::twoport::s2y $active]
    list [near "S Z S" [danfit::twoport::z2s $z] $active 1e-12] \
        [near "S Y S" [danfit::twoport::y2s $y] $active 1e-12] \
        [near "S ABCD S" [danfit::twoport::abcd2s [danfit::twoport::s2abcd $active]] $active 1e-12] \
        [near "Z ABCD Z" [danfit::twoport::abcd2z [danfit::twoport::z2abcd $z]] $z 1e-12] \
        [near "Y ABCD Y" [danfit::twoport::abcd2y [danfit::twoport::y2abcd $y]] $y 1e-12]
} -result {1 1 1 1 1}

test twoport-reference {a 75 ohm round trip gives back S, and Z does not depend on z0} -body {
    set z [danfit::twoport::s2z $active]
    set other [danfit::twoport::z2s $z 75]
    list [near "Z at 75 ohm" [danfit::twoport::s2z $other 75] $z 1e-12] \
        [near "ABCD at 75 ohm" [danfit::twoport::s2abcd $other 75] [danfit::twoport::z2abcd $z] 1e-12]
} -result {1 1}

test twoport-swap {swapping twice gives back S, and the swap carries through s2z} -body {
    set swapped [danfit::twoport::swap $active]
    puts "  swapped [danfit::twoport::format $swapped]"
    list [expr {[danfit::twoport::swap $swapped] eq [danfit::twoport::check swap $active]}] \
        [near "s2z" [danfit::twoport::s2z $swapped] \
            [danfit::twoport::swap [danfit::twoport::s2z $active]] 1e-12]
} -result {1 1}

puts "twoport.test: products and inverses"

test twoport-inverse {a matrix times its inverse is the identity} -body {
    set z [danfit::twoport::s2z $active]
    list [near "Z Z^-1" [danfit::twoport::mul $z [danfit::twoport::inverse $z]] \
            [danfit::twoport::identity] 1e-12] \
        [near "S^-1 S" [danfit::twoport::mul [danfit::twoport::inverse $active] $active] \
            [danfit::twoport::identity] 1e-12]
} -result {1 1}

test twoport-product {[1+1j 2; 0 -1j] times [1j 1; 1+1j 0] by hand} -body {
    danfit::twoport::format [danfit::twoport::mul {{1 1} {2 0} {0 0} {0 -1}} {{0 1} {1 0} {1 1} {0 0}}]
} -result {[1+3j 1+1j; 1-1j 0+0j]}

test twoport-element {element, det and the elementwise operations on a hand matrix} -body {
    set m [danfit::twoport::matrix {1 0} {2 0} {3 0} {4 1}]
    list [danfit::twoport::element $m 2 1] [danfit::complex::format [danfit::twoport::det $m]] \
        [danfit::twoport::format [danfit::twoport::sub [danfit::twoport::scale $m 2] $m]] \
        [danfit::twoport::format [danfit::twoport::add $m [danfit::twoport::identity]]]
} -result {{3.0 0.0} -2+1j {[1+0j 2+0j; 3+0j 4+1j]} {[2+0j 2+0j; 3+0j 5+1j]}}

puts "twoport.test: faulty input"

test twoport-faulty-matrices {a garbled element and a three-element list fail} -body {
    list [failure {danfit::twoport::matrix {1 2} {x 0} {0 0} {0 0}}] \
        [failure {danfit::twoport::det {{1 0} {2 0} {3 0}}}]
} -result {{danfit: twoport::matrix: "{1 2} {x 0} {0 0} {0 0}" is not a 2 by 2 complex matrix} {danfit: twoport::det: "{1 0} {2 0} {3 0}" is not a 2 by 2 complex matrix}}

test twoport-faulty-index {an index of 3 fails} -body {
    list [failure {danfit::twoport::element $active 3 1}] [failure {danfit::twoport::element $active 1 3}]
} -result {{danfit: twoport::element: indices "3 1" are not 1 or 2} {danfit: twoport::element: indices "1 3" are not 1 or 2}}

test twoport-faulty-reference {a reference impedance of 0 or -50 ohm fails} -body {
    list [failure {danfit::twoport::s2z $active 0}] [failure {danfit::twoport::z2s $tee -50}]
} -result {{danfit: twoport::s2z: reference impedance "0" is not a positive finite number} {danfit: twoport::z2s: reference impedance "-50" is not a positive finite number}}

test twoport-faulty-conversions {missing ABCD, a singular inverse and s2z of the identity fail} -body {
    list [failure {danfit::twoport::z2abcd {{10 0} {0 0} {0 0} {20 0}}}] \
        [failure {danfit::twoport::inverse {{1 0} {2 0} {2 0} {4 0}}}] \
        [failure {danfit::twoport::s2z [danfit::twoport::identity]}]
} -result {{danfit: twoport::z2abcd: Z21 is zero, so the network has no ABCD matrix} {danfit: twoport::inverse: singular matrix} {danfit: twoport::s2z: I - S is singular, so the network has no Z matrix}}

cleanupTests
