# Power gains and stability

namespace eval ::danfit::gains {
    namespace import ::danfit::complex::add ::danfit::complex::sub \
        ::danfit::complex::mul ::danfit::complex::div ::danfit::complex::conj \
        ::danfit::complex::abs ::danfit::complex::abs2
    variable one {1.0 0.0}
}

# Fail with the name of the step
proc ::danfit::gains::fail {name message} {
    error "gains::$name: $message"
}

# S11 S12 S21 S22 of a checked S matrix
proc ::danfit::gains::elements {name s} {
    if {[catch {::danfit::twoport::check $name $s} checked]} {
        fail $name "S is not a 2 by 2 complex matrix"
    }
    return $checked
}

# Check a termination: a passive reflection, below 1 in magnitude
proc ::danfit::gains::termination {name gamma} {
    if {[catch {::danfit::complex::operand $name $gamma} gamma]} {
        fail $name "a termination is not a complex number"
    }
    if {[abs $gamma] >= 1} {
        fail $name "|Gamma| [::format %.4g [abs $gamma]] is not below 1, so the termination is not passive"
    }
    return $gamma
}

# Determinant of S
proc ::danfit::gains::delta {s} {
    lassign [elements delta $s] s11 s12 s21 s22
    return [sub [mul $s11 $s22] [mul $s12 $s21]]
}

# Rollett's stability factor K, Inf for a device with no feedback
proc ::danfit::gains::rollett {s} {
    lassign [elements rollett $s] s11 s12 s21 s22
    set loop [abs [mul $s12 $s21]]
    if {$loop == 0} {
        return Inf
    }
    return [expr {(1 - [abs2 $s11] - [abs2 $s22] + [abs2 [delta $s]]) / (2 * $loop)}]
}

# Unilateral figure of merit U, empty where |S11| or |S22| is not below 1
proc ::danfit::gains::merit {s} {
    lassign [elements merit $s] s11 s12 s21 s22
    set input [expr {1 - [abs2 $s11]}]
    set output [expr {1 - [abs2 $s22]}]
    if {$input <= 0 || $output <= 0} {
        return ""
    }
    return [expr {[abs $s11] * [abs $s12] * [abs $s21] * [abs $s22] / ($input * $output)}]
}

# Bounds in dB of (2-3) over (2-4) that U gives, empty for U of 1 or more
proc ::danfit::gains::meritBounds {u} {
    if {$u eq "" || $u >= 1} {
        return ""
    }
    return [list [expr {-20 * log10(1 + $u)}] [expr {-20 * log10(1 - $u)}]]
}

# Reflection at port 1 with port 2 terminated in gamma2
proc ::danfit::gains::gammaIn {s gamma2} {
    lassign [elements gammaIn $s] s11 s12 s21 s22
    set gamma2 [termination gammaIn $gamma2]
    variable one
    return [add $s11 [div [mul [mul $s12 $s21] $gamma2] [sub $one [mul $s22 $gamma2]]]]
}

# Reflection at port 2 with port 1 terminated in gamma1
proc ::danfit::gains::gammaOut {s gamma1} {
    lassign [elements gammaOut $s] s11 s12 s21 s22
    set gamma1 [termination gammaOut $gamma1]
    variable one
    return [add $s22 [div [mul [mul $s12 $s21] $gamma1] [sub $one [mul $s11 $gamma1]]]]
}

# Power gain (2-3) between gamma1 and gamma2, as a ratio
proc ::danfit::gains::transducer {s gamma1 gamma2} {
    lassign [elements transducer $s] s11 s12 s21 s22
    set gamma1 [termination transducer $gamma1]
    set gamma2 [termination transducer $gamma2]
    variable one
    set loop [sub [mul [sub $one [mul $gamma1 $s11]] [sub $one [mul $gamma2 $s22]]] \
        [mul [mul $gamma1 $gamma2] [mul $s12 $s21]]]
    if {[abs2 $loop] == 0} {
        fail transducer "the terminations close a loop of unit gain"
    }
    return [expr {[abs2 $s21] * (1 - [abs2 $gamma1]) * (1 - [abs2 $gamma2]) / [abs2 $loop]}]
}

# Unilateral power gain (2-4) between gamma1 and gamma2, as a ratio
proc ::danfit::gains::unilateral {s gamma1 gamma2} {
    lassign [elements unilateral $s] s11 s12 s21 s22
    set gamma1 [termination unilateral $gamma1]
    set gamma2 [termination unilateral $gamma2]
    variable one
    set input [expr {(1 - [abs2 $gamma1]) / [abs2 [sub $one [mul $gamma1 $s11]]]}]
    set output [expr {(1 - [abs2 $gamma2]) / [abs2 [sub $one [mul $gamma2 $s22]]]}]
    return [expr {[abs2 $s21] * $input * $output}]
}

