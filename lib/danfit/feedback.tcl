# Noise parameters through feedback

namespace eval ::danfit::feedback {
    namespace import ::danfit::complex::add ::danfit::complex::sub \
        ::danfit::complex::mul ::danfit::complex::conj \
        ::danfit::complex::abs ::danfit::complex::abs2 ::danfit::complex::scale

    # Reference temperature of R_n and G_n1, and the reference impedance
    variable t0 290.0
    variable z0 50.0

    # Options of the command line, each a position and a kind of element
    variable elements {
        series-l {series l} series-c {series c} series-r {series r}
        shunt-l {shunt l} shunt-c {shunt c} shunt-r {shunt r}
    }

    variable defaults [dict merge {from {} out {} quiet 0 sweep-series-l {}} \
        [dict map {option entry} $elements {list}]]

    # Refinement of the sweep: golden-section steps between grid points
    variable refineSteps 60

    variable feedbackName feedback.csv
    variable sweepName sweep.csv
}

# Fail with the name of the step
proc ::danfit::feedback::fail {name message} {
    error "feedback::$name: $message"
}

# Conjugate transpose of a 2 by 2 matrix
proc ::danfit::feedback::hermitian {m} {
    lassign [::danfit::twoport::check hermitian $m] m11 m12 m21 m22
    return [list [conj $m11] [conj $m21] [conj $m12] [conj $m22]]
}

# Product a m a^H, which carries a correlation matrix through a map a
proc ::danfit::feedback::carry {a m} {
    return [::danfit::twoport::mul [::danfit::twoport::mul $a $m] [hermitian $a]]
}

# Matrices J (series-series) and K (shunt-shunt) times a complex value
proc ::danfit::feedback::pattern {position value} {
    set minus [scale $value -1]
    switch -- $position {
        series {return [list $value $value $value $value]}
        shunt {return [list $value $minus $minus $value]}
    }
    fail pattern "unknown position \"$position\""
}

# Noise parameters of a chain-form correlation matrix. A G_n1 below zero by
# rounding alone, as for a network whose only noise is one resistor, is 0.
proc ::danfit::feedback::parameters {matrix} {
    lassign [::danfit::twoport::check parameters $matrix] c11 c12 c21 c22
    set rn [lindex $c11 0]
    if {$rn <= 0} {
        fail parameters "R_n [::format %.4g $rn] is not positive"
    }
    set ygamma [scale $c21 [expr {1.0 / $rn}]]
    set gn1 [expr {[lindex $c22 0] - [abs2 $c21] / $rn}]
    if {$gn1 < 0 && -$gn1 <= 1e-9 * [lindex $c22 0]} {
        set gn1 0.0
    }
    return [uncorrelatedParameters [dict create rn $rn gn1 $gn1 \
        ggamma [lindex $ygamma 0] bgamma [lindex $ygamma 1]]]
}

# Noise parameters of the uncorrelated form, failing by name
proc ::danfit::feedback::uncorrelatedParameters {u} {
    if {[catch {::danfit::fit::correlated $u} params]} {
        fail parameters "the transformed noise is not physical ([lindex [split $params \n] 0])"
    }
    return $params
}

# The four-port of the feedback network as ABCD blocks {A B C D}, each
# 2 by 2, relating the outer ports to the transistor's ports
proc ::danfit::feedback::fourPort {position value} {
    set identity [::danfit::twoport::identity]
    set zero [lrepeat 4 {0.0 0.0}]
    switch -- $position {
        series {return [list $identity [pattern series $value] $zero $identity]}
        shunt {return [list $identity $zero [pattern shunt $value] $identity]}
    }
    fail fourPort "unknown position \"$position\""
}

# Z of the fed-back network, (A Z + B)(C Z + D)^-1
proc ::danfit::feedback::fedBack {z blocks} {
    lassign $blocks a b c d
    set top [::danfit::twoport::add [::danfit::twoport::mul $a $z] $b]
    set bottom [::danfit::twoport::add [::danfit::twoport::mul $c $z] $d]
    if {[catch {::danfit::twoport::inverse $bottom} inverse]} {
        fail fedBack "C Z + D is singular, so the fed-back network has no Z matrix"
    }
    return [::danfit::twoport::mul $top $inverse]
}

