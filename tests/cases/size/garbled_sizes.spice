* LNA sizes with a line that is not a .param, written for size.test
.param m1_w = 300 m1_l = 0.15 m1_nf = 120
m2_w 280
