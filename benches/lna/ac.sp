LNA ac bench: input match and voltage gain

.include $ROOT/benches/lna/options.spice

* Solve with KLU, which gives the RC netlist's operating point several times
* faster than Sparse. Keep the sweep's own operating point as the plot op1
* for the guard.
.options klu keepopinfo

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
* One sweep in 5 MHz steps, whose even points are the 10 MHz grid of S11
* and whose point 11 is 915 MHz
ac lin 21 860e6 960e6

* Operating point of the sweep, which run.tcl checks before it passes on any figure
print op1.v(xdut.gn) op1.v(xdut.gp) op1.v(xdut.vddv) op1.v(xdut.vcas) op1.v(xdut.dp) op1.v(xdut.db) op1.v(rfout) op1.v(ibias) op1.i(vdd) > guard_on.txt

* S11 over 860 to 960 MHz in 10 MHz steps
let s11_db = db(2*v(rfin) - 1)
let s11_max_db = s11_db[0]
let k = 2
while k < 21
  if s11_db[k] > s11_max_db
    let s11_max_db = s11_db[k]
  end
  let k = k + 2
end
print s11_max_db

* Gain 2 v(out)/e_s at 915 MHz
meas ac gain_mag find vm(rfout) at=915e6
let gain_db = db(2*gain_mag)
print gain_db
.endc
.end
