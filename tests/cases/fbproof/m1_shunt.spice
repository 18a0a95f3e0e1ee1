* M1 of the block with a shunt element from drain to gate
* Ports are gate, drain and source. R_g is the drawn gate resistance that
* danfit extract -rg auto gives M1, so that these match its drawn gate.

* Shunt capacitor
.subckt m1_shunt_c gate drain source
Rg gate gi 2.23148148148
X1 drain gi source source sky130_fd_pr__nfet_01v8 w=300 l=0.15 nf=120
Cf drain gate 100f
.ends

* Shunt resistor behind a DC block of 0.1 milliohm at 915 MHz, so the bias does not move
.subckt m1_shunt_r gate drain source
Rg gate gi 2.23148148148
X1 drain gi source source sky130_fd_pr__nfet_01v8 w=300 l=0.15 nf=120
Rf drain block 800
Cb block gate 1.7394u
.ends
