LNA noise bench: noise figure from a 50 ohm source at 290 K

.include $ROOT/cells/lna/sizes.spice
.include $ROOT/benches/lna/options.spice

* Keep the noise analysis's own operating point as the plot op1 for the
* guard. ngspice 45 refuses .noise under KLU, so this bench keeps Sparse.
.options keepopinfo

* Supply, enabled, fast-charge open
Vdd vdd 0 {vdd}
Ven en 0 {vdd}
Vfc fc 0 0

* Bias sink of 100 uA
.include $ROOT/benches/lna/sink.spice

* 50 ohm source at the circuit temperature, 0.2 pF load
Vs src 0 dc 0 ac 1
Rs src rfin 50
Cload rfout 0 0.2p

Xdut vdd 0 rfin rfout en fc ibias lna

* Add the thermal noise of R_f's body, which the kit's res_xhigh_po model
* leaves out because ngspice turns its voltage-dependent body into a
* noiseless source with no tempco. A shorted copy of R_f, with the model's
* sheet, widths and body tempco, has a noisy body and noiseless heads, so its
* short-circuit current is the missing Norton source. A unity CCCS puts it
* across R_f. The copy's tempco matches the body length that
* benches/lna/run.tcl writes into R_f for the circuit temperature.
.param rf_weff = {rf_w-0.056+2*sw_polycd-0.0672*max(0.69-rf_w,0)}
.param rf_body = {sw_sky130_fd_pr__res_xhigh_po_rs*(rf_l-0.0592)/rf_weff}
.param rf_head = {188.2/(rf_weff+1.41)*sw_poly_head_res}
.model rfbody r tc1=-2.47e-3 tc2=2.7e-6 tnom=25
.model rfhead r tc1=-4.3e-4 tc2=-1.3e-5 tnom=25
Rnf nf1 0 rfbody r={rf_body}
Rnh nf1 nf2 rfhead r={2*rf_head} noisy=0
Vnf nf2 0 0
Fnf rfout xdut.gn Vnf 1

.control
noise v(rfout) Vs lin 1 915e6 915e6 1

* Operating point of the noise analysis, which run.tcl checks before it
* passes on any figure
print op1.v(xdut.gn) op1.v(xdut.gp) op1.v(xdut.vddv) op1.v(xdut.vcas) op1.v(xdut.dp) op1.v(xdut.db) op1.v(rfout) op1.v(ibias) op1.i(vdd) > guard_on.txt
setplot noise1

* Write every noise term into the run folder for the wire share
print all > noise_terms.txt

* Refer the source's share, at the circuit temperature, to T0 = 290 K
let n_total = onoise_spectrum^2
let n_source = onoise_rs^2
let t_kelvin = $temp + 273.15
let f = 1 + (n_total - n_source) / (n_source * 290 / t_kelvin)
let nf_db = 10 * log10(f)
let rf_share = onoise_rnf^2 / n_total
print nf_db rf_share
.endc
.end
