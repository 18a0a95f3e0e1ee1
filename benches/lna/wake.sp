LNA wake bench: enable until the gain stays within 1 dB, and supply current settling

.include $ROOT/benches/lna/options.spice

* Solve with KLU, which runs a transient of the RC netlist several times
* faster than Sparse
.options klu

* Supply, and the bias sink of 100 uA
Vdd vdd 0 {vdd}
.include $ROOT/benches/lna/sink.spice

* en high and fc low for the settled run. The wake run drives them as the
* sequencer does, set in .control.
Ven en 0 pwl(0 {vdd} 1 {vdd})
Vfc fc 0 pwl(0 0 1 0)

* Supply as a control vector, for the sequencer's levels
.csparam supply = {vdd}

* Tone bursts at 915 MHz from the 50 ohm port, -40 dBm available
.param tone_emf = 6.3246m
.include $ROOT/benches/lna/bursts.spice
Rs src rfin 50
Cload rfout 0 0.2p

Xdut vdd 0 rfin rfout en fc ibias lna

.control
set wr_singlescale
set wr_vecnames

* Settled amplitude, the first burst from the enabled operating point
tran 0.1n 6n 0 20n
print tran1.v(xdut.gn)[0] tran1.v(xdut.gp)[0] tran1.v(xdut.vddv)[0] tran1.v(xdut.vcas)[0] tran1.v(xdut.dp)[0] tran1.v(xdut.db)[0] tran1.v(rfout)[0] tran1.v(ibias)[0] tran1.i(vdd)[0] > guard_on.txt
wrdata settled.txt v(rfout) i(vdd) v(xdut.gn) v(xdut.gp)

* Wake from the off state. en and fc rise at the en edge (1 ns edges, 50%
* at 1 ns) and fc falls 150 ns later. The off state is solved from the
* enabled one, as in the dc bench, because a solve from zero can land on a
* second solution with the header conducting.
alter @ven[pwl] = [ 0 0 0.5e-9 0 1.5e-9 $&supply ]
alter @vfc[pwl] = [ 0 0 0.5e-9 0 1.5e-9 $&supply 150.5e-9 $&supply 151.5e-9 0 ]
tran 0.1n 1.3u 0 20n
print tran2.v(xdut.gn)[0] tran2.v(xdut.gp)[0] tran2.v(xdut.vddv)[0] tran2.v(xdut.vcas)[0] tran2.v(xdut.dp)[0] tran2.v(xdut.db)[0] tran2.v(rfout)[0] tran2.v(ibias)[0] tran2.i(vdd)[0] > guard_off.txt
wrdata wake.txt v(rfout) i(vdd) v(xdut.gn) v(xdut.gp) v(en) v(fc)
rusage all
.endc
.end
