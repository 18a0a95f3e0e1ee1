* Written by danfit size-lna: danfit size-lna -out build/danfit/size
* LNA sizes
* Widths and lengths in um, W is the total over all fingers.

* Input nfet M1
.param m1_w = 420 m1_l = 0.15 m1_nf = 168

* Input pfet M2 and its mirror MBp, 28 to 1
.param m2_w = 280 m2_l = 0.15 m2_nf = 112
.param mbp_w = 10 mbp_l = 0.15 mbp_nf = 4

* Cascodes MC2 and MCb, 28 to 1, and the follower MF with its load R_c
.param mc2_w = 280 mc2_nf = 112 mcb_w = 10 mcb_nf = 4 mc_l = 0.25
.param mf_w = 2 mf_l = 0.5
.param rc_w = 0.35 rc_l = 3.5

* Feedback resistor R_f and bias resistor R_B, res_xhigh_po
.param rf_w = 2.85 rf_l = 0.95
.param rb_w = 0.35 rb_l = 14

* MIM unit for C_in, C_p and C_c
.param cmim_w = 30 cmim_l = 30

* Header MH and its decoupling C_dd
.param mh_w = 1000 mh_l = 0.25 mh_nf = 40
.param cdd_w = 600 cdd_l = 4 cdd_nf = 30

* Fast-charge switch S_fc
.param sfcn_w = 2 sfcp_w = 4 sfc_l = 0.15

* Enable and fast-charge inverters
.param invn_w = 2 invp_w = 4 inv_l = 0.15

* Pull-downs on gn, gp and out
.param pd_w = 1 pd_l = 0.15
