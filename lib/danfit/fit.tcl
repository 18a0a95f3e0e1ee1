# Noise-parameter fits

namespace eval ::danfit::fit {
    namespace export reference linear predict factor uncorrelated correlated \
        decibels solve leastSquares
}

# Fail with a one-line message that names the proc
proc ::danfit::fit::fail {name text} {
    error "danfit: fit::$name: [string map {\n " " \r " "} $text]"
}

# Check a finite number and return it as a double
proc ::danfit::fit::number {name label value} {
    if {![::danfit::complex::finite $value]} {
        fail $name "$label \"[::danfit::complex::shown $value]\" is not a finite number"
    }
    return [expr {double($value)}]
}

# Check a dictionary for its keys and return their values as doubles
proc ::danfit::fit::fields {name what value keys} {
    if {[catch {dict size $value}]} {
        fail $name "$what \"[::danfit::complex::shown $value]\" is not a dictionary"
    }
    set result [list]
    foreach key $keys {
        if {![dict exists $value $key]} {
            fail $name "$what has no key $key"
        }
        lappend result [number $name $key [dict get $value $key]]
    }
    return $result
}

# Check noise parameters and return fop rn gop bop
proc ::danfit::fit::parameters {name params} {
    lassign [fields $name params $params {fop rn gop bop}] fop rn gop bop
    if {$rn < 0} {
        fail $name "rn $rn is negative"
    }
    if {$gop <= 0} {
        fail $name "gop $gop is not positive"
    }
    return [list $fop $rn $gop $bop]
}

# Check a grid and return its points as doubles
proc ::danfit::fit::gridPoints {name points} {
    if {[catch {llength $points} count] || $count == 0} {
        fail $name "the grid is empty or not a list"
    }
    set result [list]
    foreach point $points {
        if {[catch {llength $point} length] || $length != 3} {
            fail $name "point \"[::danfit::complex::shown $point]\" is not {G_s B_s F}"
        }
        lassign $point g b f
        set g [number $name G_s $g]
        set b [number $name B_s $b]
        set f [number $name F $f]
        if {$g <= 0} {
            fail $name "G_s $g is not positive"
        }
        if {$f <= 0} {
            fail $name "F $f is not positive"
        }
        lappend result [list $g $b $f]
    }

    # Demand three values of each coordinate for the quadratics
    foreach index {0 1} label {G_s B_s} {
        set values [lsort -real -unique [lmap point $result {lindex $point $index}]]
        if {[llength $values] < 3} {
            fail $name "the grid has [llength $values] distinct $label values, at least 3 are needed"
        }
    }
    return $result
}

# Check a list of finite numbers and return them as doubles
proc ::danfit::fit::numbers {name label values} {
    return [lmap value $values {
        if {![::danfit::complex::finite $value]} {
            error "danfit: fit::$name: $label \"[::danfit::complex::shown $value]\" is not a finite number"
        }
        expr {double($value)}
    }]
}

