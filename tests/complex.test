# Complex arithmetic of danfit

package require tcltest
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root lib danfit complex.tcl]

# True when two complex numbers lie within an absolute distance
proc near {z expected tolerance} {
    return [expr {[danfit::complex::abs [danfit::complex::sub $z $expected]] <= $tolerance}]
}

puts "complex.test: arithmetic against hand values"

test complex-product {(1+2j)(3-1j) is 5+5j} -body {
    set z [danfit::complex::mul {1 2} {3 -1}]
    puts "  [danfit::complex::format $z]"
    danfit::complex::format $z
} -result {5+5j}

test complex-reciprocal {1/(1j) is -1j, by div and by inverse} -body {
    set quotient [danfit::complex::div {1 0} {0 1}]
    set inverse [danfit::complex::inverse {0 1}]
    puts "  div [danfit::complex::format $quotient], inverse [danfit::complex::format $inverse]"
    list [danfit::complex::format $quotient] [danfit::complex::format $inverse]
} -result {0-1j 0-1j}

test complex-quotient {(5+5j)/(3-1j) gives back 1+2j} -body {
    near [danfit::complex::div {5 5} {3 -1}] {1 2} 1e-15
} -result 1

test complex-parts {make, re, im, conj, scale, add and sub on 3-4j} -body {
    set z [danfit::complex::make 3 -4]
    list [danfit::complex::re $z] [danfit::complex::im $z] \
        [danfit::complex::format [danfit::complex::conj $z]] \
        [danfit::complex::format [danfit::complex::scale $z 0.5]] \
        [danfit::complex::format [danfit::complex::add $z {1 1}]] \
        [danfit::complex::format [danfit::complex::sub $z {1 1}]] \
        [danfit::complex::make 2]
} -result {3.0 -4.0 3+4j 1.5-2j 4-3j 2-5j {2.0 0.0}}

test complex-magnitude {|3-4j| is 5, its square 25, and the angle of -1j is -pi/2} -body {
    list [danfit::complex::abs {3 -4}] [danfit::complex::abs2 {3 -4}] \
        [expr {abs([danfit::complex::arg {0 -1}] + acos(-1) / 2) < 1e-15}]
} -result {5.0 25.0 1}

puts "complex.test: reflection and admittance"

test complex-gamma-matched {the reflection of 20 mS against the default 20 mS is 0} -body {
    danfit::complex::gamma {0.02 0}
} -result {0.0 0.0}

test complex-gamma-hand {the reflection of 1 mS is 19/21, and of 20 mS against 10 mS is -1/3} -body {
    set low [danfit::complex::gamma {0.001 0}]
    set high [danfit::complex::gamma {0.02 0} 0.01]
    puts "  [danfit::complex::format $low], [danfit::complex::format $high]"
    list [near $low [list [expr {19.0 / 21}] 0] 1e-15] [near $high [list [expr {-1.0 / 3}] 0] 1e-15]
} -result {1 1}

test complex-round-trip {admittance of gamma gives back the admittance, also against 10 mS} -body {
    set results {}
    foreach y {{0.09e-3 -2.4e-3} {1e-3 0} {0.05 0.03} {6e-6 -3e-4}} {
        foreach y0 {0.02 0.01} {
            set back [danfit::complex::admittance [danfit::complex::gamma $y $y0] $y0]
            set distance [danfit::complex::abs [danfit::complex::sub $back $y]]
            lappend results [expr {$distance <= 1e-12 * [danfit::complex::abs $y]}]
        }
    }
    puts "  8 round trips: $results"
    lsort -unique $results
} -result 1

puts "complex.test: faulty operands"

test complex-division-by-zero {division by zero fails in div, inverse and admittance} -body {
    set messages {}
    foreach script {{danfit::complex::div {1 1} {0 0}} {danfit::complex::inverse {0.0 0.0}}
            {danfit::complex::admittance {-1 0}}} {
        catch $script message
        lappend messages $message
    }
    set messages
} -result {{danfit: complex::div: division by zero} {danfit: complex::inverse: division by zero} {danfit: complex::admittance: division by zero}}

test complex-garbled-text {a word in place of a complex number fails naming the proc} -body {
    danfit::complex::mul abc {1 2}
} -returnCodes error -result {danfit: complex::mul: "abc" is not a complex number {re im}}

test complex-one-element {a one-element list fails naming the proc} -body {
    danfit::complex::abs {1.5}
} -returnCodes error -result {danfit: complex::abs: "1.5" is not a complex number {re im}}

test complex-three-elements {a three-element list fails} -body {
    danfit::complex::add {1 2 3} {1 2}
} -returnCodes error -result {danfit: complex::add: "1 2 3" is not a complex number {re im}}

test complex-not-finite {a part that is NaN or Inf fails} -body {
    list [catch {danfit::complex::conj {NaN 0}}] [catch {danfit::complex::conj {0 Inf}}]
} -result {1 1}

test complex-garbled-real {a real argument that is not a number fails} -body {
    danfit::complex::scale {1 2} two
} -returnCodes error -result {danfit: complex::scale: "two" is not a finite number}

test complex-one-line {a faulty operand with a line break gives a one-line error} -body {
    catch {danfit::complex::gamma "1\n2\n3"} message
    list [string first \n $message] $message
} -result {-1 {danfit: complex::gamma: "1 2 3" is not a complex number {re im}}}

cleanupTests
