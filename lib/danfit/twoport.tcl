# Two-port matrices and conversions

namespace eval ::danfit::twoport {
    namespace export matrix check element identity add sub scale mul det \
        inverse swap s2z z2s s2y y2s z2y y2z z2abcd abcd2z y2abcd abcd2y \
        s2abcd abcd2s difference format
}

# Check a 2 by 2 matrix and return it as doubles
proc ::danfit::twoport::check {name m} {
    if {[catch {llength $m} length] || $length != 4
            || [catch {lmap z $m {::danfit::complex::operand $name $z}} result]} {
        error "danfit: twoport::$name: \"[::danfit::complex::shown $m]\" is not a 2 by 2 complex matrix"
    }
    return $result
}

# Check a reference impedance and return it as a double
proc ::danfit::twoport::reference {name z0} {
    if {![::danfit::complex::finite $z0] || $z0 <= 0} {
        error "danfit: twoport::$name: reference impedance \"[::danfit::complex::shown $z0]\" is not a positive finite number"
    }
    return [expr {double($z0)}]
}

# Divide four numbers by a denominator, failing when it is zero or the result is not finite
proc ::danfit::twoport::divide {name numbers denominator message} {
    set quotients [catch {lmap z $numbers {::danfit::complex::div $z $denominator}} result]
    if {$quotients || [catch {check $name $result} result]} {
        error "danfit: twoport::$name: $message"
    }
    return $result
}

# Build a matrix from its four elements in row order
proc ::danfit::twoport::matrix {m11 m12 m21 m22} {
    return [check matrix [list $m11 $m12 $m21 $m22]]
}

# Take the element in row i and column j
proc ::danfit::twoport::element {m i j} {
    set m [check element $m]
    if {$i ni {1 2} || $j ni {1 2}} {
        error "danfit: twoport::element: indices \"[::danfit::complex::shown "$i $j"]\" are not 1 or 2"
    }
    return [lindex $m [expr {2 * ($i - 1) + $j - 1}]]
}

# Build the identity matrix
proc ::danfit::twoport::identity {} {
    return {{1.0 0.0} {0.0 0.0} {0.0 0.0} {1.0 0.0}}
}

# Add two matrices
proc ::danfit::twoport::add {a b} {
    return [lmap x [check add $a] y [check add $b] {::danfit::complex::add $x $y}]
}

# Subtract b from a
proc ::danfit::twoport::sub {a b} {
    return [lmap x [check sub $a] y [check sub $b] {::danfit::complex::sub $x $y}]
}

# Multiply a matrix by a real factor
proc ::danfit::twoport::scale {m k} {
    set k [::danfit::complex::real scale $k]
    return [lmap z [check scale $m] {::danfit::complex::scale $z $k}]
}

# Multiply two matrices
proc ::danfit::twoport::mul {a b} {
    lassign [check mul $b] b11 b12 b21 b22
    set result {}
    foreach {x1 x2} [check mul $a] {
        foreach {y1 y2} [list $b11 $b21 $b12 $b22] {
            lappend result [::danfit::complex::add [::danfit::complex::mul $x1 $y1] \
                [::danfit::complex::mul $x2 $y2]]
        }
    }
    return $result
}

# Take the determinant
proc ::danfit::twoport::det {m} {
    lassign [check det $m] m11 m12 m21 m22
    return [::danfit::complex::sub [::danfit::complex::mul $m11 $m22] \
        [::danfit::complex::mul $m12 $m21]]
}

# Invert a matrix, failing with a message when it is singular
proc ::danfit::twoport::invert {name m message} {
    lassign [check $name $m] m11 m12 m21 m22
    set minus [lmap z [list $m12 $m21] {::danfit::complex::scale $z -1}]
    return [divide $name [list $m22 {*}$minus $m11] [det $m] $message]
}

# Invert a matrix
proc ::danfit::twoport::inverse {m} {
    return [invert inverse $m "singular matrix"]
}

# Swap the two ports of a network
proc ::danfit::twoport::swap {m} {
    return [lreverse [check swap $m]]
}

# Convert S to Z
proc ::danfit::twoport::s2z {s {z0 50}} {
    set z0 [reference s2z $z0]
    set s [check s2z $s]
    set divisor [invert s2z [sub [identity] $s] "I - S is singular, so the network has no Z matrix"]
    return [scale [mul [add [identity] $s] $divisor] $z0]
}

# Convert Z to S
proc ::danfit::twoport::z2s {z {z0 50}} {
    set shift [scale [identity] [reference z2s $z0]]
    set z [check z2s $z]
    set divisor [invert z2s [add $z $shift] "Z + z0 I is singular, so the network has no S matrix"]
    return [mul [sub $z $shift] $divisor]
}