# M1 - Z M2 of section 4, which maps E_n and I_n to the open-circuit
# noise voltages of a network of impedance matrix Z
proc ::danfit::feedback::openCircuit {z} {
    lassign [::danfit::twoport::check openCircuit $z] z11 z12 z21 z22
    return [list {1.0 0.0} [scale $z11 -1] {0.0 0.0} [scale $z21 -1]]
}

# X = (M1 - Z' M2)^-1 (A - Z' C) (M1 - Z M2), with Z' the fed-back network
proc ::danfit::feedback::xMatrix {z blocks} {
    lassign $blocks a b c d
    set zf [fedBack $z $blocks]
    if {[catch {::danfit::twoport::inverse [openCircuit $zf]} back]} {
        fail xMatrix "Z'21 is zero, so the fed-back network has no chain-form noise sources"
    }
    set middle [::danfit::twoport::sub $a [::danfit::twoport::mul $zf $c]]
    return [::danfit::twoport::mul [::danfit::twoport::mul $back $middle] [openCircuit $z]]
}

# R'_n, G'_n1 and Y'_gamma through X, as section 4 writes them, from the
# uncorrelated form {rn gn1 ggamma bgamma}
proc ::danfit::feedback::throughX {u x} {
    set rn [dict get $u rn]
    set gn1 [dict get $u gn1]
    set ygamma [list [dict get $u ggamma] [dict get $u bgamma]]
    lassign [::danfit::twoport::check throughX $x] x11 x12 x21 x22

    set voltage [add $x11 [mul $x12 $ygamma]]
    set current [add $x21 [mul $x22 $ygamma]]
    set rnNew [expr {[abs2 $voltage] * $rn + [abs2 $x12] * $gn1}]
    set cross [add [scale [mul $current [conj $voltage]] $rn] [scale [mul [conj $x12] $x22] $gn1]]
    if {$rnNew <= 0} {
        return [dict create rn 0.0 gn1 0.0 ggamma 0.0 bgamma 0.0]
    }
    set ygammaNew [scale $cross [expr {1.0 / $rnNew}]]
    set gn1New [expr {[abs2 $current] * $rn + [abs2 $x22] * $gn1 - [abs2 $ygammaNew] * $rnNew}]
    return [dict create rn $rnNew gn1 $gn1New \
        ggamma [lindex $ygammaNew 0] bgamma [lindex $ygammaNew 1]]
}

# Chain-form correlation matrix of the uncorrelated form, per 4kT0 and
# hertz: E_n and I_n = I_n1 + Y_gamma E_n in front of the noiseless two-port
proc ::danfit::feedback::chainOf {u} {
    set rn [dict get $u rn]
    set ygamma [list [dict get $u ggamma] [dict get $u bgamma]]
    set cross [scale $ygamma $rn]
    return [list [list $rn 0.0] [conj $cross] $cross \
        [list [expr {[dict get $u gn1] + $rn * [abs2 $ygamma]}] 0.0]]
}

# Open-circuit noise voltages of the element's own resistance in the
# fed-back network zf, per 4kT0 and hertz, at a temperature in kelvin
proc ::danfit::feedback::ownNoise {position value zf kelvin} {
    variable t0
    set loss [expr {[lindex $value 0] * $kelvin / $t0}]
    switch -- $position {
        series {
            # The lead's noise voltage appears at both ports
            return [pattern series [list $loss 0.0]]
        }
        shunt {
            # The element's noise current, from port 2 into port 1, seen through Z'
            return [carry $zf [pattern shunt [list $loss 0.0]]]
        }
    }
    fail ownNoise "unknown position \"$position\""
}