# Solve a square system by Gaussian elimination with partial pivoting
proc ::danfit::fit::solve {matrix vector} {
    if {[catch {llength $vector} size] || [catch {llength $matrix} rows]
            || $size == 0 || $rows != $size} {
        error "danfit: fit::solve: matrix and vector do not match"
    }
    set vector [numbers solve "vector entry" $vector]
    set largest 0.0
    set matrix [lmap row $matrix {
        if {[catch {llength $row} length] || $length != $size} {
            error "danfit: fit::solve: matrix is not square"
        }
        set row [numbers solve "matrix entry" $row]
        set largest [tcl::mathfunc::max $largest {*}[lmap value $row {expr {abs($value)}}]]
        set row
    }]

    # Eliminate below each pivot
    for {set k 0} {$k < $size} {incr k} {
        set pivot $k
        for {set i [expr {$k + 1}]} {$i < $size} {incr i} {
            if {abs([lindex $matrix $i $k]) > abs([lindex $matrix $pivot $k])} {
                set pivot $i
            }
        }

        # Treat a pivot within rounding of zero as zero, because an exactly
        # singular system keeps a few units of the last place after elimination
        if {abs([lindex $matrix $pivot $k]) <= 1e-14 * $largest} {
            error "danfit: fit::solve: singular system"
        }
        if {$pivot != $k} {
            set row [lindex $matrix $k]
            lset matrix $k [lindex $matrix $pivot]
            lset matrix $pivot $row
            set value [lindex $vector $k]
            lset vector $k [lindex $vector $pivot]
            lset vector $pivot $value
        }
        for {set i [expr {$k + 1}]} {$i < $size} {incr i} {
            set factor [expr {[lindex $matrix $i $k] / [lindex $matrix $k $k]}]
            for {set j $k} {$j < $size} {incr j} {
                lset matrix $i $j [expr {[lindex $matrix $i $j] - $factor * [lindex $matrix $k $j]}]
            }
            lset vector $i [expr {[lindex $vector $i] - $factor * [lindex $vector $k]}]
        }
    }

    # Substitute back
    set solution [lrepeat $size 0.0]
    for {set i [expr {$size - 1}]} {$i >= 0} {incr i -1} {
        set sum [lindex $vector $i]
        for {set j [expr {$i + 1}]} {$j < $size} {incr j} {
            set sum [expr {$sum - [lindex $matrix $i $j] * [lindex $solution $j]}]
        }
        lset solution $i [expr {$sum / [lindex $matrix $i $i]}]
    }
    return $solution
}

# Least squares through the normal equations, one row of regressors per value
proc ::danfit::fit::leastSquares {rows values} {
    if {[catch {llength $rows} count] || [catch {llength $values} length]
            || $count == 0 || $count != $length
            || [catch {llength [lindex $rows 0]} width]} {
        error "danfit: fit::leastSquares: rows and values do not match"
    }

    set values [numbers leastSquares value $values]

    # Scale each column to a largest magnitude of 1, because the regressors
    # span from G_s^2 near 1e-8 to the constant 1
    set scales [lrepeat $width 0.0]
    set rows [lmap row $rows {
        if {[catch {llength $row} length] || $length != $width} {
            error "danfit: fit::leastSquares: rows of unequal length"
        }
        set row [numbers leastSquares regressor $row]
        set scales [lmap scale $scales value $row {expr {max($scale, abs($value))}}]
        set row
    }]
    foreach scale $scales {
        if {$scale == 0} {
            error "danfit: fit::leastSquares: singular system, a column is zero"
        }
    }

    # Form the normal equations
    set normal [lrepeat $width [lrepeat $width 0.0]]
    set right [lrepeat $width 0.0]
    foreach row $rows value $values {
        set scaled [lmap x $row s $scales {expr {$x / $s}}]
        for {set i 0} {$i < $width} {incr i} {
            set xi [lindex $scaled $i]
            lset right $i [expr {[lindex $right $i] + $xi * $value}]
            for {set j 0} {$j < $width} {incr j} {
                lset normal $i $j [expr {[lindex $normal $i $j] + $xi * [lindex $scaled $j]}]
            }
        }
    }

    set solution [solve $normal $right]
    return [lmap x $solution s $scales {expr {$x / $s}}]
}

# Run a least-squares step, naming the fit and the step where it fails
proc ::danfit::fit::fitted {name step rows values} {
    if {[catch {leastSquares $rows $values} coefficients]} {
        fail $name "$step: [regsub {^danfit: fit::\w+: } $coefficients {}]"
    }
    return $coefficients
}

# Add the residual of a model against the grid, in dB
proc ::danfit::fit::residual {name params points} {
    foreach key {fop rn gop bop} {
        set $key [dict get $params $key]
    }
    set sum 0.0
    set largest 0.0
    foreach point $points {
        lassign $point g b f
        set model [expr {$fop + $rn / $g * (($g - $gop) ** 2 + ($b - $bop) ** 2)}]
        if {$model <= 0} {
            fail $name "the fitted F is not positive at G_s [format %.6g $g], B_s [format %.6g $b]"
        }
        set deviation [expr {abs(10 * log10($model / $f))}]
        set sum [expr {$sum + $deviation ** 2}]
        set largest [expr {max($largest, $deviation)}]
    }
    dict set params residual_db [expr {sqrt($sum / [llength $points])}]
    dict set params residual_max_db $largest
    dict set params count [llength $points]
    return $params
}

