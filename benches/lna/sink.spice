* Bias sink of 100 uA out of ibias
* A bench-side nfet mirror from its own supply, so the bias pin sees a real
* compliance and the bench's own current is not counted in idd. Vpin reads
* the pin current for the mirror ratio.
Vref vref 0 {vdd}
Iref vref nref 100u
XMNr nref nref 0 0 sky130_fd_pr__nfet_01v8 w=10 l=2
Vpin ibias nsink 0
XMNm nsink nref 0 0 sky130_fd_pr__nfet_01v8 w=10 l=2