# The X-matrix method: the device's noise through X, and the element's own
# noise carried to chain form through M1 - Z' M2. The device's noise is in
# the uncorrelated form, all zero for a noiseless device.
proc ::danfit::feedback::byX {u s network kelvin} {
    variable z0
    set position [dict get $network position]
    set value [dict get $network value]
    set z [::danfit::twoport::s2z $s $z0]
    set blocks [fourPort $position $value]
    set zf [fedBack $z $blocks]
    set x [xMatrix $z $blocks]
    set lossless [chainOf [throughX $u $x]]
    set back [::danfit::twoport::inverse [openCircuit $zf]]
    set own [carry $back [ownNoise $position $value $zf $kelvin]]
    set total [::danfit::twoport::add $lossless $own]
    return [dict create params [parameters $total] s [::danfit::twoport::z2s $zf $z0] x $x]
}

# Admittance-form correlation matrix of a chain-form one, for a network of
# admittance matrix y
proc ::danfit::feedback::admittanceForm {ca y} {
    lassign [::danfit::twoport::check admittanceForm $y] y11 y12 y21 y22
    return [carry [list [scale $y11 -1] {1.0 0.0} [scale $y21 -1] {0.0 0.0}] $ca]
}

# Chain-form correlation matrix of an admittance-form one
proc ::danfit::feedback::chainForm {cy y} {
    lassign [::danfit::twoport::y2abcd $y] a11 a12 a21 a22
    return [carry [list {0.0 0.0} $a12 {1.0 0.0} $a22] $cy]
}

# The correlation-matrix method: the impedance-form matrix is kept by a
# series-series element and the admittance-form matrix by a shunt-shunt
# one, and a resistive element adds 2kT Re(Z_f) or 2kT Re(Y_f)
proc ::danfit::feedback::byCorrelation {u s network kelvin} {
    variable z0
    variable t0
    set position [dict get $network position]
    set value [dict get $network value]
    set ca [chainOf $u]
    set own [pattern $position [list [expr {[lindex $value 0] * $kelvin / $t0}] 0.0]]
    switch -- $position {
        series {
            set z [::danfit::twoport::s2z $s $z0]
            lassign $z z11 z12 z21 z22
            set toZ [list {1.0 0.0} [scale $z11 -1] {0.0 0.0} [scale $z21 -1]]
            set zNew [::danfit::twoport::add $z [pattern series $value]]
            lassign [::danfit::twoport::z2abcd $zNew] a11 a12 a21 a22
            set fromZ [list {1.0 0.0} [scale $a11 -1] {0.0 0.0} [scale $a21 -1]]
            set cz [::danfit::twoport::add [carry $toZ $ca] $own]
            set sNew [::danfit::twoport::z2s $zNew $z0]
            set total [carry $fromZ $cz]
        }
        shunt {
            set y [::danfit::twoport::s2y $s $z0]
            set yNew [::danfit::twoport::add $y [pattern shunt $value]]
            set cy [::danfit::twoport::add [admittanceForm $ca $y] $own]
            set sNew [::danfit::twoport::y2s $yNew $z0]
            set total [chainForm $cy $yNew]
        }
        default {
            fail byCorrelation "unknown position \"$position\""
        }
    }
    return [dict create params [parameters $total] s $sNew]
}

# Impedance of one element at an angular frequency
proc ::danfit::feedback::impedance {kind amount omega} {
    switch -- $kind {
        l {return [list 0.0 [expr {$omega * $amount}]]}
        c {return [list 0.0 [expr {-1.0 / ($omega * $amount)}]]}
        r {return [list [expr {double($amount)}] 0.0]}
    }
    fail impedance "unknown element \"$kind\""
}

# The network of a list of elements {kind amount}, all in one position.
# Elements in the common lead are in series, so their impedances add;
# elements from output to input are in parallel, so their admittances add.
proc ::danfit::feedback::network {position elements freq} {
    set omega [expr {2 * acos(-1) * $freq}]
    set total {0.0 0.0}
    foreach element $elements {
        lassign $element kind amount
        set z [impedance $kind $amount $omega]
        if {$position eq "shunt"} {
            set z [::danfit::complex::inverse $z]
        }
        set total [add $total $z]
    }
    if {$position eq "shunt" && [abs $total] == 0} {
        fail network "the shunt elements resonate to an open circuit"
    }
    return [dict create position $position elements $elements value $total]
}

