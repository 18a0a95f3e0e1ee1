# Noise parameters through feedback

`danfit feedback` maps the noise parameters and S-parameters of an extracted device through a feedback element, either in the common lead (series-series) or from output to input (shunt-shunt). The lossless part follows "Noise-parameter transformation by a lossless feedback network", section 4. A resistive element adds its own thermal noise, which the paper leaves out.

## Conventions

The noisy two-port is a noiseless two-port with a noise voltage E_n in series at its input and a noise current I_n in shunt behind it, towards the noiseless two-port. E_n and I_n are written in the uncorrelated form of the paper's section 3, I_n = I_n1 + Y_gamma E_n, with E_n and I_n1 uncorrelated. R_n and G_n1 are their spectral densities over 4 k T0 with T0 = 290 K. A source of admittance Y_s = G_s + jB_s then sees

F = 1 + (G_n1 + R_n |Y_s + Y_gamma|^2) / G_s,

so G_op = sqrt(G_n1 / R_n + G_gamma^2), B_op = -B_gamma and F_op = 1 + 2 R_n (G_gamma + G_op). Over 4 k T0 and per hertz, the chain-form correlation matrix of E_n and I_n is

| | E_n | I_n |
|---|---|---|
| E_n | R_n | R_n Y_gamma* |
| I_n | R_n Y_gamma | G_n1 + R_n abs(Y_gamma)^2 |

## The X matrix

Section 4 splits the noisy transistor and the noisy fed-back amplifier each into input noise sources and a noiseless two-port, and relates the two pairs of sources through a matrix X, so that (E'_n, I'_n) = X (E_n, I_n). danfit derives X as follows.

The feedback network is a four-port whose ABCD matrix has the 2 by 2 blocks A, B, C and D. It relates the voltages v and currents i of the amplifier's two ports to the voltages u of the transistor's ports and the currents j into them, v = A u + B j and i = C u + D j. The transistor obeys u = Z j + e, where e holds its open-circuit noise voltages. Eliminating u and j gives the amplifier

v = Z' i + e',  Z' = (A Z + B)(C Z + D)^-1,  e' = (A - Z' C) e.

With the conventions above, opening both ports of the transistor gives e_1 = E_n - Z11 I_n and e_2 = -Z21 I_n, so e = (M1 - Z M2)(E_n, I_n) with M1 = [1 0; 0 0] and M2 = [0 1; 0 0]. The same holds for the amplifier with Z', so

X = (M1 - Z' M2)^-1 (A - Z' C)(M1 - Z M2).

Carrying the correlation matrix through X gives the paper's expressions:

- R'_n = abs(X11 + X12 Y_gamma)^2 R_n + abs(X12)^2 G_n1
- Y'_gamma = [(X21 + X22 Y_gamma)(X11 + X12 Y_gamma)* R_n + X12* X22 G_n1] / R'_n
- G'_n1 = abs(X21 + X22 Y_gamma)^2 R_n + abs(X22)^2 G_n1 - abs(Y'_gamma)^2 R'_n

The two networks that danfit builds are these, with J = [1 1; 1 1] and K = [1 -1; -1 1].

| Position | Element | A | B | C | D | Fed-back network |
|---|---|---|---|---|---|---|
| Series-series | Z_f in the common lead | I | Z_f J | 0 | I | Z' = Z + Z_f J |
| Shunt-shunt | Y_f from output to input | I | 0 | Y_f K | I | Y' = Y + Y_f K |

For the series element C = 0, so the middle factor is the identity and X = [1, Z_f (Z21 - Z11)/(Z21 + Z_f); 0, Z21/(Z21 + Z_f)]. For the shunt element the middle factor is I - Z' Y_f K. The S-parameters after feedback come from Z' through lib/danfit/twoport.tcl, so the gains and circles of `danfit extract` and `danfit circles` apply to the fed-back device.

## Reading the printed formula

The derivation agrees with section 4 as printed once three places of the damaged text are read as follows.

