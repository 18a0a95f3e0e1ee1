# Block sizes for the tests

# Read one .param value of the sizes file
proc size {name} {
    set channel [open [file join $::root cells lna sizes.spice]]
    set text [read $channel]
    close $channel
    if {![regexp "\\m$name\\s*=\\s*(\[0-9.eE+-\]+)" $text -> value]} {
        error "no $name in cells/lna/sizes.spice"
    }
    return $value
}

# M1 at its bias in the block. It carries the mirror's current, the bias
# input of 100 uA times the width ratio of M2 to MBp. R_f ties its drain to
# its gate at DC, so V_DS is its own V_GS, 0.763 V at that current at tt
# and 27 C.
proc m1Bias {} {
    return [list w [size m1_w] l [size m1_l] nf [size m1_nf] \
        id [expr {100e-6 * [size m2_w] / [size mbp_w]}] vds 0.763 corner tt temp 27]
}