# Positive value of one element option, with an optional SPICE suffix
proc ::danfit::feedback::amount {option text} {
    set value [::danfit::extract::number $text -$option]
    if {$value <= 0} {
        set kind [dict get {l inductance c capacitance r resistance} [string index $option end]]
        error "-$option must be a positive $kind, not \"$text\""
    }
    return $value
}

# Check and complete the settings of one transform
proc ::danfit::feedback::settings {options} {
    variable defaults
    variable elements
    set settings [::danfit::extract::merged $defaults $options]
    set from [dict get $settings from]
    if {$from eq ""} {
        error "-from is required (the folder of a danfit extract run)"
    }
    if {![file isdirectory $from]} {
        error "no run folder $from"
    }

    # Collect the elements and their one position
    set chosen {}
    set positions {}
    dict for {option entry} $elements {
        set text [dict get $settings $option]
        if {$text eq ""} {
            continue
        }
        lassign $entry position kind
        lappend chosen [list $kind [amount $option $text]]
        lappend positions $position
    }
    set sweep [dict get $settings sweep-series-l]
    if {$sweep ne ""} {
        lappend positions series
        dict set settings sweep [sweepRange $sweep]
    } else {
        dict set settings sweep {}
    }
    set positions [lsort -unique $positions]
    if {![llength $positions]} {
        error "no feedback element: give -series-l, -series-c, -series-r, -shunt-l, -shunt-c, -shunt-r or -sweep-series-l"
    }
    if {[llength $positions] > 1} {
        error "series and shunt elements cannot be mixed in one call, because their order around the device is not defined"
    }
    dict set settings position [lindex $positions 0]
    dict set settings elements $chosen
    if {[dict get $settings out] eq ""} {
        dict set settings out [file join $from feedback]
    }
    return $settings
}

# FROM TO STEPS of -sweep-series-l as inductances and a count of points
proc ::danfit::feedback::sweepRange {text} {
    if {[catch {llength $text} count] || $count != 3} {
        error "-sweep-series-l takes FROM TO STEPS"
    }
    lassign $text low high steps
    set low [::danfit::extract::number $low "-sweep-series-l FROM"]
    set high [::danfit::extract::number $high "-sweep-series-l TO"]
    if {$low < 0 || $high <= $low} {
        error "-sweep-series-l needs 0 <= FROM < TO"
    }
    if {![string is integer -strict $steps] || $steps < 3} {
        error "-sweep-series-l STEPS must be a whole number of at least 3"
    }
    return [list $low $high $steps]
}

# The reported parameters, S, temperature and frequency of a run folder
proc ::danfit::feedback::readRun {folder} {
    set run [::danfit::circles::readRun $folder]
    set row [dict get $run row]
    if {![string is double -strict [dict get $row temp_c]]} {
        error "results.csv in $folder: temp_c is \"[dict get $row temp_c]\""
    }
    dict set run kelvin [expr {[dict get $row temp_c] + 273.15}]
    dict set run freq [dict get $row freq_hz]
    return $run
}

# Distance |S11* - Gamma_op| of a fed-back result
proc ::danfit::feedback::distance {result} {
    variable z0
    set gammaOp [::danfit::fit::gammaOp [dict get $result params] $z0]
    return [abs [sub [conj [lindex [dict get $result s] 0]] $gammaOp]]
}

# The run's device fed back through elements, by the X-matrix method
proc ::danfit::feedback::through {run position elements} {
    set network [network $position $elements [dict get $run freq]]
    set u [::danfit::fit::uncorrelated [dict get $run parameters]]
    set result [byX $u [dict get $run s] $network [dict get $run kelvin]]
    dict set result network $network
    dict set result distance [distance $result]
    return $result
}

