# Two-port model of the block

# A part is a dict of its Y matrix at every frequency (ys, frequency to
# matrix) and its admittance-form noise correlation matrix per 4kT0 and
# hertz at the noise frequency (cy, at f0). Parts in parallel add both.
# Elements in front of a part or in its common lead go through the chain
# or impedance form, as the correlation-matrix method of feedback does.
namespace eval ::danfit::block {
    namespace import ::danfit::complex::add ::danfit::complex::sub \
        ::danfit::complex::mul ::danfit::complex::conj \
        ::danfit::complex::abs ::danfit::complex::scale

    variable t0 290.0
    variable z0 50.0
}

# Fail with the name of the step
proc ::danfit::block::fail {name message} {
    error "block::$name: $message"
}

# Hermitian part of a matrix, (M + M^H) / 2
proc ::danfit::block::hermitianPart {m} {
    set sum [::danfit::twoport::add $m [::danfit::feedback::hermitian $m]]
    return [::danfit::twoport::scale $sum 0.5]
}

# Thermal noise of a passive part of admittance y at a temperature
proc ::danfit::block::thermal {y kelvin} {
    variable t0
    return [::danfit::twoport::scale [hermitianPart $y] [expr {$kelvin / $t0}]]
}

# Frequency of a part's noise matrix, which must be one of its frequencies
proc ::danfit::block::noiseMatrix {part} {
    set f0 [dict get $part f0]
    if {![dict exists $part ys $f0]} {
        fail noiseMatrix "the part has no Y matrix at its noise frequency [::format %g $f0] Hz"
    }
    return [list [dict get $part ys $f0] [dict get $part cy]]
}

# A device from its S at f0 and its noise parameters. Y at the other
# frequencies keeps each element's real part and scales its imaginary part
# with frequency, as for conductances and capacitances.
proc ::danfit::block::device {s params f0 freqs} {
    variable z0
    set y0 [::danfit::twoport::s2y $s $z0]
    set ys [dict create]
    foreach freq [lsort -real -unique [concat $freqs [list $f0]]] {
        set ratio [expr {double($freq) / $f0}]
        dict set ys $freq [lmap element $y0 {
            list [lindex $element 0] [expr {[lindex $element 1] * $ratio}]
        }]
    }
    set ca [::danfit::feedback::chainOf [::danfit::fit::uncorrelated $params]]
    return [dict create f0 $f0 ys $ys cy [::danfit::feedback::admittanceForm $ca $y0]]
}

# A passive two-port from its Y at every frequency, noisy at a temperature
proc ::danfit::block::passive {ys f0 kelvin} {
    if {![dict exists $ys $f0]} {
        fail passive "no Y matrix at the noise frequency [::format %g $f0] Hz"
    }
    return [dict create f0 $f0 ys $ys cy [thermal [dict get $ys $f0] $kelvin]]
}

# A part of n equal copies in parallel
proc ::danfit::block::scaled {part factor} {
    if {![string is double -strict $factor] || $factor <= 0} {
        fail scaled "factor \"$factor\" is not positive"
    }
    dict set part ys [dict map {freq y} [dict get $part ys] {
        ::danfit::twoport::scale $y $factor
    }]
    dict set part cy [::danfit::twoport::scale [dict get $part cy] $factor]
    return $part
}

# Frequencies that two parts share, which must be all of each
proc ::danfit::block::shared {name a b} {
    set first [lsort -real [dict keys [dict get $a ys]]]
    set second [lsort -real [dict keys [dict get $b ys]]]
    if {$first ne $second || [dict get $a f0] != [dict get $b f0]} {
        fail $name "the parts are given at different frequencies"
    }
    return $first
}

# Two parts in parallel at both ports
proc ::danfit::block::parallel {a b} {
    set ys [dict create]
    foreach freq [shared parallel $a $b] {
        dict set ys $freq [::danfit::twoport::add [dict get $a ys $freq] [dict get $b ys $freq]]
    }
    return [dict create f0 [dict get $a f0] ys $ys \
        cy [::danfit::twoport::add [dict get $a cy] [dict get $b cy]]]
}

# A one-port admittance across port 1 or port 2, noisy at a temperature
proc ::danfit::block::shunt {part port admittances kelvin} {
    variable t0
    if {$port ni {1 2}} {
        fail shunt "port \"$port\" is not 1 or 2"
    }
    set index [expr {$port == 1 ? 0 : 3}]
    set ys [dict create]
    dict for {freq y} [dict get $part ys] {
        if {![dict exists $admittances $freq]} {
            fail shunt "no shunt admittance at [::format %g $freq] Hz"
        }
        lset y $index [add [lindex $y $index] [dict get $admittances $freq]]
        dict set ys $freq $y
    }
    set loss [expr {[lindex [dict get $admittances [dict get $part f0]] 0] * $kelvin / $t0}]
    set cy [dict get $part cy]
    lset cy $index [add [lindex $cy $index] [list $loss 0.0]]
    return [dict create f0 [dict get $part f0] ys $ys cy $cy]
}