# Gains at one pair of terminations. A pair that makes |Gamma_in| or
# |Gamma_out| 1 or more is unstable and has no gain, exact or unilateral.
proc ::danfit::gains::at {s gamma1 gamma2} {
    set in [abs [gammaIn $s $gamma2]]
    set out [abs [gammaOut $s $gamma1]]
    set result [dict create gamma1 [termination at $gamma1] gamma2 [termination at $gamma2] \
        gamma_in $in gamma_out $out stable [expr {$in < 1 && $out < 1}] exact "" unilateral ""]
    if {[dict get $result stable]} {
        dict set result exact [transducer $s $gamma1 $gamma2]
        dict set result unilateral [unilateral $s $gamma1 $gamma2]
    }
    return $result
}

# Gain match (2.8) and its noise factor (2.9), not defined where K < 1
proc ::danfit::gains::gainMatch {s parameters {z0 50.0}} {
    lassign [elements gainMatch $s] s11 s12 s21 s22
    set k [rollett $s]
    if {$k < 1} {
        return [dict create defined 0 reason [::format "K %.4g is below 1" $k]]
    }
    if {[abs $s11] >= 1 || [abs $s22] >= 1} {
        return [dict create defined 0 reason "|S11| or |S22| is not below 1"]
    }
    set result [at $s [conj $s11] [conj $s22]]
    dict set result defined 1
    dict set result factor [::danfit::fit::predict $parameters [conj $s11] $z0]
    if {[dict get $result stable]} {
        dict set result unilateral \
            [expr {[abs2 $s21] / ((1 - [abs2 $s11]) * (1 - [abs2 $s22]))}]
    }
    return $result
}

# Noise match (2.10) and its noise factor (2.11)
proc ::danfit::gains::noiseMatch {s parameters {z0 50.0}} {
    lassign [elements noiseMatch $s] s11 s12 s21 s22
    if {[abs $s22] >= 1} {
        return [dict create defined 0 reason "|S22| is not below 1"]
    }
    set gammaOp [::danfit::fit::gammaOp $parameters $z0]
    set result [at $s $gammaOp [conj $s22]]
    dict set result defined 1
    dict set result factor [dict get $parameters fop]
    if {[dict get $result stable]} {
        variable one
        dict set result unilateral [expr {[abs2 $s21] * (1 - [abs2 $gammaOp])
            / ([abs2 [sub $one [mul $s11 $gammaOp]]] * (1 - [abs2 $s22]))}]
    }
    return $result
}

# Largest gain of the device: the maximum available gain where it is
# unconditionally stable, else the maximum stable gain |S21/S12|
proc ::danfit::gains::maximum {s} {
    lassign [elements maximum $s] s11 s12 s21 s22
    if {[abs $s12] == 0} {
        return [dict create kind none gain ""]
    }
    set ratio [expr {[abs $s21] / [abs $s12]}]
    set k [rollett $s]
    if {$k > 1 && [abs [delta $s]] < 1} {
        return [dict create kind available gain [expr {$ratio * ($k - sqrt($k * $k - 1))}]]
    }
    return [dict create kind stable gain $ratio]
}

# Stability, figure of merit and the three cases of a device: both ports
# at 50 ohm, the gain match and the noise match
proc ::danfit::gains::summary {s parameters {z0 50.0}} {
    set u [merit $s]
    set fifty [at $s {0.0 0.0} {0.0 0.0}]
    dict set fifty defined 1
    dict set fifty factor [::danfit::fit::predict $parameters {0.0 0.0} $z0]
    return [dict create k [rollett $s] delta [abs [delta $s]] u $u \
        bounds [meritBounds $u] maximum [maximum $s] fifty $fifty \
        gain_match [gainMatch $s $parameters $z0] noise_match [noiseMatch $s $parameters $z0]]
}

# Power gain of a terminated .ac run: load power over the available power
# of a source of EMF e and impedance z1, for a voltage vl across load z2
proc ::danfit::gains::acGain {z1 z2 vl {e {1.0 0.0}}} {
    set r1 [lindex [::danfit::complex::operand acGain $z1] 0]
    set g2 [lindex [::danfit::complex::inverse $z2] 0]
    if {$r1 <= 0 || $g2 <= 0} {
        fail acGain "source and load must have a positive real part"
    }
    return [expr {4 * $r1 * $g2 * [abs2 $vl] / [abs2 $e]}]
}

# A ratio in dB, empty for no gain
proc ::danfit::gains::decibels {ratio} {
    if {$ratio eq ""} {
        return ""
    }
    return [::danfit::fit::decibels $ratio]
}