1. The "-1" that the text conversion put on a line of its own after (M1 - Z'M2) is the inverse of that matrix. Read as a subtraction, the expression has the wrong dimensions.
2. In Y'_gamma the fraction bars were lost and the asterisk slipped to the next line, in front of R_n. It conjugates (X11 + X12 Y_gamma), and both terms are divided by R'_n. In the second term the conjugated factor is X12, not X22.
3. The text does not give the polarity of E_n, nor how the four-port's blocks relate to its ports, because its figures are lost. danfit uses the conventions above, under which M1 - Z M2 is the map from the chain form to the impedance form. The correlation-matrix method below and the fresh extractions of the proof hold the result.

## The correlation-matrix method

The second method works on correlation matrices alone. A noiseless series-series element leaves the impedance-form matrix unchanged, and a noiseless shunt-shunt element leaves the admittance-form matrix unchanged. danfit takes the chain-form matrix to the impedance form with T = [1, -Z11; 0, -Z21] or to the admittance form with T = [-Y11, 1; -Y21, 0], adds the element's own noise, and returns to the chain form with the ABCD matrix A' of the new network, through [1, -A'11; 0, -A'21] from the impedance form or [0, A'12; 1, A'22] from the admittance form. The new network is Z + Z_f J or Y + Y_f K, added directly and not through the four-port. tests/feedback.test holds the two methods together at ten networks (series L of two values, series C, series R with L, series R, shunt C, shunt L, shunt R, and shunt R with C and with L) on the hand case and on M1, within 1e-9 in F_op - 1, R_n, G_op, B_op and S.

## Resistive elements

A resistive element at the circuit temperature T adds (T/T0) Re(Z_f) J to the impedance-form matrix (series-series) or (T/T0) Re(Y_f) K to the admittance-form matrix (shunt-shunt). These are the 2 k T Re(Z_f) and 2 k T Re(Y_f) of the two-sided spectra, written over 4 k T0 as the other entries are. The X-matrix method adds the shunt element's noise in the impedance form, as Z' (T/T0) Re(Y_f) K Z'^H, and carries the sum through (M1 - Z' M2)^-1. The correlation-matrix method adds it in the admittance form, so the two methods share no step for the shunt case. T is the run folder's temperature.

Elements given together share one position. Those in the common lead are in series, so their impedances add. Those from output to input are in parallel, so their admittances add. A call that mixes the two positions is refused, because the order of the two elements around the device is then not defined.

## Hand cases

tests/feedback.test holds each case below to 1e-9.

### A noiseless series element

Take a two-port with Z11 = 100 ohm and Z21 = 400 ohm (Z12 = 10 ohm and Z22 = 500 ohm do not enter X), noise parameters R_n = 10 ohm, G_n1 = 1 mS and Y_gamma = 2 + 1j mS, and a series element Z_f = j300 ohm. Then

- X12 = j300 x 300 / (400 + j300) = j90000 (400 - j300) / 250000 = 108 + 144j ohm
- X22 = 400 / (400 + j300) = 400 (400 - j300) / 250000 = 0.64 - 0.48j
- X11 + X12 Y_gamma = 1 + (108 + 144j)(0.002 + 0.001j) = 1.072 + 0.396j, whose squared magnitude is 1.306
- R'_n = 1.306 x 10 + (108^2 + 144^2) x 0.001 = 13.06 + 32.4 = 45.46 ohm
- X22 Y_gamma = (0.64 - 0.48j)(0.002 + 0.001j) = 0.00176 - 0.00032j
- the numerator of Y'_gamma is 10 (0.00176 - 0.00032j)(1.072 - 0.396j) + 0.001 (108 - 144j)(0.64 - 0.48j) = (0.0176 - 0.0104j) - 0.144j = 0.0176 - 0.1544j, so Y'_gamma = 0.387 - 3.396j mS
- G'_n1 = 10 x 3.2e-6 + 0.64 x 0.001 - 0.02414912 / 45.46 = 6.72e-4 - 5.312e-4 = 0.1408 mS

With the sign of X12 swapped, R'_n comes out 42.58 ohm, which the test shows to fail.

### A shunt resistor on a noiseless two-port

Take a noiseless two-port with Y11 = 1j mS, Y12 = 0, Y21 = 50 mS and Y22 = 1 mS, and a shunt resistor R = 1 kohm at T0, so Y' = Y + K/R. Its noise current i_r flows between the two ports. With a Norton source i_s and Y_s at the input and the output open, the nodal equations give the output voltage -Y'21 i_s / Delta from the source and -(Y_s + Y'11 + Y'21) i_r / Delta from the resistor, with the same determinant Delta. So

