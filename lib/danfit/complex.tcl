# Complex numbers as {re im} lists

namespace eval ::danfit::complex {
    namespace export make re im add sub mul div scale conj abs abs2 arg \
        inverse gamma admittance format
}

# Show a faulty argument on one short line
proc ::danfit::complex::shown {value} {
    set text [string map {\n " " \r " " \t " "} $value]
    if {[string length $text] > 40} {
        set text "[string range $text 0 36]..."
    }
    return $text
}

# True for a finite number
proc ::danfit::complex::finite {value} {
    return [expr {[string is double -strict $value]
        && ![catch {expr {double($value)}} number]
        && $number > -Inf && $number < Inf}]
}

# Check a real number and return it as a double
proc ::danfit::complex::real {name value} {
    if {![finite $value]} {
        error "danfit: complex::$name: \"[shown $value]\" is not a finite number"
    }
    return [expr {double($value)}]
}

# Check a complex number and return it as two doubles
proc ::danfit::complex::operand {name z} {
    if {[catch {llength $z} length] || $length != 2
            || ![finite [lindex $z 0]] || ![finite [lindex $z 1]]} {
        error "danfit: complex::$name: \"[shown $z]\" is not a complex number {re im}"
    }
    lassign $z x y
    return [list [expr {double($x)}] [expr {double($y)}]]
}

# Build a complex number from its parts
proc ::danfit::complex::make {re {im 0.0}} {
    return [list [real make $re] [real make $im]]
}

# Take the real part
proc ::danfit::complex::re {z} {
    return [lindex [operand re $z] 0]
}

# Take the imaginary part
proc ::danfit::complex::im {z} {
    return [lindex [operand im $z] 1]
}

# Add two complex numbers
proc ::danfit::complex::add {a b} {
    lassign [operand add $a] ar ai
    lassign [operand add $b] br bi
    return [list [expr {$ar + $br}] [expr {$ai + $bi}]]
}

# Subtract b from a
proc ::danfit::complex::sub {a b} {
    lassign [operand sub $a] ar ai
    lassign [operand sub $b] br bi
    return [list [expr {$ar - $br}] [expr {$ai - $bi}]]
}

# Multiply two complex numbers
proc ::danfit::complex::mul {a b} {
    lassign [operand mul $a] ar ai
    lassign [operand mul $b] br bi
    return [list [expr {$ar * $br - $ai * $bi}] [expr {$ar * $bi + $ai * $br}]]
}

# Divide, naming the caller when the divisor is zero
proc ::danfit::complex::quotient {name a b} {
    lassign [operand $name $a] ar ai
    lassign [operand $name $b] br bi
    set size [expr {$br * $br + $bi * $bi}]
    if {$size == 0} {
        error "danfit: complex::$name: division by zero"
    }
    return [list [expr {($ar * $br + $ai * $bi) / $size}] \
        [expr {($ai * $br - $ar * $bi) / $size}]]
}

# Divide a by b
proc ::danfit::complex::div {a b} {
    return [quotient div $a $b]
}

# Multiply by a real factor
proc ::danfit::complex::scale {z k} {
    lassign [operand scale $z] x y
    set k [real scale $k]
    return [list [expr {$k * $x}] [expr {$k * $y}]]
}

# Take the conjugate
proc ::danfit::complex::conj {z} {
    lassign [operand conj $z] x y
    return [list $x [expr {-$y}]]
}

# Take the magnitude
proc ::danfit::complex::abs {z} {
    lassign [operand abs $z] x y
    return [expr {hypot($x, $y)}]
}

# Take the squared magnitude
proc ::danfit::complex::abs2 {z} {
    lassign [operand abs2 $z] x y
    return [expr {$x * $x + $y * $y}]
}

# Take the angle in radians
proc ::danfit::complex::arg {z} {
    lassign [operand arg $z] x y
    return [expr {atan2($y, $x)}]
}

# Take the reciprocal
proc ::danfit::complex::inverse {z} {
    return [quotient inverse {1.0 0.0} $z]
}

# Reflection of an admittance against a real reference admittance
proc ::danfit::complex::gamma {y {y0 0.02}} {
    set y [operand gamma $y]
    set y0 [real gamma $y0]
    set reference [list $y0 0.0]
    return [quotient gamma [sub $reference $y] [add $reference $y]]
}

# Admittance of a reflection against a real reference admittance
proc ::danfit::complex::admittance {gamma {y0 0.02}} {
    set gamma [operand admittance $gamma]
    set y0 [real admittance $y0]
    set ratio [quotient admittance [sub {1.0 0.0} $gamma] [add {1.0 0.0} $gamma]]
    return [scale $ratio $y0]
}

# Short text such as 0.123+0.456j
proc ::danfit::complex::format {z} {
    lassign [operand format $z] x y
    return [::format "%.6g%+.6gj" $x $y]
}
