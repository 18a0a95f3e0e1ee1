# danfit

danfit sizes the 915 MHz low-noise amplifier of a duty-cycled wake-up receiver on SkyWater SKY130. It is a Tcl tool that drives ngspice 45 in batch to extract the noise parameters and gains of the kit's transistors at their own bias, and the repository also holds the block that the tool sizes: an inductorless current-reuse inverter LNA with resistive shunt feedback, its Magic layout, its ngspice benches and its sign-off.

## Getting started

On a fresh machine, run these two commands from the repository's root:

```
apt-get install -y tcllib gnuplot-nox && make
make test
```

The first installs the Debian packages that the project uses, draws the layout (`make layout`, which writes build/gds/lna.gds), extracts the noise parameters and gains of the block's input nfet M1, draws its Smith chart and finds its source inductor of closest approach (`make extract`, described below) and signs the block off (`make signoff`). The second runs every tcltest file through tests/all.tcl.

The machine must also have ngspice 45, Magic, netgen and KLayout on PATH, and the sky130A kit under `$PDK_ROOT`. The project needs `signoff`, the sign-off tool of this workplace, which runs the kit's DRC and LVS, extracts the layout with Magic's RC extraction (`parasitics = "rc"` in signoff/lna.toml), runs the benches on the extracted netlist at every corner and over 40 mismatch samples, and holds each figure against the specification's table. Only a last line of `SIGNOFF PASS` is signed off. A last line of `SIGNOFF OPEN` means that every item that failed is listed in signoff/pending, and it is not a sign-off.

.ci/run is what CI runs. It installs the packages, checks that the tools are on PATH, runs `make layout`, `make extract`, `make test` and `signoff run signoff/lna.toml`, prints signoff/pending and the time of each step, and fails when the sign-off fails.

## Repository

| Path | Contents |
|---|---|
| bin/danfit | The command line, a tclsh script |
| lib/danfit/ | The Tcl package, one file for each stage of an extraction |
| cells/lna/ | The block's netlist (lna.spice) and its sizes (sizes.spice, written by `danfit size-lna`) |
| layout/lna/ | Magic Tcl that draws the block from the sizes file |
| benches/lna/ | ngspice benches ac.sp, noise.sp and dc.sp, their shared include files, and run.tcl, through which `signoff` runs them and which checks their operating point |
| signoff/ | lna.toml, the locked lna.limits.toml and the pending list |
| tests/ | tcltest files, the runner all.tcl, tests/cases/ for inputs written here |
| studies/ | The HEMT case, with its own README and results table |
| doc/ | Design notes of the block, the feedback transform and the design review table |

## Noise parameters and gains with danfit

`danfit extract` biases one nfet_01v8 or pfet_01v8 of the kit at a drain current that you give, sweeps the source admittance seen by its gate with `.noise`, and fits the noise parameters F_op, R_n and Y_op = G_op + jB_op by the method of Chapter 2, Low-Noise Amplifiers, section 2.1. `make extract` runs it for M1 as the NF repair sized it, 300 um in 120 fingers at 2.8 mA, and the figures of this section are of that device. The present sizes give M1 168 fingers (see "Sizing the block").

```
bin/danfit extract -device nfet_01v8 -w 300 -l 0.15 -nf 120 -id 2.8m -vds 0.763 -corner tt -temp 27 -out build/danfit/m1
```