# Pairs of source and load impedances of a file: lines of "name R1 X1 R2 X2"
# in ohms, source first
proc ::danfit::gains::readTerminations {path {z0 50.0}} {
    set pairs {}
    foreach record [::danfit::extract::records $path terminations 4] {
        lassign $record lineNumber name numbers
        lassign $numbers r1 x1 r2 x2
        if {$r1 <= 0 || $r2 <= 0} {
            error "line $lineNumber of $path: R1 and R2 must be positive"
        }
        set pair [dict create name $name z1 [list $r1 $x1] z2 [list $r2 $x2]]
        foreach port {1 2} {
            dict set pair gamma$port [::danfit::complex::gamma \
                [::danfit::complex::inverse [dict get $pair z$port]] [expr {1.0 / $z0}]]
        }
        lappend pairs $pair
    }
    if {![llength $pairs]} {
        error "no termination in $path"
    }
    return $pairs
}

# An ideal L or C of reactance x between two nodes at the analysis frequency
proc ::danfit::gains::reactance {name from to x freq} {
    set omega [expr {2 * acos(-1) * $freq}]
    if {$x > 0} {
        return "L$name $from $to [::format %.12g [expr {$x / $omega}]]"
    }
    return "C$name $from $to [::format %.12g [expr {-1 / ($omega * $x)}]]"
}

# A resistor in series with a reactance between two nodes, as lines
proc ::danfit::gains::impedance {name from to z freq} {
    lassign $z r x
    if {$x == 0} {
        return [list "R$name $from $to [::format %.12g $r]"]
    }
    return [list "R$name $from ${name}x [::format %.12g $r]" \
        [reactance $name ${name}x $to $x $freq]]
}

# Copies of the device with the reported gate, each driven by a source of
# 1 V EMF through its first impedance and loaded by its second
proc ::danfit::gains::netlist {settings} {
    set freq [dict get $settings freq]
    set coupler [::danfit::extract::coupler $settings]
    set resistance [dict get $settings gateResistance]
    set lines {}
    set k 0
    foreach pair [dict get $settings terminations] {
        set t t[incr k]
        lappend lines "" "* Copy between the terminations [dict get $pair name]" \
            "Vd$t dbias$t 0 [::danfit::extract::drain $settings]" \
            "Lg$t gbias g$t 1" \
            "Ld$t dbias$t d$t 1" \
            {*}[::danfit::extract::instance $settings $t d$t g$t]
        set gate g$t
        if {$resistance > 0} {
            lappend lines "Rg$t gx$t g$t [::format %.12g $resistance]"
            set gate gx$t
        }
        lappend lines "Ve$t e$t 0 dc 0 ac 1" \
            {*}[impedance s$t e$t c$t [dict get $pair z1] $freq] \
            "Cc$t c$t $gate $coupler" \
            "Co$t d$t out$t $coupler" \
            {*}[impedance l$t out$t 0 [dict get $pair z2] $freq]

        # Tie the nodes between the couplers and a series capacitor to
        # ground at DC, through chokes that carry no signal
        lappend lines "Lct$t c$t 0 1" "Lot$t out$t 0 1"
    }
    return $lines
}

# Control lines of one .ac run at the analysis frequency, printing the
# voltage across each load
proc ::danfit::gains::control {settings} {
    set freq [dict get $settings freq]
    set lines [list "ac lin 1 $freq $freq 1"]
    set names {}
    set count [llength [dict get $settings terminations]]
    for {set k 1} {$k <= $count} {incr k} {
        lappend lines "let t${k}_vl_re = real(v(outt$k))" "let t${k}_vl_im = imag(v(outt$k))"
        lappend names t${k}_vl_re t${k}_vl_im
    }
    lappend lines "print [join $names]" "destroy ac1"
    return [join $lines \n]
}

# Load voltages of the .ac run
proc ::danfit::gains::readAc {values count} {
    set result {}
    for {set k 1} {$k <= $count} {incr k} {
        lappend result [list [::danfit::session::get $values t${k}_vl_re] \
            [::danfit::session::get $values t${k}_vl_im]]
    }
    return $result
}

# Gains of (2-3) and (2-4) against the .ac run at each pair of terminations,
# with F of eq. (2.1) at the source. An unstable pair has no gain, so its
# .ac figure is not compared.
proc ::danfit::gains::check {s parameters pairs voltages {z0 50.0}} {
    set rows {}
    foreach pair $pairs voltage $voltages {
        set row [dict merge $pair [at $s [dict get $pair gamma1] [dict get $pair gamma2]]]
        dict set row factor [::danfit::fit::predict $parameters [dict get $pair gamma1] $z0]
        set ac [acGain [dict get $pair z1] [dict get $pair z2] $voltage]
        dict set row voltage $voltage
        dict set row ac ""
        if {[dict get $row stable]} {
            dict set row ac $ac
            dict set row error_db [expr {10 * log10([dict get $row exact] / $ac)}]
        }
        lappend rows $row
    }
    return $rows
}

# The rows of stable pairs, which alone carry an error to judge
proc ::danfit::gains::judged {rows} {
    set result {}
    foreach row $rows {
        if {[dict get $row stable]} {
            lappend result $row
        }
    }
    return $result
}
