* Bias sink of the stand-in bench
XMNm ibias nref 0 0 sky130_fd_pr__nfet_01v8 w=10 l=2