# Sweep a series inductor with the other series elements, and refine the
# least distance between the grid points either side of it
proc ::danfit::feedback::sweep {run elements range say} {
    variable refineSteps
    lassign $range low high steps
    set rows {}
    set best 0
    for {set k 0} {$k < $steps} {incr k} {
        set inductance [expr {$low + ($high - $low) * $k / ($steps - 1.0)}]
        lappend rows [list $inductance [sweptDistance $run $elements $inductance]]
        if {[lindex $rows $k 1] < [lindex $rows $best 1]} {
            set best $k
        }
    }
    if {$say} {
        puts stderr [format "danfit: swept %d series inductances, least |S11* - Gamma_op| on the grid at %g nH" \
            $steps [expr {1e9 * [lindex $rows $best 0]}]]
    }

    # Golden-section search between the neighbours of the least point
    set left [lindex $rows [expr {max(0, $best - 1)}] 0]
    set right [lindex $rows [expr {min($steps - 1, $best + 1)}] 0]
    set ratio [expr {(sqrt(5) - 1) / 2}]
    set a [expr {$right - $ratio * ($right - $left)}]
    set b [expr {$left + $ratio * ($right - $left)}]
    set fa [sweptDistance $run $elements $a]
    set fb [sweptDistance $run $elements $b]
    for {set k 0} {$k < $refineSteps} {incr k} {
        if {$fa < $fb} {
            set right $b
            set b $a
            set fb $fa
            set a [expr {$right - $ratio * ($right - $left)}]
            set fa [sweptDistance $run $elements $a]
        } else {
            set left $a
            set a $b
            set fa $fb
            set b [expr {$left + $ratio * ($right - $left)}]
            set fb [sweptDistance $run $elements $b]
        }
    }
    set inductance [expr {($left + $right) / 2}]
    set edge [expr {$best == 0 || $best == $steps - 1}]
    return [dict create rows $rows inductance $inductance \
        distance [sweptDistance $run $elements $inductance] edge $edge]
}

# A swept inductance as a list of elements, empty at 0 nH
proc ::danfit::feedback::swept {inductance} {
    if {$inductance <= 0} {
        return {}
    }
    return [list [list l $inductance]]
}

# Distance at one swept inductance
proc ::danfit::feedback::sweptDistance {run elements inductance} {
    return [dict get [through $run series [concat $elements [swept $inductance]]] distance]
}

# Print a progress line
proc ::danfit::feedback::say {settings message} {
    if {![dict get $settings quiet]} {
        puts stderr "danfit: $message"
        flush stderr
    }
}

# Transform the parameters of one run folder and write the result folder
proc ::danfit::feedback::run {options} {
    variable z0
    set settings [settings $options]
    set from [dict get $settings from]
    say $settings "reading the run in $from"
    set run [readRun $from]
    set elements [dict get $settings elements]
    set position [dict get $settings position]

    set result [dict create settings $settings run $run sweep {}]
    if {[llength [dict get $settings sweep]]} {
        set sweep [sweep $run $elements [dict get $settings sweep] \
            [expr {![dict get $settings quiet]}]]
        dict set result sweep $sweep
        lappend elements {*}[swept [dict get $sweep inductance]]
        say $settings [format "closest approach at %.4g nH, |S11* - Gamma_op| %.4g" \
            [expr {1e9 * [dict get $sweep inductance]}] [dict get $sweep distance]]
        if {[dict get $sweep edge]} {
            say $settings "the least distance lies at an end of the sweep, so the closest approach may lie outside it"
        }
    }
    say $settings "transforming the noise parameters through the [describe $position $elements]"
    set after [through $run $position $elements]
    set before [dict create params [dict get $run parameters] s [dict get $run s]]
    dict set before distance [distance $before]
    dict set result before $before
    dict set result after $after
    dict set result gains [::danfit::gains::summary [dict get $after s] [dict get $after params] $z0]

    set out [dict get $settings out]
    set partial $out.partial
    file delete -force $partial
    file mkdir $partial
    say $settings "writing the results"
    write $partial $result
    file delete -force $out
    file rename $partial $out
    say $settings "results in $out"
    return $result
}

# Elements as text, such as "series L 1 nH and R 2 ohm"
proc ::danfit::feedback::describe {position elements} {
    set parts {}
    foreach element $elements {
        lassign $element kind amount
        switch -- $kind {
            l {lappend parts [::format "L %.4g nH" [expr {1e9 * $amount}]]}
            c {lappend parts [::format "C %.4g fF" [expr {1e15 * $amount}]]}
            r {lappend parts [::format "R %.4g ohm" $amount]}
        }
    }
    if {![llength $parts]} {
        return "$position position with no element"
    }
    return "$position [join $parts { and }]"
}

