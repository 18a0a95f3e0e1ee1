# Report of an extraction

namespace eval ::danfit::report {
    variable resultsName results.csv
    variable gridName grid.csv
    variable checkName check.csv
    variable sparamName sparam.csv
    variable gainsName gains.csv

    # Columns of results.csv
    variable columns {
        device w_um l_um nf id_a vds_v freq_hz corner temp_c
        vgs_v id_meas_a id_error gm_s gds_s cgg_f ft_hz
        gate r_g_ohm method fop nfop_db rn_ohm gop_s bop_s
        gamma_op_mag gamma_op_deg gn1_s ggamma_s bgamma_s
        residual_db residual_max_db bspread_s
        spice_nfmin_db spice_rn_ohm spice_nf50_db
        k delta_mag u gmax_db gmax_kind
    }

    # Columns of gains.csv
    variable gainColumns {
        case equation defined z1_r z1_x z2_r z2_x gamma1_re gamma1_im gamma2_re gamma2_im
        gamma_in_mag gamma_out_mag stable unilateral_db exact_db ac_db error_db nf_db u note
    }

    # Cases of the summary, with the equations that give them
    variable cases {
        fifty 2-3 gain_match {2.8 2.9} noise_match {2.10 2.11}
    }
}

# Gamma_op of a parameter set, as magnitude and angle in degrees
proc ::danfit::report::gammaOp {parameters} {
    return [polar [::danfit::fit::gammaOp $parameters $::danfit::extract::z0]]
}

# One row of results.csv
proc ::danfit::report::row {result gate method} {
    set settings [dict get $result settings]
    set bias [dict get $result bias]
    set variant [dict get $result $gate]
    set parameters [dict get $variant $method]
    set uncorrelated [::danfit::fit::uncorrelated $parameters]

    # The .sp copy carries only the reported gate
    set spice [lrepeat 8 ""]
    if {$gate eq [::danfit::extract::reported $result]} {
        set sparam [dict get $result sparam]
        set gains [dict get $result gains]
        set spice [list [dict get $sparam spice_nfmin] [dict get $sparam spice_rn] \
            [dict get $sparam spice_nf] [dict get $gains k] [dict get $gains delta] \
            [dict get $gains u] [::danfit::gains::decibels [dict get $gains maximum gain]] \
            [dict get $gains maximum kind]]
    }
    lassign [gammaOp $parameters] magnitude angle
    set bspread ""
    if {[dict exists $parameters bspread]} {
        set bspread [dict get $parameters bspread]
    }
    set device [dict get $settings device]
    if {[dict get $settings subckt] ne ""} {
        set device [dict get $settings part name]
    }
    return [list \
        $device [dict get $settings w] [dict get $settings l] \
        [dict get $settings nf] [dict get $settings id] [dict get $settings vds] \
        [dict get $settings freq] [dict get $settings corner] [dict get $settings temp] \
        {*}[lmap key {vgs id error gm gds cgg ft} {field $bias $key}] \
        $gate [dict get $variant resistance] $method \
        [dict get $parameters fop] [::danfit::fit::decibels [dict get $parameters fop]] \
        [dict get $parameters rn] [dict get $parameters gop] [dict get $parameters bop] \
        $magnitude $angle \
        [dict get $uncorrelated gn1] [dict get $uncorrelated ggamma] [dict get $uncorrelated bgamma] \
        [dict get $parameters residual_db] [dict get $parameters residual_max_db] $bspread \
        {*}$spice]
}

# Why ngspice's .sp noise differs from the extraction: a kit device has
# flicker noise that .sp leaves out, and .sp refers to the circuit temperature
proc ::danfit::report::spiceNote {settings} {
    if {[dict get $settings subckt] eq ""} {
        return [list "ngspice's .sp noise leaves out the model's flicker noise and is referred to the circuit" \
            "temperature, not to 290 K, so its figures lie below the .noise extraction."]
    }
    return [list "ngspice's .sp noise leaves out any flicker noise of the subcircuit and is referred to" \
        "the circuit temperature, not to 290 K, so the two agree only without flicker noise at 16.85 C."]
}

# A value of a dict, empty where it has none
proc ::danfit::report::field {values key} {
    if {[dict exists $values $key]} {
        return [dict get $values $key]
    }
    return ""
}

# A list as one CSV line
proc ::danfit::report::csvLine {fields} {
    foreach field $fields {
        if {[regexp {[,\n\r]} $field]} {
            error "a CSV field holds a comma or a line break: \"$field\""
        }
    }
    return [join [lmap field $fields {
        if {[string is double -strict $field]} {format %.10g $field} else {set field}
    }] ,]
}