# A series impedance in front of the input, noisy at a temperature
proc ::danfit::block::inputSeries {part impedances kelvin} {
    variable t0
    lassign [noiseMatrix $part] y0 cy
    set ca [::danfit::feedback::chainForm $cy $y0]
    set ys [dict create]
    dict for {freq y} [dict get $part ys] {
        if {![dict exists $impedances $freq]} {
            fail inputSeries "no series impedance at [::format %g $freq] Hz"
        }
        set front [list {1.0 0.0} [dict get $impedances $freq] {0.0 0.0} {1.0 0.0}]
        set chain [::danfit::twoport::mul $front [::danfit::twoport::y2abcd $y]]
        dict set ys $freq [::danfit::twoport::abcd2y $chain]
        if {$freq == [dict get $part f0]} {
            set carried [::danfit::feedback::carry $front $ca]
        }
    }
    set f0 [dict get $part f0]
    set loss [expr {[lindex [dict get $impedances $f0] 0] * $kelvin / $t0}]
    lset carried 0 [add [lindex $carried 0] [list $loss 0.0]]
    return [dict create f0 $f0 ys $ys \
        cy [::danfit::feedback::admittanceForm $carried [dict get $ys $f0]]]
}

# An impedance in the common lead, noisy at a temperature
proc ::danfit::block::commonLead {part impedances kelvin} {
    variable t0
    lassign [noiseMatrix $part] y0 cy
    set cz [::danfit::feedback::carry [::danfit::twoport::y2z $y0] $cy]
    set ys [dict create]
    dict for {freq y} [dict get $part ys] {
        if {![dict exists $impedances $freq]} {
            fail commonLead "no lead impedance at [::format %g $freq] Hz"
        }
        set lead [::danfit::feedback::pattern series [dict get $impedances $freq]]
        dict set ys $freq [::danfit::twoport::z2y \
            [::danfit::twoport::add [::danfit::twoport::y2z $y] $lead]]
    }
    set f0 [dict get $part f0]
    set loss [expr {[lindex [dict get $impedances $f0] 0] * $kelvin / $t0}]
    set cz [::danfit::twoport::add $cz [::danfit::feedback::pattern series [list $loss 0.0]]]
    set y0 [dict get $ys $f0]
    return [dict create f0 $f0 ys $ys cy [::danfit::feedback::carry $y0 $cz]]
}

# Admittance looking into the input with a load admittance on the output
proc ::danfit::block::inputAdmittance {y load} {
    lassign $y y11 y12 y21 y22
    set across [::danfit::complex::quotient inputAdmittance [mul $y12 $y21] [add $y22 $load]]
    return [sub $y11 $across]
}

# S11 in dB with a load capacitance, at every frequency of the part
proc ::danfit::block::reflection {part cload} {
    variable z0
    set result [dict create]
    dict for {freq y} [dict get $part ys] {
        set load [list 0.0 [expr {2 * acos(-1) * $freq * $cload}]]
        set yin [scale [inputAdmittance $y $load] $z0]
        set gamma [::danfit::complex::quotient reflection [sub {1.0 0.0} $yin] [add {1.0 0.0} $yin]]
        dict set result $freq [expr {20 * log10([abs $gamma])}]
    }
    return $result
}

# Voltage gain 2 v(out) / e_s in dB from a source resistance into a load
# capacitance, at the noise frequency
proc ::danfit::block::gain {part rsource cload} {
    lassign [noiseMatrix $part] y
    set freq [dict get $part f0]
    set load [list 0.0 [expr {2 * acos(-1) * $freq * $cload}]]
    lassign $y y11 y12 y21 y22
    set ratio [::danfit::complex::quotient gain [scale $y21 -1] [add $y22 $load]]
    set source [list [expr {1.0 / $rsource}] 0.0]
    set input [::danfit::complex::quotient gain $source [add $source [inputAdmittance $y $load]]]
    return [expr {20 * log10(2 * [abs [mul $ratio $input]])}]
}

# Noise parameters of a part at its noise frequency
proc ::danfit::block::parameters {part} {
    lassign [noiseMatrix $part] y0 cy
    return [::danfit::feedback::parameters [::danfit::feedback::chainForm $cy $y0]]
}

# Noise figure in dB from a source resistance at T0, from the chain form:
# F = 1 + <|E_n + Z_s I_n|^2> / (4kT0 R_s)
proc ::danfit::block::noiseFigure {part rsource} {
    if {![string is double -strict $rsource] || $rsource <= 0} {
        fail noiseFigure "source resistance \"$rsource\" is not positive"
    }
    lassign [noiseMatrix $part] y0 cy
    lassign [::danfit::feedback::chainForm $cy $y0] c11 c12 c21 c22
    set excess [expr {[lindex $c11 0] + 2 * $rsource * [lindex $c21 0] + $rsource ** 2 * [lindex $c22 0]}]
    return [expr {10 * log10(1 + $excess / $rsource)}]
}

# A weighted sum of parts, as for interpolation between extractions
proc ::danfit::block::combine {parts weights} {
    if {![llength $parts] || [llength $parts] != [llength $weights]} {
        fail combine "[llength $parts] parts and [llength $weights] weights"
    }
    set zero [lrepeat 4 {0.0 0.0}]
    set first [lindex $parts 0]
    set result [dict create f0 [dict get $first f0] \
        ys [dict map {freq y} [dict get $first ys] {set zero}] cy $zero]
    foreach part $parts weight $weights {
        shared combine $result $part
        dict for {freq y} [dict get $part ys] {
            dict set result ys $freq [::danfit::twoport::add [dict get $result ys $freq] \
                [::danfit::twoport::scale $y $weight]]
        }
        dict set result cy [::danfit::twoport::add [dict get $result cy] \
            [::danfit::twoport::scale [dict get $part cy] $weight]]
    }
    return $result
}