It printed this table (a `make extract` run of 2026-12-23, with lib/danfit as of this section's commit):

```
nfet_01v8  W 300 um  L 0.15 um  nf 120  at 2.8 mA, V_DS 0.763 V, tt, 27 C, 915 MHz
bias      V_GS 0.7630 V  I_D 2.8 mA (+0.0000%)  gm 39.360 mS  gds 2.053 mS  C_gg 211.3 fF  f_T 29.64 GHz

gate      fit          F_op   NF_op      R_n     G_op     B_op |Gamma_op|   angle     G_n1  G_gamma  B_gamma  residual
                                 dB      ohm       mS       mS                deg       mS       mS       mS        dB
intrinsic reference  1.0255   0.110    43.18   0.2926  -2.1027     0.9715   12.01  0.00370  0.00316   2.1027  1.53e-09
intrinsic linear     1.0255   0.110    43.18   0.2926  -2.1027     0.9715   12.01  0.00370  0.00316   2.1027  1.54e-09
                    R_g 0 ohm, 169 coarse and 81 fine points, extension none, optimum inside the fine pass, B_op spread 1.2e-09 mS
drawn     reference  1.0505   0.214    45.49   0.5427  -1.9959     0.9477   11.41  0.01339  0.01254   1.9959  2.67e-12
drawn     linear     1.0505   0.214    45.49   0.5427  -1.9959     0.9477   11.41  0.01339  0.01254   1.9959  2.71e-12
                    R_g 2.23 ohm, 169 coarse and 81 fine points, extension none, optimum inside the fine pass, B_op spread 8.8e-13 mS

ngspice .sp (drawn gate), for information only: NFmin 0.189 dB, Rn 36.75 ohm, NF at 50 ohm 2.415 dB
danfit .noise (drawn gate): NF_op 0.214 dB, NF at 50 ohm 2.834 dB
ngspice's .sp noise leaves out the model's flicker noise and is referred to the circuit
temperature, not to 290 K, so its figures lie below the .noise extraction.
```

The options are listed below. Widths and lengths are in micrometres, and every value may carry a SPICE scale suffix (2.3m, 915meg).

| Option | Default | Meaning |
|---|---|---|
| -device | nfet_01v8 | nfet_01v8 or pfet_01v8 |
| -w, -l, -nf | none, 0.15, 1 | Total width, length and finger count. The finger width W/nf and L must select one of the kit's model bins, because the kit's ngspice init makes ngspice bin on the finger width |
| -id | none | Drain current in amperes |
| -vds | 0.9 | Drain-source voltage, its magnitude for a pfet. The body sits at the source |
| -freq | 915e6 | Analysis frequency in hertz |
| -corner, -temp | tt, 27 | Process corner of the combined library (tt, ss, ff, sf, fs) and temperature in C |
| -rg | auto | Gate resistance of the drawn fingers in ohms. auto takes Magic's poly sheet resistance times W_f/L, a third of it for fingers contacted at one end, over the finger count. 0 leaves it out |
| -check | none | A file of source impedances (lines of name, R and X in ohms) at which F is run directly and predicted by eq. (2.1) |
| -terminations | none | A file of source and load impedances (lines of name, R_1, X_1, R_2 and X_2 in ohms) at which the gain is run in a terminated `.ac` and given by (2-3) |
| -source-l | none | An ideal inductor from the source (and body) to ground. The bias is found as without it, because the inductor is a short at DC |
| -subckt FILE NAME | none | A subcircuit with the ports gate, drain and source in place of a kit device (see below) |
| -out | build/danfit/DEVICE_CORNER_TEMPC | Run folder |

### How a run works

A run is one ngspice process with one thread, in its own folder, that loads the kit's combined library once. danfit reads the corner's section of the library and writes its parameters and includes into the deck, because ngspice 45 took 4.1 s to resolve `.lib` of that file where the same includes took 0.2 s, with the same drain current to every printed digit (tests/bins.test). The deck holds a copy of the device for each gate variant and one more for `.sp`, all on one gate and drain bias fed through 1 H chokes. The couplers are sized for 0.1 milliohm at the analysis frequency instead of the 1 F of a textbook bench, because a 1 F capacitor next to a source of a few kilohms leaves ngspice's noise solve ill-conditioned (the fit residual at M1 was 7e-4 dB with 1 F and 2e-9 dB with 1.7 uF). The deck's `.control` block does every stage and prints each result as `name = value`, and Tcl reads only the names that it expects. A missing or garbled line, an ngspice error, or a current that no gate voltage up to 1.8 V reaches stops the run with a one-line reason.

Every run folder gets the kit's own ngspice init, libs.tech/ngspice/spinit, copied in as .spiceinit, which ngspice reads before any init named by SPICE_USERINIT_DIR or HOME. It sets `ngbehavior=hsa`, under which ngspice bins a device with fingers on its finger width W/nf, as the kit intends and as `signoff` runs the block. Without it ngspice 45 bins on the total width, and M1 as it was then drawn (240 um in 96 fingers of 2.5 um) fell into the bin for 7 um and wider: at V_GS 0.7468 V and V_DS 0.74 V it carried 2.30 mA there against 1.745 mA in its own bin. A kit whose init sets no such behaviour fails the run. The tests' bench decks and benches/lna/run.tcl start ngspice through the same procedure, `danfit::session::batch`. A run that `signoff` starts keeps the init that `signoff` names, and tests/bins.test holds M1's gate voltage from danfit within 0.1% of a plain deck run with the kit's spinit.

1. The gate voltage comes from a DC sweep of V_GS at the drain voltage, then five Newton steps on the operating point. The run fails unless the current lies within 0.1% of the target.
2. The source is a 1 A Norton source with G_s as a resistor at the circuit temperature and B_s as a capacitor or an inductor. F at a point is 1 plus the rest of the output noise over the source resistor's share, referred to 290 K, as in the block's noise bench.
3. The coarse pass spans G_s on a log scale from omega C_gg/1000 to 40 mS and B_s linearly over plus and minus (3 omega C_gg + 10 mS), 13 by 13 points. If the least F lies on an edge, the pass is extended once by its own span past that edge, and a least F still on an edge fails the run.
4. B_s of least F comes from a parabola through the coarse minimum and its two neighbours in B_s, and a line of 13 points along that B_s gives the G_s of least F. The fine pass is 9 by 9 points over one coarse step either side of that point. The table says whether the fitted optimum lies inside it.
5. The reference fit takes a parabola in B_s for each G_s of the fine pass, whose vertices give B_op and their spread, then a quadratic of G_s F along B_op for G_op, then the straight line F = F_op + R_n x of eq. (2-7) for R_n and F_op. The four-parameter linear fit of G_s F on G_s^2 + B_s^2, G_s, B_s and 1 is computed from the same points and printed beside it. Both residuals are in dB.

The uncorrelated form of the feedback paper, section 3 (R_n, G_n1 and Y_gamma = G_gamma + jB_gamma) is printed beside the fitted parameters. Every parameter is given for the intrinsic device and for the device with its drawn gate resistance, because the kit's cards carry none. danfit reports the second.

ngspice's own NFmin, Rn and NF at 50 ohm from `.sp` are printed for information only. They leave out the model's flicker noise and are referred to the circuit temperature, so they lie below the extraction. For M1 above, NF at 50 ohm is 2.42 dB from `.sp` against 2.83 dB from `.noise`.

The run writes extract.sp, ngspice.log and ngspice.err, results.csv (one row for each gate variant and fit), grid.csv (every grid point), sparam.csv (S, Y, Z and ABCD), gains.csv (the gain cases and the terminations) and, with -check, check.csv into a folder named DIR.partial, and renames it to DIR only after the last stage. A run that fails leaves its DIR.partial with the deck and the logs, and no result file.

### Over corners

`danfit corners -corners "tt ss ff" -temps "-40 27 85"` takes the same options and runs one extraction per corner and temperature through a pool of at most `nproc` workers. It writes each run into its own folder under build/danfit/corners and, when every run has passed, corners.csv and a table of the reported parameters. A run that fails is named with its reason, and the command exits non-zero without a summary.

### The held-out proof

tests/heldout.test extracts M1 at the size in cells/lna/sizes.spice and at the mirror's current (100 uA times the width ratio of M2 to MBp), with V_DS at its own V_GS of 0.763 V because R_f ties its drain to its gate. It runs F directly at the 12 source impedances of tests/cases/heldout/m1.txt, which lie off every grid point and of which nine have |Im Gamma_s| of 0.3 or more, and compares them with eq. (2.1) in its standard form (F_op and |Gamma_op| squared, where the chapter's printing shows F_0 and |Gamma_0P|). The proof holds when every point lies within 0.25 dB. The planted fault tests/faults/conjugate_gamma1.patch conjugates Gamma_1 in eq. (2.1), and its [[fault]] entry in signoff/lna.toml runs this test.

