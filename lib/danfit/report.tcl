# Report of an extraction

namespace eval ::danfit::report {
    variable resultsName results.csv
    variable gridName grid.csv
    variable checkName check.csv

    # Columns of results.csv
    variable columns {
        device w_um l_um nf id_a vds_v freq_hz corner temp_c
        vgs_v id_meas_a id_error gm_s gds_s cgg_f ft_hz
        gate r_g_ohm method fop nfop_db rn_ohm gop_s bop_s
        gamma_op_mag gamma_op_deg gn1_s ggamma_s bgamma_s
        residual_db residual_max_db bspread_s
        spice_nfmin_db spice_rn_ohm spice_nf50_db
    }
}

# Gamma_op of a parameter set, as magnitude and angle in degrees
proc ::danfit::report::gammaOp {parameters} {
    set y [list [dict get $parameters gop] [dict get $parameters bop]]
    set gamma [::danfit::complex::gamma $y [expr {1 / $::danfit::extract::z0}]]
    return [list [::danfit::complex::abs $gamma] \
        [expr {[::danfit::complex::arg $gamma] * 180 / acos(-1)}]]
}

# One row of results.csv
proc ::danfit::report::row {result gate method} {
    set settings [dict get $result settings]
    set bias [dict get $result bias]
    set variant [dict get $result $gate]
    set parameters [dict get $variant $method]
    set uncorrelated [::danfit::fit::uncorrelated $parameters]

    # The .sp copy carries only the reported gate
    set spice [list "" "" ""]
    if {$gate eq [::danfit::extract::reported $result]} {
        set sparam [dict get $result sparam]
        set spice [list [dict get $sparam spice_nfmin] [dict get $sparam spice_rn] [dict get $sparam spice_nf]]
    }
    lassign [gammaOp $parameters] magnitude angle
    set bspread ""
    if {[dict exists $parameters bspread]} {
        set bspread [dict get $parameters bspread]
    }
    return [list \
        [dict get $settings device] [dict get $settings w] [dict get $settings l] \
        [dict get $settings nf] [dict get $settings id] [dict get $settings vds] \
        [dict get $settings freq] [dict get $settings corner] [dict get $settings temp] \
        [dict get $bias vgs] [dict get $bias id] [dict get $bias error] \
        [dict get $bias gm] [dict get $bias gds] [dict get $bias cgg] [dict get $bias ft] \
        $gate [dict get $variant resistance] $method \
        [dict get $parameters fop] [::danfit::fit::decibels [dict get $parameters fop]] \
        [dict get $parameters rn] [dict get $parameters gop] [dict get $parameters bop] \
        $magnitude $angle \
        [dict get $uncorrelated gn1] [dict get $uncorrelated ggamma] [dict get $uncorrelated bgamma] \
        [dict get $parameters residual_db] [dict get $parameters residual_max_db] $bspread \
        {*}$spice]
}

# A list as one CSV line
proc ::danfit::report::csvLine {fields} {
    return [join [lmap field $fields {
        if {[string is double -strict $field]} {format %.10g $field} else {set field}
    }] ,]
}

# Write results.csv, grid.csv and check.csv into the run folder
proc ::danfit::report::write {folder result} {
    variable resultsName
    variable gridName
    variable checkName
    variable columns

    set lines [list [join $columns ,]]
    foreach gate {intrinsic drawn} {
        if {![dict exists $result $gate]} {
            continue
        }
        foreach method {reference linear} {
            lappend lines [csvLine [row $result $gate $method]]
        }
    }
    writeFile [file join $folder $resultsName] $lines

    set lines [list "gate,pass,g_s,b_s,f"]
    foreach gate {intrinsic drawn} {
        if {![dict exists $result $gate]} {
            continue
        }
        dict for {pass points} [dict get $result $gate grid] {
            if {$pass in {extension inside}} {
                continue
            }
            foreach point $points {
                lappend lines [csvLine [list $gate $pass {*}$point]]
            }
        }
    }
    writeFile [file join $folder $gridName] $lines

    set gate [::danfit::extract::reported $result]
    if {[dict exists $result $gate check]} {
        set lines [list "name,r_ohm,x_ohm,gamma_re,gamma_im,f_direct,f_predicted,error_db"]
        foreach row [dict get $result $gate check] {
            lappend lines [csvLine [list [dict get $row name] {*}[dict get $row z] \
                {*}[dict get $row gamma] [dict get $row direct] [dict get $row predicted] \
                [dict get $row error_db]]]
        }
        writeFile [file join $folder $checkName] $lines
    }
}

proc ::danfit::report::writeFile {path lines} {
    set channel [open $path w]
    puts $channel [join $lines \n]
    close $channel
}

