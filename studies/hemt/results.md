Written by studies/hemt/study.tcl via `make hemt`, which runs `tclsh studies/hemt/study.tcl -td "1000 2000 3000" -out build/hemt`.

# HEMT case at 10 GHz

The figures below are those of `make hemt` of 2026-12-23.
Each drain temperature T_d was extracted at 10 GHz with the circuit at 16.85 C (290 K) and no bias stage.
The ideal series inductor L_s in the source lead was swept from 0 to 2 nH in 41 points, and its closest approach was refined between them.
The chapter's 0.4 nH is given for comparison only, because it comes from measured noise parameters and the L_s here depends on the assumed T_d.

## T_d = 1000 K

| Figure | Value | Unit |
| --- | --- | --- |
| F_op at L_s = 0 | 1.2196 | |
| NF_op at L_s = 0 | 0.862 | dB |
| R_n at L_s = 0 | 18.34 | ohm |
| \|Gamma_op\| at L_s = 0 | 0.5746 | |
| Angle of Gamma_op at L_s = 0 | 17.42 | deg |
| \|S11\| at L_s = 0 | 0.8289 | |
| Angle of S11 at L_s = 0 | -75.59 | deg |
| L_s of closest approach | 0.558 | nH |
| \|S11* - Gamma_op\| there | 0.1294 | |
| NF_op there | 0.815 | dB |
| L_s of the chapter, for comparison only | 0.4 | nH |

## T_d = 2000 K

| Figure | Value | Unit |
| --- | --- | --- |
| F_op at L_s = 0 | 1.3238 | |
| NF_op at L_s = 0 | 1.218 | dB |
| R_n at L_s = 0 | 21.40 | ohm |
| \|Gamma_op\| at L_s = 0 | 0.5189 | |
| Angle of Gamma_op at L_s = 0 | 28.41 | deg |
| \|S11\| at L_s = 0 | 0.8289 | |
| Angle of S11 at L_s = 0 | -75.59 | deg |
| L_s of closest approach | 0.388 | nH |
| \|S11* - Gamma_op\| there | 0.1170 | |
| NF_op there | 1.171 | dB |
| L_s of the chapter, for comparison only | 0.4 | nH |

## T_d = 3000 K

| Figure | Value | Unit |
| --- | --- | --- |
| F_op at L_s = 0 | 1.4095 | |
| NF_op at L_s = 0 | 1.491 | dB |
| R_n at L_s = 0 | 24.45 | ohm |
| \|Gamma_op\| at L_s = 0 | 0.5050 | |
| Angle of Gamma_op at L_s = 0 | 36.38 | deg |
| \|S11\| at L_s = 0 | 0.8289 | |
| Angle of S11 at L_s = 0 | -75.59 | deg |
| L_s of closest approach | 0.311 | nH |
| \|S11* - Gamma_op\| there | 0.1065 | |
| NF_op there | 1.444 | dB |
| L_s of the chapter, for comparison only | 0.4 | nH |