### S-parameters and gains

Every run also places a copy of the device, with the gate that danfit reports, between two 50 ohm ports and runs `.sp` at the analysis frequency in the same ngspice session. ngspice's S, Y and Z go into sparam.csv beside the ABCD matrix converted from S. The run fails if ngspice's Y or Z differ from those converted from its S by more than 1e-6, because the ports or their reference would then not be what danfit wrote.

From S, danfit gives Rollett's stability factor K and |Delta|, the maximum available gain where K > 1 and |Delta| < 1 or else the maximum stable gain |S21/S12|, the unilateral figure of merit U, and three cases of Chapter 2, Low-Noise Amplifiers, sections 2.1 and 2.3.

| Case | Gamma_1 | Gamma_2 | Equations |
|---|---|---|---|
| 50 ohm | 0 | 0 | (2-3), (2-4) and eq. (2.1) |
| Gain match | S11* | S22* | (2.8) and (2.9) |
| Noise match | Gamma_op | S22* | (2.10) and (2.11) |

Each case is printed with |Gamma_in|, |Gamma_out|, the unilateral gain (2-4), the exact power gain (2-3) and the NF at its source. A pair of terminations that makes |Gamma_in| or |Gamma_out| 1 or more is marked unstable and has no gain, unilateral or exact. Where K < 1 the gain match is not defined, and no number is given for it. U bounds the unilateral error only when it lies below 1, where (2-3) lies between 1/(1 + U)^2 and 1/(1 - U)^2 times (2-4), and the table says so.

