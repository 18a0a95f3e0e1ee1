* Gate finger cases

.subckt finger_one g s d b
XM1 d g s b sky130_fd_pr__nfet_01v8 w=2.5 l=0.15 nf=1
.ends

.subckt finger_both g s d b
XM1 d g s b sky130_fd_pr__nfet_01v8 w=2.5 l=0.15 nf=1
.ends

.subckt finger_bottom g s d b
XM1 d g s b sky130_fd_pr__nfet_01v8 w=2.5 l=0.15 nf=1
.ends

.subckt finger_wide g s d b
XM1 d g s b sky130_fd_pr__nfet_01v8 w=5 l=0.15 nf=1
.ends
