LNA ac bench: input match and voltage gain

.include $ROOT/benches/lna/options.spice

* Supply through a 0 V sense source, enabled, fast-charge open
Vdd vdd 0 {vdd}
Ven en 0 {vdd}
Vfc fc 0 0

* Bias sink of 100 uA
.include $ROOT/benches/lna/sink.spice

* 50 ohm port with a 1 V EMF, 0.2 pF load
Vs src 0 dc 0 ac 1
Rs src rfin 50
Cload rfout 0 0.2p

Xdut vdd 0 rfin rfout en fc ibias lna

.control
* Operating point, which run.tcl checks before it passes on any figure
op
print v(xdut.gn) v(xdut.gp) v(xdut.vddv) v(xdut.vcas) v(xdut.dp) v(xdut.db) v(rfout) v(ibias) i(vdd) > guard_on.txt

* S11 over 860 to 960 MHz in 10 MHz steps
ac lin 11 860e6 960e6
let s11_max_db = vecmax(db(2*v(rfin) - 1))
print s11_max_db
* Gain 2 v(out)/e_s at 915 MHz
ac lin 1 915e6 915e6
let gain_db = db(2*v(rfout))
print gain_db
.endc
.end