# Figures of one parameter set and its S, as a dict by column
proc ::danfit::feedback::figures {entry} {
    variable z0
    set params [dict get $entry params]
    set u [::danfit::fit::uncorrelated $params]
    lassign [::danfit::report::polar [::danfit::fit::gammaOp $params $z0]] magnitude angle
    lassign [::danfit::report::polar [lindex [dict get $entry s] 0]] s11 s11deg
    return [dict create fop [dict get $params fop] \
        nfop_db [::danfit::fit::decibels [dict get $params fop]] \
        rn_ohm [dict get $params rn] gop_s [dict get $params gop] bop_s [dict get $params bop] \
        gamma_op_mag $magnitude gamma_op_deg $angle gn1_s [dict get $u gn1] \
        ggamma_s [dict get $u ggamma] bgamma_s [dict get $u bgamma] \
        nf50_db [::danfit::fit::decibels [::danfit::fit::predict $params {0.0 0.0} $z0]] \
        s11_mag $s11 s11_deg $s11deg distance [dict get $entry distance]]
}

# Write results.csv, sparam.csv and gains.csv in the form of an extraction,
# so that circles can read the fed-back device, and feedback.csv beside them
proc ::danfit::feedback::write {folder result} {
    variable feedbackName
    variable sweepName
    set run [dict get $result run]
    set after [dict get $result after]
    set gains [dict get $result gains]
    set network [dict get $after network]

    # One transformed row of the reported gate
    set fields [dict merge [dict get $run row] [figures $after]]
    dict set fields method transformed
    foreach column {spice_nfmin_db spice_rn_ohm spice_nf50_db residual_db residual_max_db bspread_s} {
        dict set fields $column ""
    }
    dict set fields k [dict get $gains k]
    dict set fields delta_mag [dict get $gains delta]
    dict set fields u [dict get $gains u]
    dict set fields gmax_db [::danfit::gains::decibels [dict get $gains maximum gain]]
    dict set fields gmax_kind [dict get $gains maximum kind]
    set columns $::danfit::report::columns
    ::danfit::report::writeFile [file join $folder $::danfit::report::resultsName] \
        [list [join $columns ,] [::danfit::report::csvLine [lmap column $columns {
            ::danfit::report::field $fields $column
        }]]]

    set s [dict get $after s]
    set sparam [dict create s $s y [::danfit::twoport::s2y $s] z [::danfit::twoport::s2z $s] \
        abcd [::danfit::twoport::s2abcd $s]]
    ::danfit::report::writeFile [file join $folder $::danfit::report::sparamName] \
        [::danfit::report::sparamLines $sparam]
    ::danfit::report::writeFile [file join $folder $::danfit::report::gainsName] \
        [::danfit::report::gainLines [dict create gains $gains]]

    set names {fop nfop_db rn_ohm gop_s bop_s gamma_op_mag gamma_op_deg gn1_s ggamma_s bgamma_s
        nf50_db s11_mag s11_deg distance}
    set lines [list [join [list case network {*}$names] ,]]
    foreach {label entry text} [list before [dict get $result before] none \
            after $after [describe [dict get $network position] [dict get $network elements]]] {
        set values [figures $entry]
        lappend lines [::danfit::report::csvLine [list $label $text \
            {*}[lmap name $names {dict get $values $name}]]]
    }
    ::danfit::report::writeFile [file join $folder $feedbackName] $lines

    set sweep [dict get $result sweep]
    if {[llength $sweep]} {
        set lines [list "l_s_h,distance"]
        foreach row [dict get $sweep rows] {
            lappend lines [::danfit::report::csvLine $row]
        }
        lappend lines "# refined,[::format %.10g [dict get $sweep inductance]],[::format %.10g [dict get $sweep distance]]"
        ::danfit::report::writeFile [file join $folder $sweepName] $lines
    }
}