# The terminal table of an extraction
proc ::danfit::report::table {result} {
    set settings [dict get $result settings]
    set bias [dict get $result bias]
    dict with settings {}
    lappend lines [format "%s  W %g um  L %g um  nf %d  at %s, V_DS %g V, %s, %g C, %g MHz" \
        $device $w $l $nf [::danfit::bias::current $id] $vds $corner $temp [expr {$freq / 1e6}]]
    lappend lines [format "bias      V_GS %.4f V  I_D %s (%+.4f%%)  gm %.3f mS  gds %.3f mS  C_gg %.1f fF  f_T %.2f GHz" \
        [expr {$sign * [dict get $bias vgs]}] [::danfit::bias::current [dict get $bias id]] \
        [expr {100 * [dict get $bias error]}] [expr {1e3 * [dict get $bias gm]}] \
        [expr {1e3 * [dict get $bias gds]}] [expr {1e15 * [dict get $bias cgg]}] \
        [expr {[dict get $bias ft] / 1e9}]]
    lappend lines ""
    lappend lines [format "%-9s %-9s %7s %7s %8s %8s %8s %10s %7s %8s %8s %8s %9s" \
        gate fit F_op NF_op R_n G_op B_op |Gamma_op| angle G_n1 G_gamma B_gamma residual]
    lappend lines [format "%-9s %-9s %7s %7s %8s %8s %8s %10s %7s %8s %8s %8s %9s" \
        "" "" "" dB ohm mS mS "" deg mS mS mS dB]
    foreach gate {intrinsic drawn} {
        if {![dict exists $result $gate]} {
            continue
        }
        foreach method {reference linear} {
            set parameters [dict get $result $gate $method]
            set uncorrelated [::danfit::fit::uncorrelated $parameters]
            lassign [gammaOp $parameters] magnitude angle
            lappend lines [format "%-9s %-9s %7.4f %7.3f %8.2f %8.4f %8.4f %10.4f %7.2f %8.5f %8.5f %8.4f %9.2e" \
                $gate $method [dict get $parameters fop] \
                [::danfit::fit::decibels [dict get $parameters fop]] \
                [dict get $parameters rn] [expr {1e3 * [dict get $parameters gop]}] \
                [expr {1e3 * [dict get $parameters bop]}] $magnitude $angle \
                [expr {1e3 * [dict get $uncorrelated gn1]}] \
                [expr {1e3 * [dict get $uncorrelated ggamma]}] \
                [expr {1e3 * [dict get $uncorrelated bgamma]}] \
                [dict get $parameters residual_db]]
        }
        set variant [dict get $result $gate]
        lappend lines [format "%-19s R_g %.3g ohm, %d coarse and %d fine points, extension %s, optimum %s the fine pass, B_op spread %.2g mS" \
            "" [dict get $variant resistance] [llength [dict get $variant grid coarse]] \
            [llength [dict get $variant grid fine]] [dict get $variant grid extension] \
            [expr {[dict get $variant grid inside] ? "inside" : "outside"}] \
            [expr {1e3 * [dict get $variant reference bspread]}]]
    }

    # ngspice's own figures beside the reported set at 50 ohm
    set gate [::danfit::extract::reported $result]
    set sparam [dict get $result sparam]
    set at50 [::danfit::fit::predict [dict get $result $gate reference] {0.0 0.0}]
    lappend lines "" \
        [format "ngspice .sp (%s gate), for information only: NFmin %.3f dB, Rn %.2f ohm, NF at 50 ohm %.3f dB" \
            $gate [dict get $sparam spice_nfmin] [dict get $sparam spice_rn] [dict get $sparam spice_nf]] \
        [format "danfit .noise (%s gate): NF_op %.3f dB, NF at 50 ohm %.3f dB" \
            $gate [::danfit::fit::decibels [dict get $result $gate reference fop]] \
            [::danfit::fit::decibels $at50]] \
        "ngspice's .sp noise leaves out the model's flicker noise and is referred to the circuit" \
        "temperature, not to 290 K, so its figures lie below the .noise extraction."
    if {[dict exists $result $gate check]} {
        lappend lines "" [format "check at %d source impedances, %s gate, eq. (2.1) against direct .noise" \
            [llength [dict get $result $gate check]] $gate]
        lappend lines [format "%-8s %8s %8s %9s %9s %9s %9s %8s" name R X "Re Gam_s" "Im Gam_s" "NF run" "NF (2.1)" error]
        lappend lines [format "%-8s %8s %8s %9s %9s %9s %9s %8s" "" ohm ohm "" "" dB dB dB]
        foreach row [dict get $result $gate check] {
            lappend lines [format "%-8s %8.2f %8.2f %9.4f %9.4f %9.4f %9.4f %+8.4f" \
                [dict get $row name] {*}[dict get $row z] {*}[dict get $row gamma] \
                [::danfit::fit::decibels [dict get $row direct]] \
                [::danfit::fit::decibels [dict get $row predicted]] [dict get $row error_db]]
        }
    }
    return [join $lines \n]
}
