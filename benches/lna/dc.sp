LNA dc bench: supply current enabled and disabled

.include $ROOT/benches/lna/options.spice

* Solve with KLU, which gives the RC netlist's operating point several times
* faster than Sparse
.options klu

* Supply through a 0 V sense source at the vdd pin
Vdd vsup 0 {vdd}
Vsense vsup vdd 0
Ven en 0 {vdd}
Vfc fc 0 0

* Bias sink of 100 uA
.include $ROOT/benches/lna/sink.spice

* 50 ohm source at 0 V DC, 0.2 pF load
Rs rfin 0 50
Cload rfout 0 0.2p

Xdut vdd 0 rfin rfout en fc ibias lna

.control
* Enabled, with the operating point that run.tcl checks
op
print op1.v(xdut.gn) op1.v(xdut.gp) op1.v(xdut.vddv) op1.v(xdut.vcas) op1.v(xdut.dp) op1.v(xdut.db) op1.v(rfout) op1.v(ibias) op1.i(vdd) > guard_on.txt
let idd_ma = i(vsense) * 1e3
let vrfout = v(rfout)
let ipin_ua = i(vpin) * 1e6
let mirror_ratio = (i(vsense) - i(vpin)) / i(vpin)
print idd_ma vrfout ipin_ua mirror_ratio

* Disabled, checked the same way
alter Ven dc = 0
op
print op2.v(xdut.gn) op2.v(xdut.gp) op2.v(xdut.vddv) op2.v(xdut.vcas) op2.v(xdut.dp) op2.v(xdut.db) op2.v(rfout) op2.v(ibias) op2.i(vdd) > guard_off.txt
let ioff_ua = i(vsense) * 1e6
print ioff_ua
.endc
.end
