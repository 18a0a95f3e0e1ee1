# S-parameters and ngspice's noise parameters

namespace eval ::danfit::sparam {
    variable parameters {s_1_1 s_1_2 s_2_1 s_2_2}
}

# Control lines of one .sp run at the analysis frequency, printing the real
# and imaginary parts of S and ngspice's own NFmin, Rn and SOpt
proc ::danfit::sparam::control {settings prefix} {
    variable parameters
    dict with settings {}
    set lines [list "sp lin 1 $freq $freq 1" "setplot const"]
    set names {}
    foreach parameter [concat $parameters sopt] {
        set source sp1.$parameter
        if {$parameter eq "sopt"} {
            set source sp1.SOpt
        }
        lappend lines \
            "let ${prefix}_${parameter}_re = real($source)" \
            "let ${prefix}_${parameter}_im = imag($source)"
        lappend names ${prefix}_${parameter}_re ${prefix}_${parameter}_im
    }
    lappend lines \
        "let ${prefix}_spice_nfmin = real(sp1.NFmin)" \
        "let ${prefix}_spice_rn = real(sp1.Rn)" \
        "let ${prefix}_spice_nf = real(sp1.NF)" \
        "print [join $names] ${prefix}_spice_nfmin ${prefix}_spice_rn ${prefix}_spice_nf" \
        "destroy sp1"
    return [join $lines \n]
}

# S as a dict of complex values, and ngspice's noise parameters
proc ::danfit::sparam::read {values prefix} {
    variable parameters
    set result [dict create]
    foreach parameter [concat $parameters sopt] {
        dict set result $parameter [list \
            [::danfit::session::get $values ${prefix}_${parameter}_re] \
            [::danfit::session::get $values ${prefix}_${parameter}_im]]
    }
    foreach name {nfmin rn nf} {
        dict set result spice_$name [::danfit::session::get $values ${prefix}_spice_$name]
    }
    return $result
}