# Convert S to Y
proc ::danfit::twoport::s2y {s {z0 50}} {
    set z0 [reference s2y $z0]
    set s [check s2y $s]
    set divisor [invert s2y [add [identity] $s] "I + S is singular, so the network has no Y matrix"]
    return [scale [mul [sub [identity] $s] $divisor] [expr {1 / $z0}]]
}

# Convert Y to S
proc ::danfit::twoport::y2s {y {z0 50}} {
    set y [scale [check y2s $y] [reference y2s $z0]]
    set divisor [invert y2s [add [identity] $y] "I + z0 Y is singular, so the network has no S matrix"]
    return [mul [sub [identity] $y] $divisor]
}

# Convert Z to Y
proc ::danfit::twoport::z2y {z} {
    return [invert z2y $z "Z is singular, so the network has no Y matrix"]
}

# Convert Y to Z
proc ::danfit::twoport::y2z {y} {
    return [invert y2z $y "Y is singular, so the network has no Z matrix"]
}

# Convert Z to ABCD
proc ::danfit::twoport::z2abcd {z} {
    lassign [check z2abcd $z] z11 z12 z21 z22
    return [divide z2abcd [list $z11 [det $z] {1.0 0.0} $z22] $z21 \
        "Z21 is zero, so the network has no ABCD matrix"]
}

# Convert ABCD to Z
proc ::danfit::twoport::abcd2z {abcd} {
    lassign [check abcd2z $abcd] a b c d
    return [divide abcd2z [list $a [det $abcd] {1.0 0.0} $d] $c \
        "C is zero, so the network has no Z matrix"]
}

# Convert Y to ABCD
proc ::danfit::twoport::y2abcd {y} {
    lassign [check y2abcd $y] y11 y12 y21 y22
    set minus [::danfit::complex::scale $y21 -1]
    return [divide y2abcd [list $y22 {1.0 0.0} [det $y] $y11] $minus \
        "Y21 is zero, so the network has no ABCD matrix"]
}

# Convert ABCD to Y
proc ::danfit::twoport::abcd2y {abcd} {
    lassign [check abcd2y $abcd] a b c d
    set minus [::danfit::complex::scale [det $abcd] -1]
    return [divide abcd2y [list $d $minus {-1.0 0.0} $a] $b \
        "B is zero, so the network has no Y matrix"]
}

# Convert S to ABCD without passing through Z, which a series element lacks
proc ::danfit::twoport::s2abcd {s {z0 50}} {
    set z0 [reference s2abcd $z0]
    set s [check s2abcd $s]

    # Form each numerator as a determinant, flipped being S with its second row negated
    lassign $s s11 s12 s21 s22
    set flipped [list $s11 $s12 [::danfit::complex::scale $s21 -1] [::danfit::complex::scale $s22 -1]]
    set terms [list [det [add [identity] $flipped]] \
        [::danfit::complex::scale [det [add [identity] $s]] $z0] \
        [::danfit::complex::scale [det [sub [identity] $s]] [expr {1 / $z0}]] \
        [det [sub [identity] $flipped]]]
    return [divide s2abcd $terms [::danfit::complex::scale $s21 2] \
        "S21 is zero, so the network has no ABCD matrix"]
}

# Convert ABCD to S
proc ::danfit::twoport::abcd2s {abcd {z0 50}} {
    set z0 [reference abcd2s $z0]
    lassign [check abcd2s $abcd] a b c d
    set b [::danfit::complex::scale $b [expr {1 / $z0}]]
    set c [::danfit::complex::scale $c $z0]
    set total [::danfit::complex::add [::danfit::complex::add $a $d] [::danfit::complex::add $b $c]]
    set outer [::danfit::complex::sub $a $d]
    set inner [::danfit::complex::sub $b $c]
    set transfer [::danfit::complex::scale [det [list $a $b $c $d]] 2]
    set terms [list [::danfit::complex::add $outer $inner] $transfer {2.0 0.0} \
        [::danfit::complex::sub $inner $outer]]
    return [divide abcd2s $terms $total "A + B/z0 + C z0 + D is zero, so the network has no S matrix"]
}

# Relative distance of a from b by their largest element magnitudes
proc ::danfit::twoport::difference {a b} {
    set a [check difference $a]
    set size [tcl::mathfunc::max {*}[lmap z [check difference $b] {::danfit::complex::abs $z}]]
    if {$size == 0} {
        error "danfit: twoport::difference: the second matrix is zero"
    }
    set distance [tcl::mathfunc::max {*}[lmap z [sub $a $b] {::danfit::complex::abs $z}]]
    return [expr {$distance / $size}]
}

# Short text such as [0.1+0.2j 0.3-0.4j; 0.5+0j 0.6+0j]
proc ::danfit::twoport::format {m} {
    set text [lmap z [check format $m] {::danfit::complex::format $z}]
    return "\[[lindex $text 0] [lindex $text 1]; [lindex $text 2] [lindex $text 3]\]"
}