For M1 above, the same `make extract` run printed this part of the table:

```
S-parameters of the drawn gate at 915 MHz, 50 ohm
              S11             S21             S12             S22
mag, deg       0.9944  -15.97  3.4878  168.77  0.0380   80.01  0.8078   -8.98
K 0.02855 and |Delta| 0.8056, so the device is not unconditionally stable.
Its maximum stable gain |S21/S12| is 19.63 dB.
U is 27.55, which puts no bound on how far (2-4) lies from (2-3).

case          Gamma_1         Gamma_2         |Gamma_in| |Gamma_out|    (2-4)    (2-3)       NF
              mag, deg        mag, deg                                     dB       dB       dB
50 ohm         0.0000    0.00  0.0000    0.00     0.9944      0.8078    10.85    10.85    2.834
gain match    not defined, because K 0.02855 is below 1
noise match    0.9477   11.41  0.8078    8.98     1.0600      0.8335 unstable unstable    0.214
```

M1 is far from unconditionally stable at 915 MHz, and U is much larger than 1, so the unilateral figures say nothing about the exact gain. The noise match puts S22* on the output, which makes |Gamma_in| 1.06, so that pair is unstable and has neither a unilateral nor an exact gain.

With `-terminations FILE`, the deck also holds one copy of the device for each pair of the file, driven by a source of 1 V EMF through Z_1 and loaded by Z_2, both built from an ideal resistor and an ideal inductor or capacitor. The nodes between a coupler and a series capacitor are held at DC through 1 H chokes. One `.ac` run at the analysis frequency gives the load voltage V_L, and the gain 4 Re(Z_1) Re(1/Z_2) |V_L|^2 / |E|^2 is printed beside (2-3) from S with the difference in dB. An unstable pair is not compared.

### Circles and the Smith chart

`danfit circles -from DIR` reads results.csv and sparam.csv of an extraction and draws the circles in the plane of Gamma_1 against 50 ohm. `make extract` runs it on build/danfit/m1.

| Circle | Drawn for | From |
|---|---|---|
| Constant NF | each step of -noise in dB above NF_op (default 0.25, 0.5, 1 and 2) | the noise parameters, centre Gamma_op/(1 + N) and radius sqrt(N (N + 1 - abs(Gamma_op)^2))/(1 + N) with N = (F - F_op) abs(1 + Gamma_op)^2 / (4 R_n/Z_0) |
| Constant unilateral G | each step of -gain in dB below the maximum of (2-4) (default 1, 3, 6 and 10) | (2-4) with Gamma_2 = S22*, as in Fig. 2.3 |
| Source stability | once | the Gamma_1 where abs(Gamma_out) = 1, with the side where it is below 1 |

The option -points sets the number of samples on each circle (default 360), and -out puts the output in a folder other than the run's. The command writes circles.csv (centre and radius, for each NF and G circle the largest |Gamma_out| along it and the share of its points where |Gamma_out| lies below 1, and for each G circle |Gamma_in| with Gamma_2 = S22*, the share of its points that are stable and the range of (2-3) over those points) and the chart smith.png with Gamma_op, S11* and the 50 ohm centre marked. Because the items of a large device crowd near the rim, smith_zoom.png shows the same chart in a square window around them. The chart of M1 is build/danfit/m1/smith.png, and for that run it shows the following. The four NF circles close in on Gamma_op (0.948 at 11.4 degrees) near the rim, and the four G circles shrink onto S11* (0.994 at 16.0 degrees). The source stability circle (centre 0.911+0.587j, radius 0.390) holds S11* and the three smaller G circles, and inside it |Gamma_out| exceeds 1. The largest G circle, 10 dB below the maximum, reaches out of it, so that 37% of its points have |Gamma_out| below 1. Gamma_op lies just outside the stability circle, where |Gamma_out| is 0.83, but the smallest NF circle crosses into it. Only 61% of that circle keeps |Gamma_out| below 1, and the largest |Gamma_out| on it is 2.96. Every G circle has |Gamma_in| 1.06 with Gamma_2 = S22*, so none of its points is a stable termination, and circles.csv says so.

