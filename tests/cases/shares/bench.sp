Noise budget stand-in bench
Vdd vdd 0 1.8
Vs src 0 dc 0 ac 1
Rs src rfin 50
Xdut vdd 0 rfin rfout en fc ibias lna

* Body copy of R_f
Rnf nf1 0 10k

* Bias sink
.include sink.spice

.control
noise v(rfout) Vs lin 1 915e6 915e6 1
print all > noise_terms.txt
.endc
.end
