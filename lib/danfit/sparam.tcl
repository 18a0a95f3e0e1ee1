# S-parameters and ngspice's noise parameters

namespace eval ::danfit::sparam {
    variable elements {1_1 1_2 2_1 2_2}

    # Largest relative distance between ngspice's Y and Z and those
    # converted from its S
    variable tolerance 1e-6
}

# Control lines of one .sp run at the analysis frequency, printing the real
# and imaginary parts of S, Y and Z and ngspice's own NFmin, Rn and SOpt
proc ::danfit::sparam::control {settings prefix} {
    variable elements
    dict with settings {}
    set lines [list "sp lin 1 $freq $freq 1" "set sp_plot = \$curplot" "setplot const"]
    set names {}
    set sources {}
    foreach matrix {s y z} {
        foreach element $elements {
            lappend sources ${matrix}_$element "\{\$sp_plot\}.[string toupper $matrix]_$element"
        }
    }
    lappend sources sopt "\{\$sp_plot\}.SOpt"
    foreach {name source} $sources {
        lappend lines \
            "let ${prefix}_${name}_re = real($source)" \
            "let ${prefix}_${name}_im = imag($source)"
        lappend names ${prefix}_${name}_re ${prefix}_${name}_im
    }
    lappend lines \
        "let ${prefix}_spice_nfmin = real(\{\$sp_plot\}.NFmin)" \
        "let ${prefix}_spice_rn = real(\{\$sp_plot\}.Rn)" \
        "let ${prefix}_spice_nf = real(\{\$sp_plot\}.NF)" \
        "print [join $names] ${prefix}_spice_nfmin ${prefix}_spice_rn ${prefix}_spice_nf" \
        "destroy \$sp_plot"
    return [join $lines \n]
}

# One complex value of the log
proc ::danfit::sparam::value {values name} {
    return [list [::danfit::session::get $values ${name}_re] \
        [::danfit::session::get $values ${name}_im]]
}

# S, Y and Z as matrices, ABCD converted from S, SOpt and ngspice's noise
# parameters. The run fails when ngspice's Y or Z disagree with its S,
# because the ports or their reference would then not be what danfit wrote.
proc ::danfit::sparam::read {values prefix {z0 50.0}} {
    variable elements
    variable tolerance
    set result [dict create]
    foreach matrix {s y z} {
        dict set result $matrix [::danfit::twoport::matrix {*}[lmap element $elements {
            value $values ${prefix}_${matrix}_$element
        }]]
    }
    foreach {matrix conversion} {y s2y z s2z} {
        set converted [::danfit::twoport::$conversion [dict get $result s] $z0]
        set distance [::danfit::twoport::difference $converted [dict get $result $matrix]]
        if {$distance > $tolerance} {
            error [format "ngspice's %s differs from the one converted from its S by %.3g" \
                [string toupper $matrix] $distance]
        }
    }
    dict set result abcd [::danfit::twoport::s2abcd [dict get $result s] $z0]
    dict set result sopt [value $values ${prefix}_sopt]
    foreach name {nfmin rn nf} {
        dict set result spice_$name [::danfit::session::get $values ${prefix}_spice_$name]
    }
    return $result
}