### The gain proof

tests/gainproof.test extracts M1 at the bias of the held-out proof with the terminations of tests/cases/gains/m1.txt. The source of the first pair is 1/Y_op of M1 with a load of 30 - j40 ohm (Gamma_2 = -0.5j), and three more pairs are resistive, capacitive and mixed. The last pair puts S22* on the output of the noise match and must come out unstable. The proof holds when (2-3) from `.sp` lies within 0.3 dB of the terminated `.ac` run at every stable pair. In the `tclsh tests/all.tcl` run of this section's commit, the largest difference was -5.3e-7 dB, at the pair whose source is Gamma_op, and the pair with S22* on the output came out unstable with |Gamma_in| 1.06. The test also swaps the ports of S, and the proof must then fail. It did, with two pairs left stable and the worst 40.2 dB off.

### Feedback

`danfit feedback -from DIR` maps the noise parameters and S-parameters of an extraction through a feedback element in the common lead (`-series-l`, `-series-c`, `-series-r`) or from output to input (`-shunt-l`, `-shunt-c`, `-shunt-r`), by the X matrix of "Noise-parameter transformation by a lossless feedback network", section 4. A resistor adds its own noise at the run's temperature. `-sweep-series-l FROM TO STEPS` finds the source inductor at which S11* and Gamma_op come closest. `make extract` runs the sweep on M1, and it printed this (a run of 2026-12-23, with lib/danfit as of this section's commit):

```
drawn gate of nfet_01v8 at tt, 27 C, 915 MHz, from build/danfit/m1
feedback  series L 2.463 nH, Z_f = 0+14.1623j ohm
sweep     series L from 0 to 10 nH in 41 points: closest approach at L_s 2.4634 nH, |S11* - Gamma_op| 0.04713

case       F_op   NF_op      R_n     G_op     B_op |Gamma_op|   angle     G_n1  G_gamma  B_gamma   NF_50    |S11|   angle |S11*-G_op|
                     dB      ohm       mS       mS                deg       mS       mS       mS      dB              deg
before   1.0505   0.214    45.49   0.5427  -1.9959     0.9477   11.41  0.01339  0.01254   1.9959   2.834   0.9944  -15.97   0.09028
after    1.0501   0.212    42.84   0.5719  -2.0365     0.9450   11.64  0.01400  0.01312   2.0365   2.713   0.9046  -13.14   0.04713
after feedback, S11* is 0.9046 at 13.14 deg and Gamma_op 0.9450 at 11.64 deg
```

The table goes on with the S-parameters and gains after feedback, as `danfit extract` prints them, and the result folder can be drawn with `danfit circles -from`. With `-shunt-r 800`, about the block's R_f, the same run of M1 gives F_op 1.733, R_n 49.46 ohm and NF 3.553 dB at 50 ohm, against 2.834 dB without it. The derivation, the options, the two hand cases and the proof are in doc/feedback.md.

tests/feedback.test holds the X matrix against the correlation-matrix method at ten networks, holds the hand cases, and runs every bad input of the command. tests/fbproof.test is the proof of the specification: M1 is extracted afresh with a source inductor of 1 nH, 5 nH and the L_s of closest approach, and with a shunt capacitor and a shunt resistor through `-subckt`, and the transformed parameters must predict F at the 12 held-out impedances within 0.25 dB of the fresh runs' direct `.noise` results. In the run of 2026-12-23 the largest error was 2.1e-6 dB, in the shunt resistor case.

### A subcircuit in place of a kit device

