* Extracted stand-in of the block, renumbered, with a cascode on M2
.subckt lna vdd vss rfin rfout en fc ibias
X0 rfout__label6xt1 gn__label0xt1 vss__label10xt1 vss__label10xt2 sky130_fd_pr__nfet_01v8 w=2.5 l=0.15
X1 vss__label10xt3 gn__label0xt2 rfout__label6xt2 vss__label10xt4 sky130_fd_pr__nfet_01v8 w=2.5 l=0.15
X2 casc__label13xt1 gp__label1xt1 vddv__label4xt1 vddv__label4xt2 sky130_fd_pr__pfet_01v8 w=2.5 l=0.15
X3 vddv__label4xt3 gp__label1xt2 casc__label13xt2 vddv__label4xt4 sky130_fd_pr__pfet_01v8 w=2.5 l=0.15
X4 ibias__label9xt1 ibias__label9xt2 vddv__label4xt5 vddv__label4xt6 sky130_fd_pr__pfet_01v8 w=2.5 l=0.15
X5 rfout__label6xt3 vcas__label12xt1 casc__label13xt3 vddv__label4xt7 sky130_fd_pr__pfet_01v8 w=2.5 l=0.15
X6 gn__label0xt3 rfout__label6xt4 vss__label10xt5 sky130_fd_pr__res_xhigh_po_2p85 l=0.54
X7 ibias__label9xt3 gp__label1xt3 vss__label10xt6 sky130_fd_pr__res_xhigh_po_0p35 l=12.07
X8 gn__label0xt4 rfin__label11xt1 sky130_fd_pr__cap_mim_m3_1 l=30 w=30
Rw1 gn gn__label0xt1 12.5
Rw2 rfout rfout__label6xt1 3.0
Cw1 gn vss 1e-15
.ends lna
