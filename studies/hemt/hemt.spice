* 200 um GaAs HEMT at 10 GHz

* Ports are gate, drain and source. td is the drain temperature in kelvin,
* and the circuit must run at 290 K (.temp 16.85) for Rds to sit at td.
.subckt hemt gate drain source td=290

* Gate
Lg gate g1 0.12n
Rg g1 gi 8.0
Cgs gi x 0.21p
Ri x si 5.0
Cgd gi di 0.01p

* Delay the control voltage by tau = 1 ps. The line is ideal and lossless,
* and its matched load is noiseless, so the delay adds no noise.
Etau tin 0 gi x 1
Ttau tin 0 tout 0 Z0=50 TD=1p
Rtau tout 0 50 noisy=0

* Channel, with current into the drain
Gm di si tout 0 77m
Rds di si 160 dtemp={td-290}
Cds di si 0.038p

* Drain and source
Rd di d1 2.0
Ld d1 drain 0.20n
Rs si source 2.1
.ends hemt