`danfit extract -subckt FILE NAME` extracts a subcircuit whose ports are, in order, gate, drain and source. With `-id` the bias stage finds the gate voltage for that current at `-vds`, as for a kit device, and takes its Newton steps from the slope of a second operating point, because a subcircuit has no device figures to read. Without `-id` the subcircuit is taken as linear, its ports sit at 0 V, and the bias stage is skipped and says so. C_gg, which scales the noise grid, is then |Y11|/omega of the `.sp` copy. `-device` gives the polarity of the bias (pfet_01v8 for negative gate and drain voltages), -w, -l and -nf are refused, and `-rg` adds a gate resistor only when it is given as a number. The kit's library is loaded either way, so the subcircuit may hold kit devices. The HEMT case of Chapter 2, Low-Noise Amplifiers, section 2.4.1 runs through this path (studies/hemt/README.md, `make hemt`).

## The block

The design, its sizes and the reasons for them are in doc/lna_design.md. The benches print the figures of the specification's rows.

| Bench | Analyses | Figures |
|---|---|---|
| benches/lna/ac.sp | .ac from 860 to 960 MHz in 5 MHz steps, S11 taken on the 10 MHz points and the gain at 915 MHz, 50 ohm port, 0.2 pF load | ac.s11_max_db, ac.gain_db |
| benches/lna/noise.sp | .noise at 915 MHz, NF referred to a 290 K source | noise.nf_db, noise.rf_share, noise.wire_share, noise.share_* |
| benches/lna/dc.sp | Operating point with en high, then with en low | dc.idd_ma, dc.ipin_ua, dc.mirror_ratio, dc.ioff_ua |

ngspice 45 drops the body tempco of the kit's res_xhigh_po, so signoff runs every bench as a command through benches/lna/run.tcl. The script copies the netlist into the run folder with the body length of every res_xhigh_po scaled by the body's tempco at the corner's temperature, runs the bench on that copy, and prints the bench's figures. On an RC-extracted netlist it also prints noise.wire_share, the share of the output noise power from the extracted wire resistors (Rw), and writes the share of each net to wire_share.txt in the run folder. On every netlist it prints the noise budget (benches/lna/shares.tcl): the shares of the output noise power from the source (share_source), M1 (share_m1, with its 1/f part in share_m1_flicker), M2 (share_m2), R_f's body and heads (share_rf_body, share_rf_heads), the wires (share_wires) and the rest (share_rest). The groups are taken from the netlist's nets, so they hold on the renumbered RC netlist too, and they must add up to the total. noise_shares.txt in the run folder gives each group's share and term count. The dc bench goes through the same script, so R_c, which sets the cascode gate vcas at the cold corners, carries its tempco there too.

The block has more than one DC solution in ngspice, because the body of a res_xhigh_po becomes a negative resistance far outside the supplies (see "Operating point" in the design notes). Every bench therefore includes benches/lna/options.spice, which makes ngspice step gmin from the first iteration of every operating point (`.options noopiter`), and checks the operating point before it gives a figure. Each bench solves one operating point for each analysis. The ac and noise benches set `.options keepopinfo`, so ngspice keeps the operating point that the analysis solved as the plot op1, and they print gn, gp, vddv, vcas, dp, db, rfout, ibias and the current of their vdd source from that plot (op1.v(xdut.gn) and so on) to guard_on.txt in the run folder. The dc bench prints the same from its `op` with en high (op1) to guard_on.txt and with en low (op2) to guard_off.txt. A guard file whose names come from no op plot, or from two, fails the run, and so does an empty one, which is what ngspice leaves when the plot is missing. run.tcl (benches/lna/guard.tcl) fails the run with one line when a net lies more than 0.2 V below vss or above vdd, or when the vdd source takes current in or, with en high, delivers none. signoff then has no figure from that run, so the row that needs it fails.

The ac and dc benches solve under `.options klu`, which gave the same figures as ngspice's default Sparse solver at the 27 points in a fraction of the time. ngspice 45 refuses `.noise` under KLU, so the noise bench keeps Sparse. The run times and the evidence are in the design notes, "Run cost".

signoff/lna.toml adds rows of the block's own to the specification's: noise.wire_share at most 0.05 at tt, which keeps the layout's wiring from eating the NF budget, dc.mirror_ratio, (idd - I_pin) / I_pin with I_pin read through a 0 V source in the bench's sink, within 5% of the drawn 28 at every corner and supply, and idd_mc_hot, gain_mc_hot and nf_mc_hot, which repeat the specification's 40 mismatch samples of current, gain and NF at tt_hot. signoff runs the specification's mismatch rows at tt_cold only, and gain and NF are worst hot.

