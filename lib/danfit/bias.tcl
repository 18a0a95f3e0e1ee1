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
# that the setting instance gives; sign is -1 for a pfet.
proc ::danfit::bias::control {settings} {
    variable step
    variable newtonSteps
    variable figures
    dict with settings {}
    set vmax [expr {$sign * $::danfit::kit::vgsMax}]
    set inc [expr {$sign * $step}]
    set target [format %.12g $id]

    lappend lines \
        "* Sweep the gate at the drain voltage" \
        "dc vg 0 $vmax $inc" \
        "let id_abs = [expr {-$sign}] * i(vd)" \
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
        "while n < $newtonSteps" \
        "  alter vg dc = vgs" \
        "  op" \
        "  let id_now = [expr {-$sign}] * i(vd)" \
        "  let gm_now = @$instance\[gm\]" \
        "  setplot const" \
        "  let vgs = vgs + $sign * ($target - op1.id_now) / op1.gm_now" \
        "  destroy op1" \
        "  let n = n + 1" \
        "end" \
        "" \
        "* Confirm the bias and read the device" \
        "alter vg dc = vgs" \
        "op" \
        "let bias_vgs = v(gbias)" \
        "let bias_vds = v(d_intrinsic)" \
        "let bias_id = [expr {-$sign}] * i(vd)"
    foreach figure $figures {
        lappend lines "let bias_$figure = @$instance\[$figure\]"
    }
    lappend lines "print bias_vgs bias_vds bias_id [join [lmap f $figures {string cat bias_ $f}]]"
    lappend lines \
        "setplot const" \
        "let cgg = op1.bias_cgg" \
        "destroy op1"
    return [join $lines \n]
}

# Read the bias lines; a current that no gate voltage reaches, or an
# operating point off the target, fails
proc ::danfit::bias::read {values settings} {
    variable tolerance
    variable figures
    dict with settings {}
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

    set result [::danfit::session::getAll $values bias_ [list vgs vds id {*}$figures]]
    set error [expr {[dict get $result id] / $id - 1}]
    dict set result error $error
    if {abs($error) > $tolerance} {
        error [format "operating point at %s, %.3f%% off %s" \
            [current [dict get $result id]] [expr {100 * $error}] [current $id]]
    }
    set cgg [dict get $result cgg]
    if {$cgg <= 0} {
        error "operating point gives C_gg = $cgg F"
    }
    dict set result ft [expr {[dict get $result gm] / (2 * acos(-1) * $cgg)}]
    return $result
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
