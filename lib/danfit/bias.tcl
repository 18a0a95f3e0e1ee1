# Bias solve

namespace eval ::danfit::bias {
    # Sweep step of the gate voltage and count of Newton steps after it
    variable step 0.005
    variable newtonSteps 5

    # Largest error of the drain current that a run may report
    variable tolerance 1e-3

    # Operating-point figures read from the device
    variable figures {gm gds cgg cgs cgd vth vdsat}
}

# Control lines that find the gate voltage for the drain current. The deck
# names the gate source Vg, the drain source Vd and the device instance
# that the setting instance gives; sign is -1 for a pfet. A subcircuit has
# no device figures, so its Newton steps take gm from a second operating
# point and its C_gg from the .sp copy's Y11.
proc ::danfit::bias::control {settings} {
    if {[::danfit::extract::unbiased $settings]} {
        return [join [list "* No bias stage: take C_gg from the .sp copy's Y11" \
            {*}[capacitance $settings]] \n]
    }
    variable step
    variable newtonSteps
    variable figures
    dict with settings {}
    set vmax [expr {$sign * $::danfit::kit::vgsMax}]
    set inc [expr {$sign * $step}]
    set target [format %.12g $id]
    set current "[expr {-$sign}] * i(vd)"

    lappend lines \
        "* Sweep the gate at the drain voltage" \
        "dc vg 0 $vmax $inc" \
        "let id_abs = $current" \
        "let id_first = id_abs\[0\]" \
        "let id_last = vecmax(id_abs)" \
        "setplot const" \
        "let bias_id_first = dc1.id_first" \
        "let bias_id_last = dc1.id_last" \
        "print bias_id_first bias_id_last" \
        "if bias_id_last < $target" \
        "  quit" \
        "end" \
        "if bias_id_first > $target" \
        "  quit" \
        "end" \
        "setplot dc1" \
        "meas dc sweep_vgs find v(gbias) when id_abs=$target" \
        "setplot const" \
        "let vgs = dc1.sweep_vgs" \
        "destroy dc1" \
        "" \
        "* Refine with Newton steps on the operating point" \
        "let n = 0" \
        "while n < $newtonSteps"
    if {$subckt eq ""} {
        lappend lines \
            "  alter vg dc = vgs" \
            "  op" \
            "  let id_now = $current" \
            "  let gm_now = @$instance\[gm\]" \
            "  set op_plot = \$curplot" \
            "  setplot const" \
            "  let vgs = vgs + $sign * ($target - \{\$op_plot\}.id_now) / \{\$op_plot\}.gm_now" \
            "  destroy \$op_plot"
    } else {
        lappend lines \
            "  alter vg dc = vgs" \
            "  op" \
            "  let id_now = $current" \
            "  set low = \$curplot" \
            "  alter vg dc = vgs + $inc / 5" \
            "  op" \
            "  let id_now = $current" \
            "  set high = \$curplot" \
            "  setplot const" \
            "  let gm_now = (\{\$high\}.id_now - \{\$low\}.id_now) / ($step / 5)" \
            "  let vgs = vgs + $sign * ($target - \{\$low\}.id_now) / gm_now" \
            "  destroy \$low \$high"
    }
    lappend lines \
        "  let n = n + 1" \
        "end" \
        "" \
        "* Confirm the bias and read the device" \
        "alter vg dc = vgs" \
        "op" \
        "let bias_vgs = v(gbias)" \
        "let bias_vds = v(d_intrinsic)" \
        "let bias_id = $current"
    if {$subckt ne ""} {
        lappend lines "print bias_vgs bias_vds bias_id" "destroy \$curplot" {*}[capacitance $settings]
        return [join $lines \n]
    }
    foreach figure $figures {
        lappend lines "let bias_$figure = @$instance\[$figure\]"
    }
    lappend lines "print bias_vgs bias_vds bias_id [join [lmap f $figures {string cat bias_ $f}]]"
    lappend lines \
        "set op_plot = \$curplot" \
        "setplot const" \
        "let cgg = \{\$op_plot\}.bias_cgg" \
        "destroy \$op_plot"
    return [join $lines \n]
}

# Control lines that take C_gg of a subcircuit as |Y11| / omega of the .sp
# copy, which is what scales the noise grid
proc ::danfit::bias::capacitance {settings} {
    set freq [dict get $settings freq]
    set omega [format %.12g [expr {2 * acos(-1) * $freq}]]
    return [list \
        "sp lin 1 $freq $freq 0" \
        "set sp_plot = \$curplot" \
        "setplot const" \
        "let cgg = abs(\{\$sp_plot\}.Y_1_1) / $omega" \
        "let bias_cgg = cgg" \
        "print bias_cgg" \
        "destroy \$sp_plot"]
}

# Read the bias lines; a current that no gate voltage reaches, or an
# operating point off the target, fails. A subcircuit reports no device
# figures, and one without a bias stage only its C_gg.
proc ::danfit::bias::read {values settings} {
    variable tolerance
    variable figures
    dict with settings {}
    if {[::danfit::extract::unbiased $settings]} {
        return [dict create skipped 1 cgg [positive [::danfit::session::get $values bias_cgg]]]
    }
    set first [::danfit::session::get $values bias_id_first]
    set last [::danfit::session::get $values bias_id_last]
    set vmax $::danfit::kit::vgsMax
    if {$last < $id} {
        error [format "no gate voltage reaches %s: at most %s at |V_GS| = %g V" \
            [current $id] [current $last] $vmax]
    }
    if {$first > $id} {
        error [format "%s is below the leakage at V_GS = 0 (%s)" [current $id] [current $first]]
    }

    set read [expr {$subckt eq "" ? $figures : {cgg}}]
    set result [::danfit::session::getAll $values bias_ [list vgs vds id {*}$read]]
    dict set result skipped 0
    set error [expr {[dict get $result id] / $id - 1}]
    dict set result error $error
    if {abs($error) > $tolerance} {
        error [format "operating point at %s, %.3f%% off %s" \
            [current [dict get $result id]] [expr {100 * $error}] [current $id]]
    }
    positive [dict get $result cgg]
    if {$subckt eq ""} {
        dict set result ft [expr {[dict get $result gm] / (2 * acos(-1) * [dict get $result cgg])}]
    }
    return $result
}

# Fail on a C_gg that cannot scale the grid
proc ::danfit::bias::positive {cgg} {
    if {$cgg <= 0} {
        error "operating point gives C_gg = $cgg F"
    }
    return $cgg
}

# A current in readable units
proc ::danfit::bias::current {amperes} {
    set magnitude [expr {abs($amperes)}]
    if {$magnitude >= 1e-3} {
        return [format "%.4g mA" [expr {$amperes * 1e3}]]
    }
    if {$magnitude >= 1e-6} {
        return [format "%.4g uA" [expr {$amperes * 1e6}]]
    }
    return [format "%.4g nA" [expr {$amperes * 1e9}]]
}