While you design, `signoff sim signoff/lna.toml ac --schematic --corner tt` runs one bench on the schematic and prints what it measures.

### Wake bench

benches/lna/wake.sp first runs one burst of the tone from the enabled operating point, which gives the settled output amplitude and supply current. It then solves the off state and drives en and fc as the sequencer does (1 ns edges, en edge at 1 ns, fc high for 150 ns) for 1.3 us. The tone (-40 dBm available at 915 MHz from the 50 ohm port) comes in 13 bursts of 2 cycles at fixed times from the en edge, 2, 7, 12, 17, 25, 40, 60, 100, 160, 230, 300, 650 and 1290 ns, so a copy whose current never settles is sampled at the same times. benches/lna/bursts.tcl holds that schedule and writes benches/lna/bursts.spice. Each burst is a pair of independent sine sources, because a behavioural source on the port made the off state's operating point slow and ambiguous, and a 1 nF pacer on the tone holds the step near an eighth of a cycle inside a burst. The post script benches/lna/wake.tcl fits the second cycle of every burst and prints these figures.

| Figure | Meaning |
|---|---|
| wake_ns | en edge until every later burst stays within 1 dB of the settled amplitude, given as the end of the first such burst's fit, so it is resolved to the burst spacing there (5.5 ns up to 17 ns) |
| settle_ns | en edge until the supply current stays within 5% of its settled value (the block's own row, at most 300 ns) |
| wake_charge_nc | charge drawn above the settled current from the en edge to the end of the run |
| gn_fc_v, gp_fc_v | gate voltages at the fall of fc, beside gn_on_v and gp_on_v of the enabled operating point |

A run whose last burst or last current point lies outside its band reports the run's length (1299 ns), which fails the row. A wake run that does not start from the off state (more than 5 uA drawn) fails. One run at tt and 1.62 V, pinned to one core, took 11.8 s as a median of 5 (8.0 to 14.1 s, `farm-bench --pin 2`, 2026-12-24), all of it counted, against the 15 s budget. At the 27 points (`signoff sim -j 6 --out /work/wk/w3 signoff/lna.toml wake --samples 0`, 2026-12-24) wake_ns was 8.7 to 62.3 ns (ss_cold, 1.62 V) and settle_ns 11.2 to 150.1 ns (tt_hot and ff_hot at 1.98 V, where the fall of fc moves the current out of the 5% band).

### Guard-ring check

`make ring` draws the layout and runs the project's own guard-ring check, layout/lna/ring.py, on build/gds/lna.gds. It runs under the Python that `PYTHON_EXE` names (python3 when it is unset), which must import the klayout module. The check takes the M1 row as the nfet diffusion with the most gates, because the GDS carries no label on M1 and its 170 gates (168 fingers and two dummies) are far more than any other nfet of the block has. Gates and p-tap are formed as in the kit's KLayout LVS deck. The check passes when p-tap (tap under psdm, outside nwell) forms a closed ring whose hole holds the whole row, and every side of that ring carries licon1 cuts with no stretch longer than 1 um without one. It prints each side's length, cut count and longest bare stretch, and its last line is `ring: pass`. Any other outcome exits non-zero with one line on stderr that gives the reason, such as a gap in the ring, no ring, an n-tap ring, a side without cuts, or a file that is missing or is not a readable GDS. The check does not judge which net the ring is on. tests/ring.test writes its cases into build/tests/ring with tests/cases/ring/make_cases.py at test time, so no GDS is committed.

## Sizing the block

`danfit size-lna` predicts the block's NF, S11, gain and supply current at every corner and supply from the noise parameters of its transistors, and searches the sizes that meet the specification's rows with the most NF margin at the worst corner. `make size` runs the search over its default range and writes build/danfit/size/sizes.spice, whose first line names the command. cells/lna/sizes.spice is that file.

The block is taken as a two-port from rfin to rfout, built as in lib/danfit/block.tcl:

| Part | Taken from | How it enters |
|---|---|---|
| M1 | `danfit extract` at the block's finger count, each corner and a grid of current densities, `-rg 0` | Interpolated in current density, scaled with the finger count, drawn gate resistance as a noisy series element at its gate |
| M2 with its cascode MC2 | `danfit extract -subckt` of M2, MC2 and C_c at each corner and supply, the cascode gate at its operating point | The switched supply's impedance in its common lead, its drawn gate, R_B, the pull-down and S_fc at gp, then C_p in front |
| M1 and the M2 branch | | In parallel: their Y matrices and admittance-form correlation matrices add |
| R_f | ngspice `.ac` of the kit's res_xhigh_po with the body tempco of the benches | A lossy two-port in parallel, thermal noise at the corner's temperature |
| Pull-downs of gn and rfout | ngspice `.ac` of the off devices | Shunt admittances at the two ports |
| C_in | ngspice `.ac` of one MIM unit, times the units in the netlist | In series in front |
| Load and source | 0.2 pF and 50 ohm at 290 K | As the ac and noise benches define gain, S11 and NF |

The operating point of every candidate (M1's current density and V_GS, the M2 branch's bias, idd) comes from one ngspice deck at each corner and supply that holds a copy of the block for each pair of finger counts, each checked against the supplies as the benches' guard does. The figures are those of the schematic with the drawn gate resistance added (`-gate none` leaves it out). A candidate meets the rows with allowances for what the RC extraction adds (`-allow-nf`, `-allow-s11`, `-allow-gain`), and its current at 1.8 V times the mismatch spread of the last sign-off (`-spread`) must stay under the current row. The defaults and the runs that measured them are in doc/lna_design.md, "Sizing with danfit size-lna".

| Option | Default | Meaning |
|---|---|---|
| -m1-fingers | 96 108 ... 180 | M1 finger counts, even, at the sizes file's finger width |
| -m2-fingers | 112 | M2 and MC2 finger counts. MBp and MCb follow at the mirror ratio, and the layout draws MBp in 4 fingers only |
| -rf-l | 0.85 to 1.30 um | R_f lengths at the sizes file's width |
| -corners, -vdd | all 9, 1.62 1.8 1.98 | The points |
| -check FILE | | Predict the rows of a sizes file, without a search |
| -signoff FILE | | A values.csv of `signoff`, printed beside the predictions with the difference |
| -write FILE | | Also write the chosen sizes there |
| -jobs N | cores | Parallel ngspice runs |

A range that no candidate meets ends with a one-line error that names the best candidate and the row that binds it, and no sizes file is written. A run on eight cores took 91 s (`make size`, 80 candidates at 27 points, 27 decks and 72 extractions). Its output ends with these lines:

```
Chosen of 40 candidates that meet every row: M1 168 fingers, M2 and MC2 112, R_f l 0.95 um

Next best:
  M1 156 fingers, M2 and MC2 112, R_f l 1 um, NF margin 0.425 dB
  M1 144 fingers, M2 and MC2 112, R_f l 1.05 um, NF margin 0.419 dB

corner      vdd      S11     gain       NF      idd
              V       dB       dB       dB       mA
ss_hot     1.62   -22.27    21.16     3.63    2.865
ff_cold    1.98   -14.45    22.69     1.97    2.914
ff_hot     1.62   -16.75    20.41     3.57    2.889

s11   max  -10: predicted -14.449 at ff_cold_vdd_1.98, margin 0.149 with the allowances
gain  min  15: predicted 20.407 at ff_hot_vdd_1.62, margin 4.107 with the allowances
nf    max  4.5: predicted 3.628 at ss_hot_vdd_1.62, margin 0.422 with the allowances
idd   max  3.5: predicted 2.939 at ff_hot_vdd_1.8, margin 0.357 with the allowances
```

The candidates within 0.01 dB of the best NF margin are ranked by the least gain, so that a halved R_f stays as near the gain row as the design allows. build/danfit/size holds predictions.csv (every candidate at every point), the decks of the operating points and the extractions.

## Tests and the pending list

`make test` runs tests/all.tcl, which runs each tests/*.test file in its own tclsh, as many at once as the process has cores (`-jobs N` sets another count), prints each file's results and time when it ends, and ends with the line `N passed, M failed`. A figure, row, cell or fault that is not met or not built yet is listed in signoff/pending with its reason, and CI prints the list. A failing test may be listed there as `tests:NAME`, and it is then printed as a listed miss and does not fail the run. A listed test that passes fails the run until its row is removed. No release is cut while the list holds a row.