# The terminal table of a transform
proc ::danfit::feedback::table {result} {
    set run [dict get $result run]
    set after [dict get $result after]
    set network [dict get $after network]
    set row [dict get $run row]
    lappend lines [::format "%s gate of %s at %s, %s C, %g MHz, from %s" [dict get $run gate] \
        [dict get $row device] [dict get $row corner] [dict get $row temp_c] \
        [expr {[dict get $row freq_hz] / 1e6}] [dict get $result settings from]]
    set value [dict get $network value]
    set label [expr {[dict get $network position] eq "series" ? "Z_f" : "Y_f"}]
    set unit [expr {$label eq "Z_f" ? "ohm" : "mS"}]
    set shown [expr {$label eq "Z_f" ? $value : [scale $value 1e3]}]
    lappend lines [::format "feedback  %s, %s = %s %s" \
        [describe [dict get $network position] [dict get $network elements]] \
        $label [::danfit::complex::format $shown] $unit]

    set sweep [dict get $result sweep]
    if {[llength $sweep]} {
        lassign [dict get $result settings sweep] low high steps
        set note [expr {[dict get $sweep edge] ? ", at the edge of the sweep" : ""}]
        lappend lines [::format "sweep     series L from %g to %g nH in %d points: closest approach at L_s %.4f nH, |S11* - Gamma_op| %.5f%s" \
            [expr {1e9 * $low}] [expr {1e9 * $high}] $steps \
            [expr {1e9 * [dict get $sweep inductance]}] [dict get $sweep distance] $note]
    }

    lappend lines "" [::format "%-7s %7s %7s %8s %8s %8s %10s %7s %8s %8s %8s %7s %8s %7s %9s" \
        case F_op NF_op R_n G_op B_op |Gamma_op| angle G_n1 G_gamma B_gamma NF_50 |S11| angle |S11*-G_op|]
    lappend lines [::format "%-7s %7s %7s %8s %8s %8s %10s %7s %8s %8s %8s %7s %8s %7s %9s" \
        "" "" dB ohm mS mS "" deg mS mS mS dB "" deg ""]
    foreach label {before after} {
        set f [figures [dict get $result $label]]
        lappend lines [::format "%-7s %7.4f %7.3f %8.2f %8.4f %8.4f %10.4f %7.2f %8.5f %8.5f %8.4f %7.3f %8.4f %7.2f %9.5f" \
            $label [dict get $f fop] [dict get $f nfop_db] [dict get $f rn_ohm] \
            [expr {1e3 * [dict get $f gop_s]}] [expr {1e3 * [dict get $f bop_s]}] \
            [dict get $f gamma_op_mag] [dict get $f gamma_op_deg] [expr {1e3 * [dict get $f gn1_s]}] \
            [expr {1e3 * [dict get $f ggamma_s]}] [expr {1e3 * [dict get $f bgamma_s]}] \
            [dict get $f nf50_db] [dict get $f s11_mag] [dict get $f s11_deg] [dict get $f distance]]
    }
    lassign [::danfit::report::polar [conj [lindex [dict get $after s] 0]]] magnitude angle
    lassign [::danfit::report::polar [::danfit::fit::gammaOp [dict get $after params]]] gm ga
    lappend lines [::format "after feedback, S11* is %.4f at %.2f deg and Gamma_op %.4f at %.2f deg" \
        $magnitude $angle $gm $ga]

    # Gains of the fed-back device, as extract prints them
    set report [dict create settings [dict create freq [dict get $row freq_hz]] \
        sparam [dict create s [dict get $after s]] gains [dict get $result gains]]
    lappend lines "" {*}[gainLines $report [dict get $run gate]]
    lappend lines "" "results in [dict get $result settings out]"
    return [join $lines \n]
}

# The gains table of extract for the fed-back S
proc ::danfit::feedback::gainLines {report gate} {
    set lines [::danfit::report::gainTable [dict merge $report \
        [dict create reportedGate $gate]]]
    return [lreplace $lines 0 0 [::format "S-parameters after feedback at %g MHz, 50 ohm" \
        [expr {[dict get $report settings freq] / 1e6}]]]
}