# Fit the book's way, row parabolas in B_s, then G_s F along B_op, then F against x
proc ::danfit::fit::reference {points} {
    set points [gridPoints reference $points]

    # Group the points by G_s
    set rows [dict create]
    foreach point $points {
        lassign $point g b f
        dict lappend rows $g [list $b $f]
    }

    # Fit a parabola in B_s to every row
    set parabolas [dict create]
    set vertices [list]
    dict for {g row} $rows {
        set count [llength [lsort -real -unique [lmap pair $row {lindex $pair 0}]]]
        if {$count < 3} {
            fail reference "the row at G_s [format %.6g $g] has $count distinct B_s values, at least 3 are needed"
        }
        set regressors [lmap pair $row {
            set b [lindex $pair 0]
            list [expr {$b * $b}] $b 1.0
        }]
        set values [lmap pair $row {lindex $pair 1}]
        lassign [fitted reference "parabola at G_s [format %.6g $g]" $regressors $values] a b c
        if {$a <= 0} {
            fail reference "the parabola in B_s at G_s [format %.6g $g] opens downward (a = [format %.6g $a])"
        }
        dict set parabolas $g [list $a $b $c]
        lappend vertices [expr {-$b / (2 * $a)}]
    }
    set bop [expr {[tcl::mathop::+ {*}$vertices] / [llength $vertices]}]
    set bspread [expr {[tcl::mathfunc::max {*}$vertices] - [tcl::mathfunc::min {*}$vertices]}]

    # Fit G_s F along B_op as a quadratic in G_s
    set regressors [list]
    set values [list]
    dict for {g parabola} $parabolas {
        lassign $parabola a b c
        lappend regressors [list [expr {$g * $g}] $g 1.0]
        lappend values [expr {$g * (($a * $bop + $b) * $bop + $c)}]
    }
    lassign [fitted reference "quadratic of G_s F" $regressors $values] c2 c1 c0
    if {$c2 <= 0} {
        fail reference "the quadratic of G_s F has c2 = [format %.6g $c2], not positive, so R_n cannot follow"
    }
    if {$c0 <= 0} {
        fail reference "the quadratic of G_s F has c0 = [format %.6g $c0], not positive, so G_op cannot follow"
    }
    set gop [expr {sqrt($c0 / $c2)}]

    # Fit the straight line F = F_op + R_n x
    set regressors [list]
    set values [list]
    foreach point $points {
        lassign $point g b f
        lappend regressors [list [expr {(($g - $gop) ** 2 + ($b - $bop) ** 2) / $g}] 1.0]
        lappend values $f
    }
    lassign [fitted reference "straight line of F against x" $regressors $values] rn fop

    set params [dict create fop $fop rn $rn gop $gop bop $bop bspread $bspread rn_first $c2]
    return [residual reference $params $points]
}

# Fit G_s F linearly on G_s^2 + B_s^2, G_s, B_s and 1
proc ::danfit::fit::linear {points} {
    set points [gridPoints linear $points]

    set regressors [list]
    set values [list]
    foreach point $points {
        lassign $point g b f
        lappend regressors [list [expr {$g * $g + $b * $b}] $g $b 1.0]
        lappend values [expr {$g * $f}]
    }
    lassign [fitted linear "four-parameter system" $regressors $values] a b c d
    if {$a <= 0} {
        fail linear "the coefficient of G_s^2 + B_s^2 is [format %.6g $a], not positive"
    }

    # Recover the parameters from the coefficients
    set bop [expr {-$c / (2 * $a)}]
    set square [expr {$d / $a - $bop * $bop}]
    if {$square <= 0} {
        fail linear "d/a - B_op^2 is [format %.6g $square], not positive, so G_op cannot follow"
    }
    set gop [expr {sqrt($square)}]
    set fop [expr {$b + 2 * $a * $gop}]

    return [residual linear [dict create fop $fop rn $a gop $gop bop $bop] $points]
}