# Write results.csv, grid.csv and check.csv into the run folder
proc ::danfit::report::write {folder result} {
    variable resultsName
    variable gridName
    variable checkName
    variable sparamName
    variable gainsName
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

    writeFile [file join $folder $sparamName] [sparamLines [dict get $result sparam]]
    writeFile [file join $folder $gainsName] [gainLines $result]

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

# Rows of sparam.csv: every element of S, Y and Z from ngspice and of ABCD
proc ::danfit::report::sparamLines {sparam} {
    set lines [list "matrix,element,re,im,mag,deg"]
    foreach {matrix names} {s {11 12 21 22} y {11 12 21 22} z {11 12 21 22} abcd {a b c d}} {
        foreach name $names value [dict get $sparam $matrix] {
            lappend lines [csvLine [list $matrix $name {*}$value {*}[polar $value]]]
        }
    }
    return $lines
}

# Magnitude and angle in degrees
proc ::danfit::report::polar {z} {
    return [list [::danfit::complex::abs $z] [expr {[::danfit::complex::arg $z] * 180 / acos(-1)}]]
}

# One row of gains.csv
proc ::danfit::report::gainRow {name equation case u} {
    set fields [dict create case $name equation $equation defined 1 u $u]
    if {![dict get $case defined]} {
        dict set fields defined 0
        dict set fields note [dict get $case reason]
    } else {
        foreach port {1 2} {
            if {[dict exists $case z$port]} {
                lassign [dict get $case z$port] r x
                dict set fields z${port}_r $r
                dict set fields z${port}_x $x
            }
            lassign [dict get $case gamma$port] re im
            dict set fields gamma${port}_re $re
            dict set fields gamma${port}_im $im
        }
        dict set fields gamma_in_mag [dict get $case gamma_in]
        dict set fields gamma_out_mag [dict get $case gamma_out]
        dict set fields stable [dict get $case stable]
        dict set fields unilateral_db [::danfit::gains::decibels [dict get $case unilateral]]
        dict set fields exact_db [::danfit::gains::decibels [dict get $case exact]]
        dict set fields nf_db [::danfit::fit::decibels [dict get $case factor]]
        if {[dict exists $case ac]} {
            dict set fields ac_db [::danfit::gains::decibels [dict get $case ac]]
        }
        if {[dict exists $case error_db]} {
            dict set fields error_db [dict get $case error_db]
        }
        if {![dict get $case stable]} {
            dict set fields note "unstable (no gain)"
        }
    }
    variable gainColumns
    return [csvLine [lmap column $gainColumns {
        if {[dict exists $fields $column]} {dict get $fields $column} else {list}
    }]]
}

# Rows of gains.csv: the three cases, then each pair of terminations
proc ::danfit::report::gainLines {result} {
    variable gainColumns
    variable cases
    set gains [dict get $result gains]
    set u [dict get $gains u]
    set lines [list [join $gainColumns ,]]
    foreach {name equation} $cases {
        lappend lines [gainRow $name $equation [dict get $gains $name] $u]
    }
    if {[dict exists $result terminations]} {
        foreach row [dict get $result terminations] {
            lappend lines [gainRow [dict get $row name] "2-3 against .ac" \
                [dict merge {defined 1} $row] $u]
        }
    }
    return $lines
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
    lappend lines [biasTitle $settings]
    lappend lines [biasLine $settings $bias]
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
        {*}[spiceNote $settings]
    lappend lines "" {*}[gainTable $result]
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

# The first line of the table: what was extracted, where and at what bias
proc ::danfit::report::biasTitle {settings} {
    dict with settings {}
    if {$subckt eq ""} {
        set text [format "%s  W %g um  L %g um  nf %d" $device $w $l $nf]
    } else {
        set text "subcircuit [dict get $settings part name] of [dict get $settings part file]"
    }
    if {[dict get $settings source-l] ne ""} {
        append text [format "  source inductor %g nH" [expr {1e9 * [dict get $settings source-l]}]]
    }
    if {[::danfit::extract::unbiased $settings]} {
        return [format "%s  without bias, %s, %g C, %g MHz" $text $corner $temp [expr {$freq / 1e6}]]
    }
    return [format "%s  at %s, V_DS %g V, %s, %g C, %g MHz" \
        $text [::danfit::bias::current $id] $vds $corner $temp [expr {$freq / 1e6}]]
}

# The bias line of the table
proc ::danfit::report::biasLine {settings bias} {
    if {[dict get $bias skipped]} {
        return [format "bias      stage skipped (no -id)  C_gg from |Y11| %.1f fF" \
            [expr {1e15 * [dict get $bias cgg]}]]
    }
    set sign [dict get $settings sign]
    set text [format "bias      V_GS %.4f V  I_D %s (%+.4f%%)" \
        [expr {$sign * [dict get $bias vgs]}] [::danfit::bias::current [dict get $bias id]] \
        [expr {100 * [dict get $bias error]}]]
    if {[dict get $settings subckt] ne ""} {
        return [format "%s  C_gg from |Y11| %.1f fF" $text [expr {1e15 * [dict get $bias cgg]}]]
    }
    return [format "%s  gm %.3f mS  gds %.3f mS  C_gg %.1f fF  f_T %.2f GHz" $text \
        [expr {1e3 * [dict get $bias gm]}] [expr {1e3 * [dict get $bias gds]}] \
        [expr {1e15 * [dict get $bias cgg]}] [expr {[dict get $bias ft] / 1e9}]]
}

# A reflection as magnitude and angle columns
proc ::danfit::report::reflection {gamma} {
    lassign [polar $gamma] magnitude angle
    return [format "%7.4f %7.2f" $magnitude $angle]
}

# A gain in dB, or the word unstable
proc ::danfit::report::gainText {case key} {
    if {![dict get $case stable]} {
        return unstable
    }
    return [format %.2f [::danfit::gains::decibels [dict get $case $key]]]
}

# One line of the gains table
proc ::danfit::report::gainCase {label case} {
    if {![dict get $case defined]} {
        return [format "%-13s not defined, because %s" $label [dict get $case reason]]
    }
    return [format "%-13s %s %s %10.4f %11.4f %8s %8s %8.3f" $label \
        [reflection [dict get $case gamma1]] [reflection [dict get $case gamma2]] \
        [dict get $case gamma_in] [dict get $case gamma_out] \
        [gainText $case unilateral] [gainText $case exact] \
        [::danfit::fit::decibels [dict get $case factor]]]
}

# The S-parameters and gains of the reported gate
proc ::danfit::report::gainTable {result} {
    set settings [dict get $result settings]
    set sparam [dict get $result sparam]
    set gains [dict get $result gains]
    set gate [::danfit::extract::reported $result]
    lappend lines [format "S-parameters of the %s gate at %g MHz, 50 ohm" \
        $gate [expr {[dict get $settings freq] / 1e6}]]
    lappend lines [format "%-13s %-15s %-15s %-15s %-15s" "" S11 S21 S12 S22]
    lassign [dict get $sparam s] s11 s12 s21 s22
    lappend lines [format "%-13s %s %s %s %s" "mag, deg" \
        {*}[lmap z [list $s11 $s21 $s12 $s22] {reflection $z}]]

    # Stability and the largest gain
    set k [dict get $gains k]
    set maximum [dict get $gains maximum]
    set stability [expr {$k > 1 && [dict get $gains delta] < 1
        ? "unconditionally stable" : "not unconditionally stable"}]
    lappend lines [format "K %.4g and |Delta| %.4g, so the device is %s." \
        $k [dict get $gains delta] $stability]
    switch -- [dict get $maximum kind] {
        available {lappend lines [format "Its maximum available gain is %.2f dB." \
            [::danfit::gains::decibels [dict get $maximum gain]]]}
        stable {lappend lines [format "Its maximum stable gain |S21/S12| is %.2f dB." \
            [::danfit::gains::decibels [dict get $maximum gain]]]}
    }
    set u [dict get $gains u]
    if {$u eq ""} {
        lappend lines "U is not defined, because |S11| or |S22| is not below 1."
    } elseif {[dict get $gains bounds] eq ""} {
        lappend lines [format "U is %.4g, which puts no bound on how far (2-4) lies from (2-3)." $u]
    } else {
        lappend lines [format "U is %.4g, so (2-3) lies between %+.3f and %+.3f dB from (2-4)." \
            $u {*}[dict get $gains bounds]]
    }

    # Cases and terminations
    lappend lines "" [format "%-13s %-15s %-15s %10s %11s %8s %8s %8s" \
        case Gamma_1 Gamma_2 |Gamma_in| |Gamma_out| (2-4) (2-3) NF]
    lappend lines [format "%-13s %-15s %-15s %10s %11s %8s %8s %8s" \
        "" "mag, deg" "mag, deg" "" "" dB dB dB]
    foreach {label name} {"50 ohm" fifty "gain match" gain_match "noise match" noise_match} {
        lappend lines [gainCase $label [dict get $gains $name]]
    }
    if {[dict exists $result terminations]} {
        lappend lines "" "terminations, (2-3) against a terminated .ac run"
        lappend lines [format "%-13s %-17s %-17s %10s %11s %8s %8s %8s %9s" \
            name "Z_1 ohm" "Z_2 ohm" |Gamma_in| |Gamma_out| (2-3) .ac error NF]
        foreach row [dict get $result terminations] {
            set ac unstable
            set error ""
            if {[dict get $row stable]} {
                set ac [format %.2f [::danfit::gains::decibels [dict get $row ac]]]
                set error [format %+.2e [dict get $row error_db]]
            }
            lappend lines [format "%-13s %8.2f%+8.2fj %8.2f%+8.2fj %10.4f %11.4f %8s %8s %9s %8.3f" \
                [dict get $row name] {*}[dict get $row z1] {*}[dict get $row z2] \
                [dict get $row gamma_in] [dict get $row gamma_out] [gainText $row exact] \
                $ac $error \
                [::danfit::fit::decibels [dict get $row factor]]]
        }
    }
    return $lines
}
