* 915 MHz inductorless inverter LNA

.include sizes.spice

.subckt lna vdd vss rfin rfout en fc ibias

* Header MH and decoupling C_dd on the switched supply vddv
XMH vddv enb vdd vdd sky130_fd_pr__pfet_01v8 w={mh_w} l={mh_l} nf={mh_nf}
XCdd vss vddv vss vss sky130_fd_pr__nfet_01v8 w={cdd_w} l={cdd_l} nf={cdd_nf}

* Enable inverter, en to enb
XMNen enb en vss vss sky130_fd_pr__nfet_01v8 w={invn_w} l={inv_l}
XMPen enb en vdd vdd sky130_fd_pr__pfet_01v8 w={invp_w} l={inv_l}

* Fast-charge inverter, fc to fcb
XMNfc fcb fc vss vss sky130_fd_pr__nfet_01v8 w={invn_w} l={inv_l}
XMPfc fcb fc vdd vdd sky130_fd_pr__pfet_01v8 w={invp_w} l={inv_l}

* Current-reuse inverter with split gates
XM1 rfout gn vss vss sky130_fd_pr__nfet_01v8 w={m1_w} l={m1_l} nf={m1_nf}
XM2 dp gp vddv vddv sky130_fd_pr__pfet_01v8 w={m2_w} l={m2_l} nf={m2_nf}

* Cascode MC2 of M2, gate on vcas
XMC2 rfout vcas dp vddv sky130_fd_pr__pfet_01v8 w={mc2_w} l={mc_l} nf={mc2_nf}

* Mirror diode MBp and its cascode MCb, drawn out through ibias
XMBp db ibias vddv vddv sky130_fd_pr__pfet_01v8 w={mbp_w} l={mbp_l} nf={mbp_nf}
XMCb ibias vcas db vddv sky130_fd_pr__pfet_01v8 w={mcb_w} l={mc_l} nf={mcb_nf}

* Cascode gate vcas, one V_GS below ibias, from a follower on vddv
XMF vddv ibias vcas vss sky130_fd_pr__nfet_01v8 w={mf_w} l={mf_l}
XRc vcas vss vss sky130_fd_pr__res_xhigh_po w={rc_w} l={rc_l}
XCc vcas vss sky130_fd_pr__cap_mim_m3_2 w={cmim_w} l={cmim_l}

* Input coupling C_in, seven MIM units, bottom plate on rfin
XCin1 gn rfin sky130_fd_pr__cap_mim_m3_1 w={cmim_w} l={cmim_l}
XCin2 gn rfin sky130_fd_pr__cap_mim_m3_1 w={cmim_w} l={cmim_l}
XCin3 gn rfin sky130_fd_pr__cap_mim_m3_1 w={cmim_w} l={cmim_l}
XCin4 gn rfin sky130_fd_pr__cap_mim_m3_1 w={cmim_w} l={cmim_l}
XCin5 gn rfin sky130_fd_pr__cap_mim_m3_1 w={cmim_w} l={cmim_l}
XCin6 gn rfin sky130_fd_pr__cap_mim_m3_1 w={cmim_w} l={cmim_l}
XCin7 gn rfin sky130_fd_pr__cap_mim_m3_1 w={cmim_w} l={cmim_l}

* Gate coupling C_p, two MIM units, bottom plate on gp
XCp1 gn gp sky130_fd_pr__cap_mim_m3_1 w={cmim_w} l={cmim_l}
XCp2 gn gp sky130_fd_pr__cap_mim_m3_1 w={cmim_w} l={cmim_l}

* Feedback resistor R_f and bias resistor R_B
XRf rfout gn vss sky130_fd_pr__res_xhigh_po w={rf_w} l={rf_l}
XRB ibias gp vss sky130_fd_pr__res_xhigh_po w={rb_w} l={rb_l}

* Fast-charge switch S_fc from gp to the mirror node
XSn gp fc ibias vss sky130_fd_pr__nfet_01v8 w={sfcn_w} l={sfc_l}
XSp gp fcb ibias vddv sky130_fd_pr__pfet_01v8 w={sfcp_w} l={sfc_l}

* Pull-downs while en is low
XPDgn gn enb vss vss sky130_fd_pr__nfet_01v8 w={pd_w} l={pd_l}
XPDgp gp enb vss vss sky130_fd_pr__nfet_01v8 w={pd_w} l={pd_l}
XPDout rfout enb vss vss sky130_fd_pr__nfet_01v8 w={pd_w} l={pd_l}

.ends lna