# Noise factor at a source reflection, eq. (2.1) in its standard form
proc ::danfit::fit::predict {params gamma_s {z0 50.0}} {
    lassign [parameters predict $params] fop rn gop bop
    set gamma_s [::danfit::complex::operand predict $gamma_s]
    set z0 [number predict z0 $z0]
    if {$z0 <= 0} {
        fail predict "z0 $z0 is not positive"
    }
    set size [::danfit::complex::abs2 $gamma_s]
    if {$size >= 1} {
        fail predict "|gamma_s| [expr {sqrt($size)}] is not below 1"
    }

    set gamma_op [::danfit::complex::gamma [list $gop $bop] [expr {1.0 / $z0}]]
    set gamma1 $gamma_s
    set distance [::danfit::complex::abs2 [::danfit::complex::sub $gamma1 $gamma_op]]
    set shift [::danfit::complex::abs2 [::danfit::complex::add {1.0 0.0} $gamma_op]]
    return [expr {$fop + 4 * $rn / $z0 * $distance / ((1 - $size) * $shift)}]
}

# Noise factor at a source admittance, eq. (2-5)
proc ::danfit::fit::factor {params ys} {
    lassign [parameters factor $params] fop rn gop bop
    lassign [::danfit::complex::operand factor $ys] g b
    if {$g <= 0} {
        fail factor "G_s $g is not positive"
    }
    return [expr {$fop + $rn / $g * (($g - $gop) ** 2 + ($b - $bop) ** 2)}]
}

# Uncorrelated sources E_n and I_n1 with the correlation admittance
proc ::danfit::fit::uncorrelated {params} {
    lassign [parameters uncorrelated $params] fop rn gop bop
    if {$rn <= 0} {
        fail uncorrelated "rn $rn is not positive"
    }
    if {$fop < 1} {
        fail uncorrelated "fop $fop is below 1"
    }

    # Hold F_op - 1 within 4 R_n G_op, where G_n1 reaches zero
    if {$fop - 1 > 4 * $rn * $gop} {
        fail uncorrelated "F_op - 1 = [expr {$fop - 1}] exceeds 4 R_n G_op\
            = [expr {4 * $rn * $gop}], so G_n1 would be negative and the parameters are not physical"
    }
    set ggamma [expr {($fop - 1) / (2 * $rn) - $gop}]
    set gn1 [expr {$rn * ($gop - $ggamma) * ($gop + $ggamma)}]
    return [dict create rn $rn gn1 $gn1 ggamma $ggamma bgamma [expr {-$bop}]]
}

# Noise parameters back from the uncorrelated form
proc ::danfit::fit::correlated {uparams} {
    lassign [fields correlated uparams $uparams {rn gn1 ggamma bgamma}] rn gn1 ggamma bgamma
    if {$rn <= 0} {
        fail correlated "rn $rn is not positive"
    }
    if {$gn1 < 0} {
        fail correlated "gn1 $gn1 is negative"
    }
    set gop [expr {sqrt($gn1 / $rn + $ggamma * $ggamma)}]
    if {$gop <= 0} {
        fail correlated "G_op comes out zero"
    }
    set fop [expr {1 + 2 * $rn * ($ggamma + $gop)}]
    return [dict create fop $fop rn $rn gop $gop bop [expr {-$bgamma}]]
}

# Ten times the common logarithm
proc ::danfit::fit::decibels {f} {
    set f [number decibels factor $f]
    if {$f <= 0} {
        fail decibels "factor $f is not positive"
    }
    return [expr {10 * log10($f)}]
}

# Gamma_op of a parameter set against a real reference impedance
proc ::danfit::fit::gammaOp {params {z0 50.0}} {
    lassign [parameters gammaOp $params] fop rn gop bop
    return [::danfit::complex::gamma [list $gop $bop] [expr {1.0 / $z0}]]
}
