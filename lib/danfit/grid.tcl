# Source-admittance grid

namespace eval ::danfit::grid {
    # Coarse pass: G_s log-spaced from omega C_gg times gFloor to gTop,
    # B_s linear over plus and minus (bFactor omega C_gg + bFloor)
    variable coarseSteps 12
    variable gFloor 1e-3
    variable gTop 40e-3
    variable bFactor 3.0
    variable bFloor 10e-3

    # Fine pass: steps either side of the coarse minimum, over one coarse step
    variable fineSteps 4

    # Edge codes that the deck prints
    variable edges {0 none 1 {low G_s} 2 {high G_s} 3 {low B_s} 4 {high B_s}}
}

# Control lines that set the source of one variant's noise copy to
# gs + j bs and leave its noise factor in f. The source resistor sits at the
# circuit temperature, so its share of the output noise is referred to 290 K.
proc ::danfit::grid::point {settings variant} {
    dict with settings {}
    set s _$variant
    set kelvin [format %.12g [expr {$temp + 273.15}]]
    set omega [format %.12g [expr {2 * acos(-1) * $freq}]]
    return [join [list \
        "let rs_value = 1 / gs" \
        "let cs_value = 1e-30" \
        "let ls_value = 1e12" \
        "if bs > 0" \
        "  let cs_value = bs / $omega" \
        "end" \
        "if bs < 0" \
        "  let ls_value = -1 / ($omega * bs)" \
        "end" \
        "alter rs$s resistance = rs_value" \
        "alter cs$s capacitance = cs_value" \
        "alter ls$s inductance = ls_value" \
        "noise v(out$s) is$s lin 1 $freq $freq 1" \
        "set noise_plot = \$curplot" \
        "setplot const" \
        "let n_source = \{\$noise_plot\}.onoise_rs$s^2" \
        "let f = 1 + (\{\$noise_plot\}.onoise_spectrum^2 - n_source) / (n_source * 290 / $kelvin)" \
        "destroy all"] \n]
}

# Control lines of one pass over the index ranges i_first..i_last and
# j_first..j_last, printing name_g_K, name_b_K and name_f_K, and leaving
# the indices of the least F in i_min and j_min
proc ::danfit::grid::pass {settings variant name gExpression bExpression} {
    set lines [list \
        "let k = 0" \
        "let f_min = 1e99" \
        "let row_length = j_last - j_first + 1" \
        "let f_all = vector((i_last - i_first + 1) * row_length)" \
        "let i = i_first" \
        "while i <= i_last" \
        "  let j = j_first" \
        "  while j <= j_last" \
        "    let gs = $gExpression" \
        "    let bs = $bExpression"]
    foreach line [split [point $settings $variant] \n] {
        lappend lines "    $line"
    }
    lappend lines \
        "    set sk = \"\$&k\"" \
        "    let ${name}_g_{\$sk} = gs" \
        "    let ${name}_b_{\$sk} = bs" \
        "    let ${name}_f_{\$sk} = f" \
        "    let f_all\[k\] = f" \
        "    print ${name}_g_{\$sk} ${name}_b_{\$sk} ${name}_f_{\$sk}" \
        "    if f < f_min" \
        "      let f_min = f" \
        "      let i_min = i" \
        "      let j_min = j" \
        "    end" \
        "    let k = k + 1" \
        "    let j = j + 1" \
        "  end" \
        "  let i = i + 1" \
        "end" \
        "let ${name}_count = k" \
        "print ${name}_count" \
        "let k_min = (i_min - i_first) * row_length + j_min - j_first"
    return [join $lines \n]
}

# Control lines of the edge test: edge is 0 inside, else the code of the
# edge that holds the least F
proc ::danfit::grid::edgeTest {} {
    return [join {
        "let edge = 0"
        "if j_min eq j_last"
        "  let edge = 4"
        "end"
        "if j_min eq j_first"
        "  let edge = 3"
        "end"
        "if i_min eq i_last"
        "  let edge = 2"
        "end"
        "if i_min eq i_first"
        "  let edge = 1"
        "end"} \n]
}