F = 1 + (1/R) abs(Y_s + Y'11 + Y'21)^2 / (abs(Y'21)^2 G_s),

which is the form above with R'_n = 1 / (R abs(Y'21)^2), Y'_gamma = Y'11 + Y'21 = Y11 + Y21 and G'_n1 = 0. Here Y'21 = 49 mS, so R'_n = 1 / (1000 x 0.049^2) = 0.4165 ohm, Y_op = 50 - 1j mS and F_op = 1 + 4 R'_n x 50 mS = 1.0833. At 580 K the same resistor doubles R'_n. A series resistor of 5 ohm on a two-port with Z11 = 20 - j500 ohm and Z21 = 20 kohm is the third case, with R'_n = 5 abs(1 - Z'11/Z'21)^2 = 4.9906 ohm.

## Proof at M1

tests/fbproof.test extracts M1 at its size and bias in the block (300 um in 120 fingers, 2.8 mA, V_DS 0.763 V, tt, 27 C, drawn gate), sweeps a series inductor from 0 to 10 nH in 41 points, and extracts the degenerated device afresh with `danfit extract -source-l` at 1 nH, 5 nH and the L_s of closest approach. The shunt cases put M1 in a subcircuit of tests/cases/fbproof/m1_shunt.spice, with its drawn gate resistance as an explicit resistor and a 100 fF capacitor or an 800 ohm resistor from drain to gate. The resistor sits behind an ideal DC block of 0.1 milliohm at 915 MHz, so the bias does not move. Those fresh extractions go through `danfit extract -subckt`. Each fresh run gives F directly at the 12 held-out impedances of tests/cases/heldout/m1.txt, and the transformed parameters of the plain run predict it through eq. (2.1).

The figures below are from a run of `tclsh tests/fbproof.test` on 2026-12-23, at the commit that added it.

| Case | Element | Largest error of F | Distance of S |
|---|---|---|---|
| ls_1nH | series L 1 nH | +6.7e-9 dB | 1.6e-9 |
| ls_closest | series L 2.4634 nH | +1.6e-8 dB | 3.8e-9 |
| ls_5nH | series L 5 nH | +3.4e-8 dB | 6.1e-9 |
| shunt_c | shunt C 100 fF | -4.0e-7 dB | 3.0e-7 |
| shunt_r | shunt R 800 ohm at 300.15 K | +2.1e-6 dB | 5.1e-7 |

The limit of the proof is 0.25 dB. The closest approach lies at L_s = 2.4634 nH with |S11* - Gamma_op| = 0.0471, against 0.0903 without the inductor, and the fresh run at that inductor gives the same distance. The untransformed parameters miss the 5 nH device by 0.397 dB, and leaving R_f's noise out misses the shunt-R device by 1.35 dB, so the proof sees both the transform and the resistor's noise.

## The command

`danfit feedback -from DIR` reads results.csv and sparam.csv of an extraction (the reported gate, with the drawn gate where there is one) and writes its result to DIR/feedback, or to the folder that -out names. Each element option takes one value with an optional SPICE suffix.

| Option | Element |
|---|---|
| -series-l, -series-c, -series-r | Inductor, capacitor or resistor in the common lead |
| -shunt-l, -shunt-c, -shunt-r | Inductor, capacitor or resistor from output to input |
| -sweep-series-l FROM TO STEPS | A series inductor swept over STEPS points, with any other series elements, refined between the grid points either side of the least |S11* - Gamma_op| by a golden-section search |
| -out | Result folder |

The result folder holds results.csv, sparam.csv and gains.csv in the form of an extraction, with the method column set to transformed, so `danfit circles -from` draws the fed-back device. feedback.csv gives the parameters, NF at 50 ohm, S11 and |S11* - Gamma_op| before and after, and sweep.csv the swept distances with the refined point on its last line. A value without a number, a garbled value, an element of zero or below, mixed positions, a run folder that is missing or lacks a results file, and a sweep with fewer than 3 points or FROM not below TO each stop the command with one line and leave no result folder.
