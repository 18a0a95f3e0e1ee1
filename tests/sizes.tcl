# M1 of the proofs

# M1 as the NF repair sized it, 300 um in 120 fingers, at its bias in that
# block: the mirror's 2.8 mA, and V_DS equal to its V_GS, 0.763 V at tt and
# 27 C, because R_f ties its drain to its gate at DC. The proofs' fixtures
# (the terminations of the gain proof, the subcircuits of the feedback
# proof) are written for this device, so it stays fixed when the block's
# sizes move.
proc m1Bias {} {
    return [list w 300 l 0.15 nf 120 id 2.8e-3 vds 0.763 corner tt temp 27]
}