# Control lines of the coarse pass, its one extension and the fine pass, for
# one variant whose names begin with prefix
proc ::danfit::grid::control {settings prefix} {
    variable coarseSteps
    variable gFloor
    variable gTop
    variable bFactor
    variable bFloor
    variable fineSteps
    dict with settings {}
    set omega [format %.12g [expr {2 * acos(-1) * $freq}]]
    set n $coarseSteps
    set g "g_first * g_ratio ^ i"
    set b "b_first + j * b_step"

    lappend lines \
        "* Scale the coarse pass by omega C_gg" \
        "let g_first = $omega * cgg * $gFloor" \
        "let g_ratio = ($gTop / g_first) ^ (1 / $n)" \
        "let b_span = $bFactor * $omega * cgg + $bFloor" \
        "let b_first = -b_span" \
        "let b_step = 2 * b_span / $n" \
        "let i_first = 0" \
        "let i_last = $n" \
        "let j_first = 0" \
        "let j_last = $n" \
        "" \
        "* Coarse pass" \
        [pass $settings $prefix ${prefix}_coarse $g $b] \
        [edgeTest] \
        "" \
        "* Extend once past an edge that holds the least F" \
        "let extended = 0" \
        "if edge > 0" \
        "  let extended = edge" \
        "  if i_min eq i_first" \
        "    let i_first = i_first - $n" \
        "  end" \
        "  if i_min eq i_last" \
        "    let i_last = i_last + $n" \
        "  end" \
        "  if j_min eq j_first" \
        "    let j_first = j_first - $n" \
        "  end" \
        "  if j_min eq j_last" \
        "    let j_last = j_last + $n" \
        "  end" \
        [pass $settings $prefix ${prefix}_extended $g $b] \
        [edgeTest] \
        "end" \
        "let ${prefix}_extension = extended" \
        "let ${prefix}_edge = edge" \
        "let ${prefix}_edge_g = g_first * g_ratio ^ i_min" \
        "let ${prefix}_edge_b = b_first + j_min * b_step" \
        "print ${prefix}_extension ${prefix}_edge ${prefix}_edge_g ${prefix}_edge_b" \
        "if edge > 0" \
        "  quit" \
        "end" \
        "" \
        "* Take B_s of least F from a parabola through the least F and its" \
        "* neighbours in B_s, then G_s of least F along that B_s" \
        "let f_low = f_all\[k_min - 1\]" \
        "let f_high = f_all\[k_min + 1\]" \
        "let b_centre = b_first + j_min * b_step - b_step * (f_high - f_low) / (2 * (f_low - 2 * f_min + f_high))" \
        "let j_first = 0" \
        "let j_last = 0" \
        [pass $settings $prefix ${prefix}_line $g b_centre] \
        "let g_centre = g_first * g_ratio ^ i_min" \
        "" \
        "* Fine pass over one coarse step either side of that point" \
        "let i_first = -$fineSteps" \
        "let i_last = $fineSteps" \
        "let j_first = -$fineSteps" \
        "let j_last = $fineSteps" \
        [pass $settings $prefix ${prefix}_fine \
            "g_centre * g_ratio ^ (i / $fineSteps)" \
            "b_centre + j * b_step / $fineSteps"]
    return [join $lines \n]
}

# Control lines of direct runs at a list of source admittances {g b}
proc ::danfit::grid::direct {settings prefix admittances} {
    set lines {}
    set k 0
    foreach admittance $admittances {
        lassign $admittance gs bs
        lappend lines \
            "let gs = [format %.12g $gs]" \
            "let bs = [format %.12g $bs]" \
            [point $settings $prefix] \
            "let ${prefix}_direct_f_$k = f" \
            "print ${prefix}_direct_f_$k"
        incr k
    }
    return [join $lines \n]
}

# Points {g b f} of one pass from the values
proc ::danfit::grid::points {values name} {
    set count [::danfit::session::get $values ${name}_count]
    if {$count < 1 || $count != int($count)} {
        error "ngspice printed a garbled \"${name}_count = $count\" line"
    }
    set result {}
    for {set k 0} {$k < int($count)} {incr k} {
        set point {}
        foreach key {g b f} {
            lappend point [::danfit::session::get $values ${name}_${key}_$k]
        }
        if {[lindex $point 0] <= 0 || [lindex $point 2] < 1} {
            error "ngspice printed an impossible grid point $name $k: $point"
        }
        lappend result $point
    }
    return $result
}

# Read the passes of one variant; an edge minimum after the extension fails
proc ::danfit::grid::read {values prefix} {
    variable edges
    set result [dict create coarse [points $values ${prefix}_coarse]]
    set extension [::danfit::session::get $values ${prefix}_extension]
    set edge [::danfit::session::get $values ${prefix}_edge]
    if {![dict exists $edges [expr {int($edge)}]] || ![dict exists $edges [expr {int($extension)}]]} {
        error "ngspice printed a garbled edge code $edge"
    }
    dict set result extension [dict get $edges [expr {int($extension)}]]
    if {$extension > 0} {
        dict set result extended [points $values ${prefix}_extended]
    }
    if {$edge > 0} {
        error [format "the least F lies on the %s edge of the grid after one extension (G_s %.4g mS, B_s %.4g mS)" \
            [dict get $edges [expr {int($edge)}]] \
            [expr {1e3 * [::danfit::session::get $values ${prefix}_edge_g]}] \
            [expr {1e3 * [::danfit::session::get $values ${prefix}_edge_b]}]]
    }
    dict set result line [points $values ${prefix}_line]
    dict set result fine [points $values ${prefix}_fine]
    return $result
}

# Noise factors of the direct runs
proc ::danfit::grid::readDirect {values prefix count} {
    set result {}
    for {set k 0} {$k < $count} {incr k} {
        lappend result [::danfit::session::get $values ${prefix}_direct_f_$k]
    }
    return $result
}
