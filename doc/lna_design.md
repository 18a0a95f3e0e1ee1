# 915 MHz LNA design notes

The block is a current-reuse inverter with split gates and resistive shunt feedback. M1 (nfet) and M2 (pfet) share one bias current and both amplify. The nfet gate gn self-biases through the feedback resistor R_f, so M1 sits diode-connected at DC and rfout equals gn. The pfet gate gp is AC-coupled from gn through C_p and biased from the mirror diode MBp through R_B. M2 and MBp each drive a cascode (MC2 and MCb) whose gates sit on vcas, so both carry the same V_SD and M2's current follows the 100 uA drawn out of the ibias pin at 28 times. A pfet header MH switches the inverter's supply vddv, and C_dd keeps vddv quiet at 915 MHz.

The netlist is cells/lna/lna.spice. All sizes are in cells/lna/sizes.spice, which `danfit size-lna` wrote and the layout script reads. The sections up to "Sizing with danfit size-lna" describe how the block reached the sizes before that search (M1 300 um in 120 fingers, R_f l 1.05 um), and their figures are of those sizes.

## Ports

| Port | Direction | Function |
|---|---|---|
| vdd | supply | 1.62 to 1.98 V |
| vss | supply | Ground and substrate |
| rfin | input | RF input from a 50 ohm source, DC-blocked by C_in |
| rfout | output | Drives 0.2 pF |
| en | input | High to enable |
| fc | input | High during fast-charge |
| ibias | output | Mirror diode node, from which 100 uA is drawn. It sits at 0.44 V (ss_cold, 1.62 V) to 1.19 V (ff_hot, 1.98 V) on the schematic, so the bias source must comply down to 0.44 V |

## Sizes

| Element | Device | Size |
|---|---|---|
| M1 | nfet_01v8 | 420 um in 168 fingers of 2.5 um, L 0.15 um |
| M2 | pfet_01v8 | 280 um in 112 fingers of 2.5 um, L 0.15 um |
| MBp | pfet_01v8 | 10 um in 4 fingers of 2.5 um, L 0.15 um (1:28 to M2) |
| MC2, MCb | pfet_01v8 | cascodes of M2 and MBp, 280 um in 112 fingers and 10 um in 4, L 0.25 um |
| MF | nfet_01v8 | follower that sets vcas, 2 um, L 0.5 um |
| R_c | res_xhigh_po | follower load, w 0.35 um, l 3.5 um, about 25 kohm |
| C_c | cap_mim_m3_2 | one unit of 30 x 30 um between metal4 and metal5 on vcas, 1.8 pF |
| C_in | cap_mim_m3_1 | seven units of 30 x 30 um, 12.6 pF |
| C_p | cap_mim_m3_1 | two units of 30 x 30 um, 3.6 pF |
| R_f | res_xhigh_po | w 2.85 um, l 0.95 um, 727 ohm at 25 C, 834 ohm at -40 C and 632 ohm at 85 C with the body tempco |
| R_B | res_xhigh_po | w 0.35 um, l 14 um, about 100 kohm |
| MH | pfet_01v8 | 1000 um in 40 fingers of 25 um, L 0.25 um |
| C_dd | nfet_01v8 as MOS capacitor | 600 um in 30 fingers of 20 um, L 4 um, about 20 pF |
| S_fc | nfet and pfet transmission gate | 2 um and 4 um, L 0.15 um |
| Inverters (en, fc) | nfet and pfet | 2 um and 4 um, L 0.15 um |
| Pull-downs (gn, gp, rfout) | nfet | 1 um, L 0.15 um |

## How the sizes were chosen

The first sizes were those of the plan (M1 120 um in 24 fingers, M2 240 um in 48, R_f about 500 ohm). On the schematic they met every row but NF, which reached 4.67 dB at ss_hot and 1.62 V. The hot corners are where NF is lost, because the channel noise grows with temperature and gm falls.

The table lists the schematic runs that led to the first layout's sizes, with six C_in and three C_p units and the noise bench of that time, which had no R_f tempco. Each is `signoff sim signoff/lna.toml ac noise --schematic --corner ss_hot,tt_hot,ff_hot,ff_cold --at vdd=1.62 --samples 0`, and `signoff sim signoff/lna.toml dc --schematic --corner ff_hot,tt --samples 0` for the current, run on a copy of the project with the sizes file changed as shown and the noise bench as committed. S11 and gain were worst at ff_hot, and NF at ss_hot.

| Change from the plan's sizes | R_f (ohm) | S11 (dB) | Gain (dB) | NF (dB) | idd ff_hot (mA) | idd tt (mA) |
|---|---|---|---|---|---|---|
| none | 498 | -11.34 | 16.03 | 4.67 | 3.25 | 2.61 |
| R_f l 0.91 um | 698 | -8.46 | 17.64 | 4.31 | 3.25 | 2.61 |
| R_f l 1.19 um | 898 | -6.74 | 18.63 | 4.11 | 3.25 | 2.61 |
| M1 L 0.18 um | 498 | -14.93 | 17.55 | 4.97 | 3.14 | 2.56 |
| M2 320 um, MBp 13.3 um | 498 | -11.07 | 16.01 | 4.57 | 3.40 | 2.61 |
| M1 180 um | 498 | -11.60 | 16.36 | 4.38 | 3.35 | 2.67 |
| M1 180 um, R_f l 0.70 um | 548 | -10.72 | 16.84 | 4.27 | 3.35 | 2.67 |
| M1 180 um, R_f l 0.77 um | 598 | -9.96 | 17.25 | 4.18 | 3.35 | 2.67 |
| M1 180 um, R_f l 0.84 um | 648 | -9.29 | 17.61 | 4.11 | 3.35 | 2.67 |
| M1 180 um, R_f l 0.70 um, M2 230 um | 548 | -10.72 | 16.81 | 4.35 | 3.23 | 2.57 |
| M1 200 um, R_f l 0.70 um | 548 | -10.73 | 16.90 | 4.21 | 3.38 | 2.69 |
| M1 240 um, R_f l 0.66 um | 520 | -11.13 | 16.72 | 4.16 | 3.42 | 2.71 |
| M1 240 um, R_f l 0.70 um | 548 | -10.66 | 16.98 | 4.10 | 3.42 | 2.71 |
| M1 240 um, R_f l 0.77 um | 598 | -9.92 | 17.39 | 4.01 | 3.42 | 2.71 |
| M1 240 um, R_f l 0.70 um, M2 230 um (first layout) | 548 | -10.67 | 16.95 | 4.17 | 3.29 | 2.61 |

A larger R_f buys gain and lowers its own noise, but the input resistance of the shunt-feedback inverter rises with it, and S11 at ff_hot passes -10 dB near 600 ohm. A wider M1 gives more gm at the same current. A longer M1 lost NF, because f_T fell faster than the flicker noise did. M2 was cut from 48 to 46 fingers to bring the typical current back to the 2.6 mA that the plan budgets for the mismatch reserve, at a cost of 0.07 dB of NF, and this also widened the margin of the current row at ff_hot from 0.08 to 0.21 mA. These sizes went into the first layout. The fingers were later halved to 2.5 um, as the next two sections explain.

## Capacitance-only extraction

The sections up to "RC extraction" describe the first two layouts, which were judged on the capacitance-only netlist that `signoff` extracts by default. The first layout drew M1 and M2 in 5 um fingers side by side, with the C_dd rows strapped on metal2 under the MIM array. It lost 1.3 dB of S11 at ff_hot and 1.62 V against the schematic. The bottom plates of C_in are on rfin, and rfin carried 439 fF to vss, vddv and vdd in its extracted netlist. At ff_hot the input impedance moved from 75.7 - j27.3 ohm on the schematic to 66.9 - j37.4 ohm after extraction. R_f was lowered to bring the real part down. The runs below are `signoff sim` on the extracted layout at the same corners as above, each after `make layout` on a copy of the project with R_f's length changed.

| R_f l (um) | R_f (ohm) | S11 (dB) | Gain (dB) | NF (dB) |
|---|---|---|---|---|
| 0.70 | 548 | -9.36 | 16.62 | 4.36 |
| 0.63 | 498 | -10.10 | 16.18 | 4.47 |
| 0.60 | 477 | -10.44 | 15.97 | 4.52 |
| 0.56 | 448 | -10.92 | 15.66 | 4.60 |

Only l = 0.63 um met both S11 and NF, with 0.10 dB and 0.03 dB to spare. A variant of that layout put C_p's bottom plates over the decoupling rows and C_in's over the lighter top of the array. It cut rfin's capacitance to the supplies from 439 to 218 fF but raised gp's from 76 to 292 fF, and S11 at ff_hot became worse (-9.84 dB with l = 0.63 um), with NF 0.1 dB worse too. M2 then gets less of the input through C_p, so the loop gain falls and the input resistance rises. That variant was not kept.

The second layout, which is the one in layout/lna/, uses fingers of 2.5 um (see the section on gate resistance). The M2 row is stacked over the M1 row, with their drains joined by short metal2 straps, and the C_dd rows are tied by metal1 bars in place of the metal2 straps that lay under C_in's bottom plates. In its extracted netlist rfin carries 272 fF to the supplies, gp 86 fF, gn 54 fF and rfout 103 fF. On the schematic the narrower fingers alone moved S11 at ff_hot from -11.50 to -13.15 dB, gain from 16.48 to 17.21 dB and NF at ss_hot from 4.28 to 4.34 dB, all with R_f l = 0.63 um. The margin in S11 was then spent on a larger R_f. The runs below are the same extracted runs as above, on the second layout.

| R_f l (um) | R_f (ohm) | S11 (dB) | Gain (dB) | NF (dB) |
|---|---|---|---|---|
| 0.63 | 498 | -11.94 | 16.88 | 4.49 |
| 0.70 (taken) | 548 | -11.06 | 17.35 | 4.38 |
| 0.74 | 577 | -10.60 | 17.58 | 4.32 |

With l = 0.70 um that netlist had 1.06 dB of margin in S11 and 0.12 dB in NF. At ss_hot and 1.62 V the output noise on the schematic comes 43% from the source, 30% from M1's channel noise and 4% from its flicker noise, 12% from M2 and 10% from R_f, so M1 is where the next NF must come from.

## RC extraction

The block is signed off on Magic's RC extraction (`parasitics = "rc"` on the cell in signoff/lna.toml), as the specification's flow requires. On the second layout the RC netlist missed S11 and NF at every corner: at tt and 1.8 V the vdd net dropped by up to 83 mV inside the block, the vddv pieces spread over 67 mV and the vss pieces rose by 32 mV, and NF rose from 3.39 to 5.23 dB. Its wire resistors gave 25.1% of the output noise power at tt and 1.8 V, because the supplies ran in single 0.5 um metal2 tracks and the gates were fed through single vias.

### Layout

The present layout is built for the RC netlist. From bottom to top it holds these parts.

| Part | Contents |
|---|---|
| Lower channel | Metal2 tracks of the bias and logic nets |
| Ground bus | 2.5 um of metal1, metal2 and metal3 under the whole M1 row, with via arrays. The vss pin is labelled along its lower edge |
| M1 row | 120 fingers and two dummies in a p-tap ring of its own with metal1 on all four sides. A metal2 riser runs from every clear source strip into the ground bus |
| Cascode row | MC2 in two halves of 56 fingers, each with an outer dummy, about MCb, in an n-tap ring on vddv that it shares with the M2 row. The vcas gate bars run across the whole row and are joined on metal3 at both ends. The M1 and MC2 drains (rfout) are joined by metal2 straps every 2.4 um where the gate stacks leave room |
| M2 row | Two halves of 56 fingers about MBp. M2's drains reach MC2's sources (dp) through a metal2 plate under each half and a metal3 bridge over MBp. MBp's sources sit on the metal2 source strap of M2's centre fingers. MBp's drain (db) reaches MCb's source on a metal2 strap at the centre, and MCb's drain (ibias) reaches MBp's lower gate bar on metal3 |
| Switched-supply bus | 2.5 um of metal2 and metal3 over the M2 row, fed by a riser from every clear M2 source strip |
| Upper channel | Metal2 tracks of the bias and logic nets |
| Bias devices | R_f and the pull-downs of gn and rfout beside M1, then S_fc, R_B, the pull-down of gp, the inverters, R_c and MF on one line right of the band. R_c's upper head and MF's source sit on a metal3 vcas line from the cascode row's right end |
| C_c | One MIM unit between metal4 and metal5 over the bias devices, its top plate on the vcas line through a metal5 strap and a via stack, its bottom plate on a metal3 spur of the ground bus through a metal4 arm |
| Header and decoupling | MH at the bottom of the stack, its drains on metal2 and then metal3 risers straight down into the switched-supply bus, and the six C_dd rows above it |
| MIM array | C_in and C_p over the header and decoupling rows. The rfin pin is labelled on the C_in bottom plate |
| Rails | vss and vddv rails down the left edge from the C_dd rows to their buses, on metal3 only where they cross the channel |

The gates are fed for low resistance. A poly bar runs along both ends of the M1 and M2 fingers with two rows of contacts, so every finger is contacted at both ends, which the kit's generator does not do at L = 0.15 um. A metal1 bar covers each poly bar, and a metal3 bar over it is stacked down every 6 um. Five metal4 feeds take gn from the C_in and C_p top plates to the M1 bars, and C_p's bottom plates reach M2's bars through a 6 um metal3 feed down the right edge and a metal2 and metal3 run over the switched-supply bus. The rfout pin is labelled on the output run beside R_f.

The pin current leaves MCb's drain on a 1 um metal4 riser straight down to the lower ibias track, where the pin is labelled. None of it flows in the upper ibias track, from which MBp's upper gate bar and R_B take the node, so that M2's gate sees MBp's gate voltage. The centre gn feed sits 2.5 um left of the band's centre line to leave room for the riser.

### Netlist size

At 9b5d50c the RC netlist held 25,032 extracted wire resistors (vss 13,794, vddv 4,426, gn 2,350, vdd 2,011, gp 1,617) and 436 devices, and one noise run of it took about 8 s on one core. Magic reads a row of single cuts back from GDS as one node per cut, so the layout now draws every strip contact, gate pad, tap ring side and via as areas at least two cuts wide, which come back as one node each, and ties the ring bodies through contact areas cut into pieces so that M1's and M2's body resistance stays near that of a ring of single cuts. MH is drawn as 40 fingers of 25 um in an n-tap ring of its own on vdd, with metal2 bars across the fingers for drains and sources, and C_dd as 30 fingers of 20 um in one p-tap ring, joined by metal1 bars. Neither device's gate resistance matters. That layout's RC netlist held 4,872 wire resistors (vss 1,528, vddv 1,260, gn 679, gp 579, rfout 490, vdd 161, enb 118, ibias 38, the rest 19) and 286 devices, and one noise run took 1.9 s on one core.

The NF repair adds the cascode row (116 fingers), MF, R_c and C_c, and widens M1 to 120 fingers and M2 to 112. Its RC netlist holds 7,432 wire resistors (vddv 2,134, vss 1,945, gn 915, gp 614, rfout 608, dp 543, vcas 334, vdd 161, enb 118, ibias 19, db 19, the rest 22) and 451 devices, so it misses the 5,000 resistors that the repair set itself for the wake bench. The count follows the number of device terminals on each net. vddv has 429 terminals, among them the source and body of every M2, MBp, MC2 and MCb finger, and 2,134 resistors, vss has 311 and 1,945, and gn 131 and 915. The repair adds 165 fingers, each with its source, drain, gate and body, and the count rose with them. Two trial layouts, checked by neither DRC nor LVS, moved it little: the small devices' ring contacts on their left and right sides only gave 7,398, and MC2 and MCb in fingers of 5 um gave 6,838 with the mirror left unconnected. Reaching 5,000 would take far fewer fingers of M1 and M2, which costs NF through their gate resistance (see "Gate resistance"), so the count stays and is listed in signoff/pending. The netlist's figures, with the time of a noise run and of a tone transient, are in "Results".

### Noise of the wire resistors

The noise bench prints noise.wire_share, the share of the output noise power from the extracted wire resistors (Rw), and writes the share of each net to wire_share.txt in the run folder. signoff/lna.toml holds it under 5% at tt as the block's own row. Both columns below are from the noise bench at tt and 1.8 V through benches/lna/run.tcl: the second layout at 948b33c with `parasitics = "rc"` added, and the CI run on a clean clone of main at 8e0d717 (build/signoff/lna/spec/noise/tt/wire_share.txt).

| Net | Second layout (%) | Present layout (%) |
|---|---|---|
| vss | 10.74 | 0.99 |
| gn | 5.90 | 2.15 |
| vddv | 3.39 | 0.66 |
| gp | 2.75 | 0.63 |
| rfout | 0.88 | 0.28 |
| vdd | 0.79 | 0.06 |
| rfin | 0.60 | 0.02 |
| Total | 25.06 | 4.79 |

Most of what is left comes from the device terminals. Magic extracts each finger's gate poly, source and drain contacts as resistors, and puts the gate terminal at the centre of the finger (see the section on gate resistance), so M1's gate poly alone gives about 1.6% and M1's source contacts about 0.7%.

The steps below were measured while the layout was reworked, each with the plain noise deck and `print all` on a `signoff extract` netlist at tt and 1.8 V, summed over the Rw resistors. At 27 C the tempco changes R_f by 0.5%, so these runs left it out.

| Step | Wire share (%) | NF at tt, 1.8 V (dB) |
|---|---|---|
| Second layout | 25.1 | 5.23 |
| Ground and switched-supply buses with risers, header under the band, rails | 11.8 | 3.99 |
| Poly bars at both finger ends, one contact row | 9.9 | 3.91 |
| Metal1 on all ring sides, rfout pin at the output run | 6.6 | 3.73 |
| Metal3 bar over M2's gate bar, wider gp feed | 5.9 | 3.72 |
| Metal3 bars over M1's gate bars, five gn feeds, ring metal to the corners | 5.1 | 3.69 |
| Two contact rows on the poly bars | 4.7 | 3.68 |

Halving the fingers again to 1.25 um would cut the extracted gate resistance by about three. It was not taken, because on the schematic it raised NF at ss_hot and 1.62 V from 4.37 to 4.51 dB (`signoff sim signoff/lna.toml ac noise --schematic --corner ff_hot,ss_hot,ff_cold --at vdd=1.62 --samples 0` with the finger counts doubled), as the narrow-width behaviour of the model outweighs the gain.

### Input match after RC extraction

With the tempco, S11 is worst at ff_cold, where R_f is 1.17 times its 25 C value and the Miller capacitance is largest. With R_f at l = 0.70 um the input impedance there at 915 MHz was 70.5 - j38.9 ohm, of which C_in's series reactance is about -j16. So both a smaller R_f and a larger C_in help. Moving one MIM unit from C_p to C_in raised S11 at ff_cold and 1.62 V from -9.12 to -9.35 dB and left NF at ss_hot at 4.80 dB, where a second moved unit cost 0.07 dB of NF on the schematic. The runs below are `signoff sim -j 2 signoff/lna.toml ac noise --corner ff_cold,ss_hot,ff_hot,tt --at vdd=1.62 --samples 0` on the RC netlist with seven C_in units, each on a copy with R_f's length changed.

| R_f l (um) | S11 ff_cold (dB) | Gain ff_hot (dB) | NF ss_hot (dB) | NF tt (dB) |
|---|---|---|---|---|
| 0.70 | -9.35 | 16.71 | 4.80 | 3.88 |
| 0.66 | -9.77 | 16.47 | 4.87 | 3.93 |
| 0.64 | -9.99 | 16.34 | 4.90 | 3.96 |
| 0.63 | -10.11 | 16.27 | 4.92 | |
| 0.62 (taken) | -10.23 | 16.20 | 4.94 | |

R_f at l = 0.62 um meets S11 at every corner with 0.23 dB to spare and costs 0.14 dB of NF at ss_hot, where NF misses in any case. About 250 fF of rfin's capacitance goes to vss, vddv and vdd, mostly from the C_dd gate poly under the C_in bottom plates. Narrower metal1 straps in the decoupling rows and the header did not lower it.

## Results

This section holds the figures of the NF repair's sizes. Those of the present sizes are in "Sizing with danfit size-lna".

The worst values below are from `signoff run signoff/lna.toml` on the drawn NF repair (RC extraction, build/signoff/lna/spec/table.md), the run of the commit that added this table. Beside them are those of the same command, run on this machine, on the block at 9b5d50c, before the repair, with M1 at 240 um, R_f at l = 0.62 um, the uncorrected mirror and an RC netlist of 25,032 resistors. Every binding row is met after RC extraction. The wake row has no bench yet.

| Row | Limit | Worst | Where | At 9b5d50c |
|---|---|---|---|---|
| s11 | at most -10 dB | -11.48 dB | ff_cold, 1.62 V | -10.23 dB, ff_cold, 1.62 V |
| gain | at least 15 dB | 20.34 dB | ff_hot, 1.62 V | 16.20 dB, ff_hot, 1.62 V |
| nf | at most 4.5 dB | 4.14 dB | ss_hot, 1.62 V | 4.94 dB, missed, ss_hot, 1.62 V |
| idd | at most 3.5 mA | 2.93 mA | ff_hot | 3.20 mA, ff_hot |
| ioff | at most 5 uA | 0.00062 uA | ff_hot, 1.98 V | 0.00079 uA, ff_hot, 1.98 V |
| idd_mc | at most 3.5 mA | 3.04 mA | tt_cold, sample 4 | 2.45 mA, tt_cold, sample 9 |
| gain_mc | at least 15 dB | 22.40 dB | tt_cold, sample 6 | 18.20 dB, tt_cold, sample 36 |
| nf_mc | at most 4.5 dB | 2.47 dB | tt_cold, sample 39 | 3.02 dB, tt_cold, sample 12 |
| wire_share (the block's own) | at most 0.05 | 0.0405 | tt | 0.0480 |
| mirror (the block's own) | 26.6 to 29.4 | 27.55 to 28.55 | ss_cold, 1.62 V to ff_hot, 1.98 V | no row (18.16 to 35.38 against 23 on the layout before the repair) |
| idd_mc_hot (the block's own) | at most 3.5 mA | 3.05 mA | tt_hot, sample 4 | no row |
| gain_mc_hot (the block's own) | at least 15 dB | 20.60 dB | tt_hot, sample 6 | no row |
| nf_mc_hot (the block's own) | at most 4.5 dB | 4.11 dB | tt_hot, sample 39 | no row |
| area (stretch) | at most 15000 um2 | 15396 um2, missed | | 14660 um2 |
| nf_stretch (stretch) | at most 3.5 dB | 4.14 dB, missed | ss_hot, 1.62 V | 4.94 dB, missed |

The three tt_hot rows and the mirror row's figures are from the CI run on a clean clone at 16c1c55 on two cores, after the dc bench had gone through run.tcl, which scales R_c for its tempco and moved the largest ratio from 28.52 to 28.55. The other rows gave the same worst values in that run. Samples 9 and 37 at tt_hot, which had landed outside the supplies before the fix of "Operating point", gave 20.79 and 20.74 dB of gain there.

NF leaves 0.36 dB to the row at ss_hot and 1.62 V and 0.49 dB at ff_hot and 1.8 V (4.01 dB with 2.93 mA), and is 3.98 dB at ff_hot and 1.98 V, against 4.94, 4.41 and 4.22 dB at 9b5d50c. At tt and 1.8 V it is 3.24 dB, with S11 -12.78 dB, gain 21.72 dB and 2.87 mA. The RC netlist adds 0.48 dB at ss_hot and 1.62 V to the schematic's 3.66 dB.

The noise shares at ss_hot and 1.62 V, from the noise bench's noise_shares.txt, moved as below. The first column is the run at cafccc5 of "Noise budget and the NF repair", whose block equals that of 9b5d50c.

| Group | Before the repair (%) | After the repair (%) |
|---|---|---|
| Source | 36.85 | 43.68 |
| M1 (of it 1/f) | 35.03 (4.12) | 35.87 (4.20) |
| M2 | 11.49 | 8.17 |
| R_f body and heads | 9.66 and 2.06 | 6.57 and 0.83 |
| Wires | 4.61 | 3.94 |
| Rest | 0.31 | 0.94 |

The RC netlist holds 7,432 wire resistors and 451 devices (see "Netlist size"), against 25,032 and 436 at 9b5d50c and 4,872 and 286 on the layout just before the repair. On one core (`taskset -c 7 ngspice -b run.sp` in a copy of the noise run folder at ss_hot and 1.62 V) one noise run took 3.4 to 3.8 s, against 6.2 to 8.1 s at 9b5d50c, timed the same way on this machine, and 1.9 s before the repair. A tone transient at tt and 1.8 V (`.options klu`, 50 ps step, -40 dBm at 915 MHz, one core) cost 0.63 to 0.65 s per simulated ns between 20 and 40 ns, against 0.43 s before the repair. The spec check of the sign-off took 254 s on eight cores, against 606 s at 9b5d50c with `-j 6`, and 570 s of a 593 s `signoff run` in the CI run on a clean clone of main at 0e5534d on two cores (`taskset -c 0,1 bash .ci/run`, 843 s in all), which gave the same figures as the table.

## Bias

MBp is the mirror diode, with its gate on ibias, and the bias source draws 100 uA out of that pin. Without cascodes MBp's drain sat at its own V_SG while M2's sat at vddv - V_GS1, so the ratio moved with the corner and the supply current at 1.8 V ran from 2.16 mA (ss_cold) to 3.20 mA (ff_hot) on the RC netlist. A cascode on MBp alone cannot follow M2's drain, because that drain lies 0.27 V below MBp's at ss_cold and 1.62 V and 0.35 V above it at ff_hot and 1.8 V. Both legs are therefore cascoded. M2 drives the internal net dp and MBp drives db, and the cascodes MC2 and MCb carry them to rfout and ibias. Both cascodes have their gates on vcas and the same current density, so dp and db sit one cascode V_SG above vcas, and M2 and MBp see the same V_SD whatever rfout does.

vcas must sit low enough to leave MBp and M2 in saturation and high enough to keep MCb out of triode, and that window moves with the corner. The follower MF (gate on ibias, drain on vddv) puts vcas one nfet V_GS below the diode node, so V_SD of MBp is about that V_GS less the cascode's body effect. At the cold corners MF is cut off and R_c holds vcas at VSS, which still leaves M2 66 mV above its saturation voltage at ss_cold and 1.62 V. C_c keeps vcas quiet at 915 MHz. On the schematic at 1.62 V, leaving it out raised NF at ss_hot from 3.66 to 3.76 dB and S11 at ff_cold from -15.47 to -13.10 dB (`signoff sim signoff/lna.toml ac noise --schematic --samples 0` at ss_hot, ff_cold and tt). It is one unit of the kit's second MIM layer, between metal4 and metal5, drawn over the bias devices, because C_in and C_p take all nine units of the array of the first layer. The follower branch sits on vddv, so en turns it off with the header. It takes vcas / R_c, at most about 15 uA (ff_hot, 1.98 V), which is counted in idd and in the ratio.

The dc bench reads the pin current through Vpin in the bench's sink and prints dc.mirror_ratio = (idd - I_pin) / I_pin, from pin currents because the extracted netlist renumbers the devices. signoff/lna.toml holds it within 5% of the drawn 28 (26.6 to 29.4) at every corner and supply as a row of the block's own. tests/benches.test checks the formula against a stand-in whose load takes exactly 1.8 mA.

| Netlist | Ratio over the 27 points | idd at 1.8 V |
|---|---|---|
| Schematic, `signoff sim signoff/lna.toml dc --schematic --at vdd=1.62,1.8,1.98 --samples 0` | 27.62 (ss_cold, 1.62 V) to 28.54 (ff_hot, 1.98 V) | 2.81 to 2.95 mA |
| RC netlist, `signoff run signoff/lna.toml` (see "Results") | 27.55 (ss_cold, 1.62 V) to 28.52 (ff_hot, 1.98 V) | 2.82 to 2.93 mA |

The forms that were tried on the schematic before this one, each with the same ratio row at the 27 points, are listed below.

| Cascode gate from | Cascode L (um) | Ratio | Note |
|---|---|---|---|
| pfet diode MCg (0.42 um, L 2 um) and 100 kohm to VSS | 0.15 | 26.59 to 30.46 | V_SD of MBp 0.22 to 0.51 V, as the diode's V_SG tracks the cascode's poorly |
| nfet follower from ibias | 0.15 | 26.68 to 29.81 | the short cascodes' DIBL leaves 52 mV between the legs at ff_hot, 1.98 V |
| nfet follower from ibias | 0.5 | 27.66 to 28.31 | M2 at 0.14 V of V_SD at ss_cold, 1.62 V, in triode |
| nfet follower from ibias (taken) | 0.25 | 27.62 to 28.54 | |

The ratio is sensitive to any difference in supply drop between MBp's and M2's sources. On the schematic, 5 mV less on M2's sources moved it by -4.5% at ss_cold and 1.62 V. MBp therefore sits at the centre of the M2 row on the same vddv strap as M2's centre fingers, and the row is judged on the RC netlist. Mismatch spreads the ratio more than the corners do: 40 samples at tt and 1.8 V on the schematic gave 26.44 to 29.83 (sigma 3.1%), so five samples lie outside 5%. The row is a corner row, as the requirement names the corners, and the mismatch of the current itself is held by idd_mc.

## Noise budget and the NF repair

The noise bench prints the share of the output noise power from each group of noise sources (see the README's section on the block). On the RC netlist of the CI run at cafccc5, with M1 at 240 um, the uncorrected mirror and R_f at l = 0.62 um, NF missed 4.5 dB at six of the 27 points, worst 4.94 dB at ss_hot and 1.62 V. The shares there, computed by benches/lna/shares.tcl from that run's noise terms (build/signoff/lna/spec/noise/ss_hot_vdd_1.62), were these.

| Group | Share at ss_hot, 1.62 V (%) |
|---|---|
| Source | 36.85 |
| M1 (of it 1/f) | 35.03 (4.12) |
| M2 | 11.49 |
| R_f body and heads | 9.66 and 2.06 |
| Wires | 4.61 |
| Rest | 0.31 |

For 4.5 dB the noise other than the source's had to fall by 14% relative to the source's. Two levers were out of reach with that bias. More current bought about 0.6 dB per mA at ss_hot, but the mirror gave ff_hot 40% more current than ss_hot, and ff_hot stood at 3.21 mA against the 3.5 mA row. A larger R_f cost S11 at ff_cold. Holding the ratio with the cascoded mirror (see "Bias") removes the first limit, because every corner then carries about the typical current. The cascode also takes M2's drain capacitance and output conductance off rfout, which raised the loop gain. On the schematic that moved the worst S11 from -12.61 to -17.65 dB with the same R_f, and the margin was spent on R_f and M1.

`danfit extract` gave the noise parameters of M1 and M2 at their bias in the block at the hot corners (drawn gate, `-id 2.76m` at ss, `-id 2.82m` at ff, 85 C, V_DS from the schematic's operating point).

| Device | Corner | V_DS (V) | gm (mS) | R_n (ohm) | F_op (dB) | NF at 50 ohm (dB) |
|---|---|---|---|---|---|---|
| M1, 240 um in 96 fingers | ss, 85 C | 0.764 | 32.51 | 71.78 | 0.249 | 3.885 |
| M1, 300 um in 120 fingers | ss, 85 C | 0.764 | 34.59 | 64.73 | 0.271 | 3.635 |
| M1, 240 um in 96 fingers | ff, 85 C | 0.715 | 34.10 | 62.97 | 0.241 | 3.559 |
| M1, 300 um in 120 fingers | ff, 85 C | 0.715 | 35.88 | 56.83 | 0.263 | 3.325 |
| M2, 280 um in 112 fingers | ss, 85 C | 0.35 | 17.55 | 89.85 | 0.312 | 4.491 |
| M2, 280 um in 112 fingers | ss, 85 C | 0.60 | 18.37 | 85.71 | 0.306 | 4.360 |
| M2, 280 um in 112 fingers | ff, 85 C | 0.32 | 17.04 | 114.52 | 0.384 | 5.200 |

At the same current the wider M1 has 6% more gm and 10% less R_n, so it is taken. M2 loses 4.5% of gm at the 0.35 V of V_SD that the cascode leaves it, against 0.6 V, which costs little because M2 gives about a third of the device noise.

Each candidate below was run on the schematic with `signoff sim signoff/lna.toml ac noise dc --schematic --at vdd=1.62,1.8,1.98 --samples 0` at the 27 points, on a copy of the project with the sizes file changed as shown, and again with R_f halved (w 5.73 um, the kit's next width) for the least gain. Every cascoded candidate has the mirror as taken, 28 to 1.

| Candidate | Worst S11 (dB) | Least gain (dB) | NF ss_hot 1.62 V | NF ff_hot 1.8 V | NF ff_hot 1.98 V | idd tt, 1.8 V (mA) | Least gain, R_f halved (dB) |
|---|---|---|---|---|---|---|---|
| No cascode, M1 240 um, R_f l 0.62 um | -12.61 (ff_cold 1.62 V) | 16.45 (ff_hot 1.62 V) | 4.51 | 3.98 | 3.78 | 2.64 | 11.96 |
| Cascode, M1 240 um, R_f l 0.62 um | -17.65 (ss_hot 1.98 V) | 18.37 (ff_hot 1.62 V) | 4.29 | 4.18 | 4.15 | 2.89 | no valid run |
| Cascode, M1 240 um, R_f l 0.90 um | -19.07 (ff_cold 1.62 V) | 20.50 (ff_hot 1.62 V) | 3.92 | 3.81 | 3.79 | 2.89 | 15.89 |
| Cascode, M1 240 um, R_f l 1.05 um | -16.38 (ff_cold 1.62 V) | 21.29 (ff_hot 1.62 V) | 3.80 | 3.69 | 3.67 | 2.89 | 16.94 |
| Cascode, M1 300 um, R_f l 0.62 um | -16.77 (ff_cold 1.98 V) | 18.38 (ff_hot 1.62 V) | 4.14 | 4.03 | 4.00 | 2.89 | 13.34 |
| Cascode, M1 300 um, R_f l 0.70 um | -17.79 (ff_cold 1.98 V) | 19.08 (ff_hot 1.62 V) | 4.01 | 3.90 | 3.87 | 2.89 | 14.21 |
| Cascode, M1 300 um, R_f l 0.90 um | -17.39 (ff_cold 1.98 V) | 20.40 (ff_hot 1.62 V) | 3.79 | 3.69 | 3.66 | 2.89 | 15.92 |
| Cascode, M1 300 um, R_f l 1.05 um (taken) | -15.48 (ff_cold 1.62 V) | 21.19 (ff_hot 1.62 V) | 3.66 | 3.56 | 3.53 | 2.89 | 16.98 |
| Cascode, M1 300 um, R_f l 1.20 um | -13.74 (ff_cold 1.62 V) | 21.76 (ff_hot 1.62 V) | 3.58 | 3.48 | 3.45 | 2.89 | 17.80 |
| Cascode, M1 300 um, M2 and MC2 300 um (30 to 1), R_f l 1.05 um | -15.34 (ff_cold 1.62 V) | 21.28 (ff_hot 1.62 V) | 3.57 | 3.47 | 3.44 | 3.09 | 17.13 |

The runs with R_c at 100 kohm and at 25 kohm differ by at most 0.01 dB, and the table's taken row is the one with 25 kohm. With R_f halved at l = 0.62 um in the cascoded block, the ac bench's operating point at tt_hot and 1.8 V converged to an unphysical solution (gn at -4.3 V), so that run gave no figure. It was the fault described in "Operating point". Repeated on the present benches (`signoff sim signoff/lna.toml ac --schematic --corner tt_hot --samples 0` on a copy with R_f at w 5.73 um and l 0.62 um), it lands on the physical point with and without the bench options, with a gain of 13.66 dB at 1.8 V.

The schematic NF was 0.43 dB below the RC netlist's at ss_hot and 1.62 V before the repair, so R_f at l = 1.05 um and M1 at 300 um leave the most margin that S11 allows after extraction, where S11 at ff_cold lost about 2.4 dB. A longer R_f (1.20 um) would gain 0.08 dB of NF and leave about 1.3 dB of S11 after extraction. A ratio of 30 would gain 0.09 dB for 0.2 mA more, and was left for the margin of the current row.

The specification's R_f-halved fault fails the gain row only with R_f at l = 0.70 um or shorter, where the least gain stays under about 19.2 dB (14.21 dB with R_f halved at l = 0.70 um). Those candidates leave NF at 4.01 dB or more at ss_hot and 1.62 V on the schematic, about 4.45 dB after extraction, so they do not meet the rows equally. With the taken sizes the least gain with R_f halved is 16.98 dB, and the fault survives. The gain is not lowered for the fault, and design review finding 17 records the figures.

## Sizing with danfit size-lna

`danfit size-lna` (see the README's "Sizing the block") predicts the block's rows from the noise parameters of M1 and of the M2 branch (M2, its cascode MC2 and C_c) at their bias, combined as two-ports with R_f, the pull-downs, C_p, C_in and the switched supply. The present sizes are its output (`make size`).

### Against the benches on the schematic

tests/sizeproof.test runs `size-lna -check` on the committed sizes with `-gate none`, as the schematic has no gate resistance, and the ac and noise benches on the schematic netlist with the body tempco that run.tcl gives them. The test holds NF within 0.3 dB, gain within 0.5 dB and S11 within 1.5 dB at tt and 1.8 V and at ss_hot and 1.62 V, where NF is worst.

| Point | Row | Predicted | Bench | Bench less predicted |
|---|---|---|---|---|
| tt, 1.8 V | NF (dB) | 2.736 | 2.739 | +0.004 |
| tt, 1.8 V | gain (dB) | 21.939 | 21.916 | -0.023 |
| tt, 1.8 V | S11 (dB) | -17.403 | -17.461 | -0.059 |
| ss_hot, 1.62 V | NF (dB) | 3.575 | 3.580 | +0.004 |
| ss_hot, 1.62 V | gain (dB) | 21.178 | 21.148 | -0.030 |
| ss_hot, 1.62 V | S11 (dB) | -21.705 | -21.837 | -0.132 |

The figures are those of `tclsh tests/sizeproof.test` on the present sizes (2026-12-24).

Before the search, the same comparison on the earlier sizes at eight points (tt, ss_hot, ff_cold and ff_hot at 1.62 and 1.8 V, against `signoff sim signoff/lna.toml ac noise dc --schematic --at vdd=1.62,1.8,1.98 --samples 0` at 378b070) differed by at most 0.03 dB of NF, 0.04 dB of gain and 0.66 dB of S11, the last at ss_hot, where S11 lies near -24 dB. A first form of the model without the pull-downs, S_fc and C_c missed S11 by up to 1.65 dB there and gain by 0.12 dB everywhere, so those parts were added.

### Against the RC netlist and the allowances

The RC netlist adds what the schematic lacks: the extracted gate resistance, which Magic gives at three times the drawn value (see "Gate resistance"), wire resistors and about 250 fF on rfin. `size-lna -check` of the earlier sizes with the drawn gate, against the sign-off of the CI run on a clean clone of 378b070, gave these differences (RC less predicted) over the 27 points: NF +0.28 to +0.42 dB, gain -0.77 to -1.28 dB, and S11 +4.0 to +13.7 dB, +4.21 dB at ff_cold and 1.62 V, where S11 is worst on both. The search holds each row with these as allowances: NF 0.45 dB, S11 4.3 dB and gain 1.3 dB. S11 is not shifted by a constant, because the rfin capacitance pulls every corner towards the same mismatch, so the allowance is taken where S11 is worst. The current row is held at 1.8 V with the largest ratio of a mismatch sample to its corner's nominal in that run, 3.036 over 2.839 mA at tt_cold (1.0694).

### The search

The current is the 100 uA bias input times the mirror ratio of 28, which the mirror row holds, so the search does not change it. M2's finger count moves MBp's with it, and the layout's mirror centre is drawn for MBp of 4 fingers only, so M2 stays at 112 fingers. The search covered M1 from 96 to 180 fingers in steps of 12 and R_f's length from 0.85 to 1.30 um in steps of 0.05 um, 80 candidates at the 27 points. `make size` took 91 s on eight cores, and 40 candidates met every row with the allowances.

| Candidate | Worst S11 (dB) | Least gain (dB) | Worst NF (dB) | NF margin with allowance (dB) |
|---|---|---|---|---|
| M1 168 fingers, R_f l 0.95 um (taken) | -14.45 | 20.41 | 3.628 | 0.422 |
| M1 156 fingers, R_f l 1.00 um | -14.62 | 20.72 | 3.625 | 0.425 |
| M1 144 fingers, R_f l 1.05 um | -14.66 | 21.03 | 3.631 | 0.419 |
| M1 120 fingers, R_f l 1.05 um (before) | -15.69 | 21.20 | 3.734 | 0.316 |

The figures are predictions with the drawn gate. The first three lie within 0.01 dB of NF, and the search takes the one of least gain between such candidates, so that a halved R_f stays as near the gain row as the design allows (design review finding 17). M1 of 156 fingers with R_f l 1.00 um and M1 of 168 with 0.95 um both met every row on the RC netlist (`signoff sim signoff/lna.toml ac noise dc --at vdd=1.62,1.8,1.98 --samples 0` on copies of the project): S11 -11.38 and -11.59 dB, gain 19.70 and 19.38 dB, NF 4.035 and 4.041 dB at ss_hot and 1.62 V. Both layouts are clean in DRC and LVS, with areas of 16,815 and 17,590 um2.

A search with M2 of 140 and 168 fingers (MBp of 5 and 6) predicted NF 3.37 dB at ss_hot and 1.62 V for M1 of 156 fingers, M2 of 168 and R_f l 1.05 um, 0.26 dB below the best with M2 of 112, because M2 then runs at a lower current density. Its layout failed DRC (metal1 spacing at the mirror centre) and LVS (dp and db split from their devices), and an odd MBp cannot be centred, so those sizes are not drawable today. That gain is left for a layout whose mirror centre follows MBp's finger count.

The M1 extraction is taken at the base sizes' finger count and scaled. tests/sizeproof.test extracts M1 at 120 and at 96 fingers of 2.5 um at the same current density. At 9.3 uA/um, the current density of M1 as the NF repair sized it, the scaled parameters agree within 0.26% in F_op, 0.36% in R_n and 0.03% in Y, but Y_op is 1.43% off, mostly in G_op, which is about a tenth of B_op. The test is listed in signoff/pending. The same test shows that scaling across finger widths fails: 60 fingers of 5 um with their drawn gate lie 51% from 40 fingers of 2.5 um scaled to 300 um, so the finger width is an axis of the extractions and is fixed at the sizes file's.

### Results of the present sizes

`signoff run signoff/lna.toml` on these sizes (run on this machine on 2026-12-24, before they were committed, 471 s on eight cores) met every row that has a bench, and its values are in tests/cases/size/signoff_values.csv. Beside them are the worst values of the sign-off of the earlier sizes in the CI run on a clean clone of 378b070.

| Row | Limit | Present sizes | Where | Earlier sizes |
|---|---|---|---|---|
| s11 | at most -10 dB | -11.59 dB | ff_cold, 1.62 V | -11.48 dB |
| gain | at least 15 dB | 19.38 dB | ff_hot, 1.62 V | 20.34 dB |
| nf | at most 4.5 dB | 4.04 dB | ss_hot, 1.62 V | 4.14 dB |
| idd | at most 3.5 mA | 2.94 mA | ff_hot | 2.93 mA |
| idd_mc | at most 3.5 mA | 3.02 mA | tt_cold, sample 31 | 3.04 mA |
| nf_mc_hot | at most 4.5 dB | 4.02 dB | tt_hot, sample 18 | 4.11 dB |
| gain_mc_hot | at least 15 dB | 19.64 dB | tt_hot, sample 22 | 20.60 dB |
| wire_share | at most 0.05 | 0.0360 | tt | 0.0405 |
| mirror | 26.6 to 29.4 | 27.58 to 28.58 | ss_cold, 1.62 V to ff_hot, 1.98 V | 27.55 to 28.55 |
| area (stretch) | at most 15000 um2 | 17590 um2, missed | | 15396 um2 |

`size-lna -check` of the present sizes with the drawn gate, against those values, differs by +0.26 to +0.40 dB of NF and -0.98 to -1.48 dB of gain over the 27 points (RC less predicted), and by +2.97 dB of S11 at ff_cold and 1.62 V, where S11 is worst on both (-14.56 dB predicted, -11.59 dB on the RC netlist). Each lies within the allowances of the search but the gain at ss_cold and 1.62 V, 0.18 dB past its allowance of 1.3 dB, where the gain has 6.5 dB of margin. The search's predicted NF of 3.63 dB at ss_hot and 1.62 V became 4.04 dB on the RC netlist, against 4.14 dB for the earlier sizes, so the search gained 0.10 dB of NF margin at the cost of 0.96 dB of gain and 2,194 um2 of area.

### Faults

Each fault of the specification was predicted with `size-lna -check` on the patched sizes (drawn gate) and simulated at the 27 points with `signoff sim` on the schematic and on the RC netlist of the redrawn layout, before its entry was written.

| Fault | Row | Predicted | Schematic | RC netlist | Entry |
|---|---|---|---|---|---|
| R_f halved (w 5.73 um) | gain | 16.29 dB, ff_hot 1.62 V | 16.28 dB | 16.17 dB, ff_hot 1.62 V | survives, listed |
| R_f halved (w 5.73 um) | S11 | -12.62 dB, ss_cold 1.98 V | -12.59 dB | -15.59 dB, ff_cold 1.98 V | survives, listed |
| M1 a third (56 fingers) | NF | 4.354 dB, ss_hot 1.62 V | 4.237 dB | 4.795 dB, ss_hot 1.62 V, 9 points over | caught |

Halving R_f costs 3.2 dB of gain at ff_hot and 1.62 V on the RC netlist, and the block keeps 4.4 dB of margin there, so the gain entry survives. S11 improves with R_f halved, because the input resistance R_f/(1 + A_v) falls towards 50 ohm, so the S11 entry survives too. M1 of 56 fingers could not be drawn before this change: its gate feeds at fixed offsets of 9 and 18 um landed beyond the short row's ends and shorted gn to vss. The layout now keeps only the feeds that land on the gate bar, which leaves the drawing of the present sizes unchanged.

## Feedback resistor

The kit's res_xhigh_po model has a voltage-dependent body resistance. ngspice 45 turns such a resistor into a behavioural source that carries no noise and none of the body's temperature coefficient (tc1 = -1.47e-3 - 5e-7 rs, tc2 = 2.7e-6, tnom 25 C). Only the two heads of R_f (about 90 ohm of it) are noisy and follow temperature in simulation. tests/nf.test measures this: the kit's R_f alone gives 0.16 of 4kTR at 27 C.

signoff runs every bench through benches/lna/run.tcl, which applies the body's tempco. It copies the netlist into the run folder with the length of every res_xhigh_po body (l - 0.0592 um) scaled by k = 1 + tc1 (T - 25) + tc2 (T - 25)^2 at the corner's temperature, with tc1 = -2.47e-3 for the 2000 ohm sheet of the typical resistor corner. This gives k = 1.172 at -40 C and 0.862 at 85 C, for R_f, R_B and R_c alike. tests/tempco.test holds R_f through this rewrite to the resistance computed from the model's head and body formulas within 1% at -40 and 85 C (624.69 and 478.21 ohm for l = 0.70 um, equal to the hand value in every printed digit), and shows that the kit's R_f without it is 12.6% low at -40 C.

The noise bench adds the missing Norton current of R_f's body across R_f. A shorted copy of R_f, with the model's sheet resistance and widths, a noisy body with the body's tempco and noiseless heads, gives that current, and a unity CCCS places it between rfout and gn. With it, R_f gives 1.000 of 4kTR at -40, 27 and 85 C in tests/nf.test. R_B has the same gap, but its noise reaches the input only through C_p and R_B's 100 kohm, so it is left out.

The rewrite leaves three smaller effects. tc1 follows the sheet resistance, so a corner with res = "high" or "low" would need its own value, and no locked corner sets res. The body's mismatch sigma scales with 1/sqrt(w l), so it moves by about 8% at the cold and hot corners. The resistor's parasitic capacitance and voltage coefficient see the scaled length.

## Operating point

The block's DC equations have more than one solution in ngspice, and a direct Newton solve can land on one that no circuit on a 1.8 V supply reaches. The element that makes this possible is the body of the res_xhigh_po. The kit multiplies its body resistance by 1 - bp2 + bp2 sqrt(1 + (bq2 E V)^2), with bp2 = -0.1228, bq2 = 1.304, V the body voltage and E a factor of the body's length and width. The factor falls with |V| and reaches zero at |V| = 9.09 / (bq2 E), which is 8.76 V for R_f (w 2.85 um, l 1.05 um), 57 V for R_c and 172 V for R_B at their drawn lengths, and 7.70 V for R_f at 85 C, where run.tcl shortens the body for its tempco. Past that voltage the body is a negative resistance, and it delivers power. A DC sweep of R_f alone, driven by a voltage source across it, shows the body voltage reaching 8.09 V at 133 mA and still rising toward that limit.

In every unphysical run that was looked into, a res_xhigh_po body supplies the power. The table gives the operating point of `op` in copies of run folders of the draw below, with the body's voltage from its internal nodes and its current from its head resistor.

| Run (RC netlist unless named) | Operating point | Power delivered |
|---|---|---|
| ac, tt_hot, sample 37 | gn 1213 V, vcas 645 V, rfout -0.80 V | R_f's body 14.6 W (-1215 V with 12.0 mA against it), R_c's body 1.42 W (646 V, 2.19 mA), the vdd source 9.1 mW |
| ac, tt_cold, sample 93 | gn -10.59 V, rfout 3.01 V, vddv 1.93 V | R_f's body 467 mW (16.5 V, 28.3 mA), while the vdd source takes in 50.8 mW |
| noise, tt, sample 64 | gn -9.77 V, rfout 2.97 V | R_f's body 400 mW (15.4 V, 25.9 mA), while the vdd source takes in 46.4 mW |
| dc, tt_hot, sample 9 | vcas 660 V, gn = rfout 0.637 V | R_c's body 1.48 W (660 V, 2.24 mA) |
| dc, tt, sample 2, en low | gn 33.1 V, rfout -0.17 V | R_f's body 503 mW (-34.8 V, 14.5 mA), with the header off |
| dc, tt_cold, sample 57, schematic | gn -5.80 V, rfout 3.08 V | R_f's body 622 mW (13.0 V, 47.9 mA), while the vdd source takes in 86 mW |

At gn of 1213 V the 12 mA of R_f leaves through the off pull-down on gn as BSIM4 substrate current into vss, and at vcas of 646 V the 2.19 mA of R_c leaves through the follower MF the same way. Where gn lies 10 V below vss, rfout sits near 3 V and vddv near 1.93 V, above the 1.8 V pin, so the header carries current back into the vdd source.

### Fix

Every bench includes benches/lna/options.spice, which sets `.options noopiter`. ngspice then skips the direct Newton solve and starts every operating point with gmin stepping, which begins with a large conductance from every node to ground and steps it down to the circuit's own gmin. Each `op`, and the operating point that each `ac` and `noise` computes for itself, starts again from ngspice's initial junction voltages, so one physical `op` does not carry over to the next analysis, and the option must hold for all of them. At ac, tt_hot, sample 37, an `op` under noopiter gave gn 0.738 V, and a plain `op` after it in the same run gave 1213 V again. A nodeset was not used, because it would name the answer. It also binds gmin stepping: a probe on the schematic at tt with a nodeset near the point of sample 64 (gn -9.77 V, rfout 2.97 V, vddv 1.92 V) ended at gn -5.25 V with the vdd source taking in 40.6 mA, with and without noopiter.

Each bench then checks its operating point before it gives a figure. The ac and noise benches keep the operating point that their analysis solved (`.options keepopinfo`, the plot op1) and print gn, gp, vddv, vcas, dp, db, rfout, ibias and the current of their vdd source from that plot to guard_on.txt. The dc bench prints the same from its `op` with en high (op1) to guard_on.txt and with en low (op2) to guard_off.txt. benches/lna/guard.tcl fails the run with one line when a net lies more than 0.2 V below vss or above vdd (it names the net farthest out), when the vdd source takes current in, or when it delivers none with en high. It also fails a guard file whose values come from no op plot, from two plots, or from none at all, because ngspice leaves the file empty when the plot is missing. signoff then has no figure from that run, and the row that needs it fails. Until "Run cost" below, each bench ran a separate `op` for the guard, which started from the same state with the same options as the analyses' own.

tests/guard.test holds each bound just inside and just outside, the worst net in both orders, a missing net, a missing file and garbled lines, and runs the runner on stand-ins that break each bound. tests/oppoint.test runs the dc and ac benches on the schematic at sample 57 of the kit's mismatch library at tt, -40 C and 1.8 V (the tt_mm section of the kit's library with `.option seed=57`, which loads the same files and switches as the header that signoff writes for tt_cold, sample 57, and lands at the same gn). Without the bench options both benches land at gn of -5.80 V and the guard voids them. With them, the dc bench gives 2.69 mA and the ac bench 23.64 dB of gain and -17.69 dB of S11.

### Score

The score was run once after the fix, outside CI, on the RC netlist of the present layout (unchanged since 9a4f9ec) and, for R_f halved, on the schematic. The first column is the same draw on a copy of the project without benches/lna/options.spice, with the guard in place, so that every unphysical run is counted. Each RC draw is `signoff sim -j 7 signoff/lna.toml ac noise dc --corner tt_cold,tt,tt_hot --samples 200` (200 samples at each of the three corners for each bench, and the nine nominal points), and each R_f case is `signoff sim -j 1 signoff/lna.toml ac noise dc --schematic --at vdd=1.62,1.8,1.98 --samples 0` on a copy with R_f at w 5.73 um.

| Draw | Runs | Without the bench options | With them |
|---|---|---|---|
| ac, RC netlist, 200 samples at tt_cold, tt and tt_hot | 600 | 11 outside the supplies (tt_cold 2, tt 6, tt_hot 3) | 0 |
| noise, the same | 600 | 5 (tt_cold 1, tt 3, tt_hot 1) | 0 |
| dc, the same | 600 | 15 (tt_cold 3, tt 9, tt_hot 3), 5 of them with en low | 0 |
| R_f halved, schematic, 27 points, ac, noise and dc | 81 | 0 | 0 |

Each unphysical run was voided by the guard, and with the bench options no run was voided and no run missed a row. With them, the 600 samples of each bench gave gain 20.56 to 22.82 dB and S11 -14.25 to -11.51 dB, NF 2.36 to 4.15 dB (worst at tt_hot, sample 134) and 2.57 to 3.09 mA (worst at tt_hot, sample 185). The nine nominal points moved by at most 1.1e-4 dB in S11, 4.0e-5 dB in gain, 2.0e-5 dB in NF and 1.7e-7 mA in idd. With R_f halved the least gain is 16.98 dB (ff_hot, 1.62 V) and the worst S11 -14.20 dB (ss_hot, 1.98 V), with and without the options, so that fault still survives both rows (design review finding 17).

Which samples land outside depends on details of the deck. Of the twelve runs that the first draw at 9a4f9ec found, seven landed outside again in the first column (ac at tt_hot, samples 9, 37 and 80, ac at tt_cold, samples 93 and 106, and noise at tt, samples 64 and 78), and ac at tt_cold, sample 198 and the four dc runs did not, while 24 others did. The dc bench now also scales R_c and R_B for their tempco, which changes the circuit that its Newton solve sees. No cause was found for ac at tt_cold, sample 198, whose run folder of the first draw was not kept. A draw of 400 dc runs on the schematic without the options (tt_cold and tt_hot, 200 samples each) found two, tt_cold samples 57 and 87, and sample 57 is the case of tests/oppoint.test.

The fix costs run time, because gmin stepping takes several Newton solves for each operating point and an ac run now solves three of them (its guard and its two sweeps). In the two draws above, on seven cores of this machine, a run took on average 10.9 s against 9.7 s for ac, 7.0 s against 5.6 s for noise and 9.3 s against 7.4 s for dc, and each draw took 43 and 36 minutes. In CI on a clean clone of main at e798096 on two cores (`taskset -c 0,1 bash .ci/run`, 1,596 s in all) the spec check of `signoff run` took 1,268 s for its 321 bench runs, with the 120 runs of the three tt_hot rows among them. `signoff run` at 9a4f9ec, run at the same time on two other cores, took 547 s in its spec check for 201 runs, so the options and the guard cost about 45% more for each run (3.95 s against 2.72 s of the two cores), and the tt_hot rows the rest.

## Run cost

Each bench run loads the sign-off's header and the RC netlist, solves the operating point and then runs its analysis. The benches were cut to one solve for each analysis, and the ac and dc benches solve under KLU. ngspice 45 refuses `.noise` under KLU, so the noise bench keeps the default Sparse solver.

| Bench | Before | Now |
|---|---|---|
| ac | a guard `op`, then `ac` over the 10 MHz grid and `ac` at 915 MHz, each with its own operating point, Sparse | one `ac` from 860 to 960 MHz in 5 MHz steps, its operating point kept as op1 for the guard, KLU |
| noise | a guard `op`, then `noise` with its own operating point, Sparse | `noise`, its operating point kept as op1 for the guard, Sparse |
| dc | `op` with en high, then with en low, Sparse | the same two `op`, KLU |

The S11 figure is still the largest S11 on the 10 MHz grid, which is the even points of the 5 MHz sweep, and the gain is read at 915 MHz, its point 11, by `meas`. tests/benches.test holds the grid with a stand-in that is shorted to vss at 865 MHz: the bench gives -18.64 dB, the hand value on the grid, where the 865 MHz point alone would give -0.34 dB.

### Time of one run

Each figure is the median of five runs of the run folder's own deck (`ngspice -b run.sp` with the kit's init beside it, one thread), pinned to one core of this machine with nothing else running, at tt and 1.8 V on the RC netlist of the present layout. The decks before are those of the benches at 8643160, the decks after are those of this change.

| Bench | Before (s) | Now (s) | Target (s) |
|---|---|---|---|
| ac | 7.61 | 2.09 | 2 |
| dc | 5.52 | 2.32 | 2 |
| noise | 6.02 | 4.14 | 3 |

The same decks timed in the same way during other work on the machine gave 6.94, 4.92 and 5.63 s before and 2.00, 2.26 and 4.00 s after, so the figures move by about a tenth from one set to the next. None of the three meets its target on this machine, and signoff/pending lists them. Loading is now most of every run. ngspice's own accounting (`rusage all`) of the ac run gave 0.76 s of netlist loading, 0.91 s of subcircuit and parameter expansion and 0.36 s of parsing, against 0.39 s for the operating point and the sweep. The dc run spends 0.59 s in its two solves (109 Newton iterations). The noise run's Sparse solve takes about 2.1 s (52 Newton iterations under gmin stepping on 4,891 equations, of which 1.6 s is factorisation and 0.45 s reordering), and its `print all` of the noise terms about 0.25 s.

### Fewer wire pieces on the supplies

Two layouts with vss, vddv and vdd drawn as plates were tried on a copy of the project and measured against the present one on the same day. The first painted the ground bus under M1, the switched-supply bus over M2 and the rails as solid metal with one via area for each pair of metals. The second also replaced the metal2 risers from the source strips by plates between the gate stacks. Both passed DRC and LVS (`signoff run signoff/lna.toml --only drc,lvs,pex`) with the same area.

| Layout | Rw on vss | Rw on vddv | Rw in all | Fill-ins | Noise run (s) | NF ss_hot 1.62 V (dB) | S11 ff_cold 1.62 V (dB) | Gain ff_hot 1.62 V (dB) | wire_share at tt |
|---|---|---|---|---|---|---|---|---|---|
| Present | 2,371 | 1,883 | 7,998 | 81,180 | 3.58 | 4.041 | -11.588 | 19.380 | 0.0360 |
| Plates on the buses and rails | 1,943 | 1,753 | 7,440 | 83,190 | 3.68 | 4.051 | -11.577 | 19.364 | 0.0377 |
| Plates in place of the risers too | 2,005 | 1,741 | 7,490 | 81,476 | 3.63 | 4.051 | -11.551 | 19.369 | 0.0371 |

The noise run is the median of 11 rounds of the one-solve deck, interleaved between the layouts, and the figures are the worst of `signoff sim signoff/lna.toml ac noise dc --samples 0` at the 27 points. Neither layout shortens the noise run beyond the spread of the timing, and both lose 0.01 to 0.04 dB of NF, S11 and gain, so neither is taken. Every solve still took 52 iterations. Most supply nodes are device terminals (407 of the 502 nodes of vss, 429 of the 508 of vddv and 84 of the 96 of vdd), one for each finger's source and body, and Magic turns a plate into a chain of resistors between those contacts, as it does a strap. A netlist in which every vss, vddv and vdd piece was merged into one ideal node, which no drawing can give, took the noise run's load and solve from 3.8 to 1.5 s. Merging only the pieces that are not device terminals took the two-solve deck from 5.0 to 3.25 s, so even a perfect drawing of the metal leaves the noise run above its target.

### KLU against Sparse

Both solvers ran the ac and dc benches at the 27 points and over 200 mismatch samples at tt_cold and 200 at tt_hot, on a seed that the sign-off does not use (`signoff sim -j 2 signoff/lna.toml ac dc --samples 200 --seed 7`, samples 70001 to 70200), once with the benches as committed and once on a copy without `.options klu`. That is 427 ac runs and 436 dc runs for each solver.

| Figure | Largest difference, KLU less Sparse | Where |
|---|---|---|
| s11_max_db | 3.7e-4 dB | ss_room, 1.62 V |
| gain_db | 3.3e-4 dB | tt_hot, sample 70145 |
| idd_ma | 2.3e-8 mA | tt_cold, sample 70080 |
| ioff_ua | 0.30% | tt, 1.8 V |
| mirror_ratio | 2.3e-7 | tt_cold, sample 70080 |
| Guarded nets with en high | 1.8 nV | tt_hot, sample 70062 |
| Guarded nets with en low | 0.47 mV (db, dp and vddv near 0.19 V) | tt_cold, sample 70100 |

No run of either solver was voided, and no operating point lay outside the supplies. Every KLU run landed on the operating point of the Sparse run of the same sample, so both benches keep KLU. Over the 400 samples KLU gave idd from 2.631 mA (tt_cold, sample 70007) to 3.103 mA (tt_hot, sample 70166), gain from 19.61 dB (tt_hot, sample 70103) to 21.81 dB and S11 from -14.42 to -12.00 dB. Against the sign-off of 8643160 at the 27 points (tests/cases/size/signoff_values.csv), the present benches give S11 and gain within 9.1e-7 dB under Sparse and within 3.7e-4 dB under KLU, idd within 3.4e-8 mA and ioff within 0.30%. The KLU draw took 17.9 minutes on two cores and the Sparse draw 26.8 minutes on three.

### The tests

make test took 406 s on two cores at 8643160, and most of it was ngspice resolving `.lib` of the kit's combined library, which took 4.1 s in every run of danfit and of the test decks. The same drain current came from the corner's section with its includes written out in 0.2 s (tests/bins.test). danfit and the test decks now write the section (`danfit::kit::section`), and tests/all.tcl runs as many test files at once as the process has cores. make test then took 63 s on two cores (`taskset -c 0,1 make test`), and the longest files were sizeproof.test (19.7 s), fbproof.test and bins.test. The run at 8643160 had four failures, because gnuplot was not installed on the machine, which .ci/run installs.

### CI time

The measured column is the CI run on a clean clone of main at 43170ae with an empty HOME, pinned to two cores (`taskset -c 0,1 bash .ci/run`, 927 s in all, SIGNOFF OPEN with the wake row and the two R_f fault entries open). The column before is the plan's measurement at 8643160. The rows not built yet carry the plan's budgets, and the total adds them to the measured steps.

| Step | Budget on 2 cores | At 8643160 | Measured at 43170ae |
|---|---|---|---|
| Install, make layout, make extract | 1 min | 19 to 26 s | 7 s |
| make test | 4 min | 251 to 394 s | 58 s |
| signoff DRC, LVS and extraction | 1 min | 23 to 30 s | 22 s |
| ac, noise and dc at 27 points, 40 samples at tt_cold and tt_hot (321 runs) | 6 min | 1,286 to 1,716 s | 648 s |
| wake at 27 points, runs of at most 15 s | 3.5 min | not built | not built, 3.5 min projected |
| ip3 at 27 points, runs of at most 30 s | 7 min | not built | not built, 7 min projected |
| Faults: R_f halved twice, M1 a third and the conjugation, then the wake faults (108 wake runs of 15 s) and five more builds of 40 s | 20 min | 397 to 535 s for the first four | 213 s for the first four, 17 min projected for the rest |
| Total | 43 min | 1,954 to 2,672 s | 927 s, 43 min projected |

The worst figures of the run are those of "Results of the present sizes" to the printed digit: S11 -11.589 dB (ff_cold, 1.62 V), gain 19.38 dB (ff_hot, 1.62 V), NF 4.041 dB (ss_hot, 1.62 V), idd 2.936 mA (ff_hot), idd_mc 3.017 mA, gain_mc_hot 19.64 dB, nf_mc_hot 4.023 dB, wire_share 0.0360 and the mirror ratio from 27.58 to 28.58, so no row lost margin.

## Gate resistance

The kit's BSIM4 cards set rgatemod = 0, so M1 and M2 carry no gate resistance of their own. The RC extraction adds it, and its wire resistors are noisy, so noise.nf_db includes the gate resistance. tests/gate_extraction.test shows how. It draws single nfet fingers of L = 0.15 um with the kit's generator, extracts them through `signoff extract` with `parasitics = "rc"`, and compares the resistance from the gate pin to the device's gate with a hand calculation (48.2 ohm per square of poly, 152 ohm per poly contact).

| Finger | Extracted (ohm) | Hand (ohm) |
|---|---|---|
| W 2.5 um, contact at one end | 622.4 | 466.8 |
| W 2.5 um, contacts at both ends | 312.0 | 166.5 |
| W 5 um, contact at one end | 1024.1 | 734.6 |

Magic places the gate terminal at the centre of the finger and counts the poly over the channel as a wire from the channel edge, so it gives R_sh W/2L where a finger contacted at one end has R_sh W/3L, and R_sh W/4L where one contacted at both ends has R_sh W/12L. The gate-resistance noise in the RC NF is therefore pessimistic. The layout contacts every finger at both ends through the poly bars, which halves the extracted gate resistance of the kit generator's alternating contacts.

## Noise figure

The noise bench computes F in `.control` as 1 + (N_total - N_source) / (N_source x 290 / T), where N_source is the output noise of the 50 ohm source resistor at the circuit temperature and T is `$temp` in kelvin. tests/nf.test checks it at tt, 85 C and 1.8 V against a second run whose source resistor carries a literal `dtemp=-68.15`, so it sits at 290 K, and F = N_total / N_source. The two agree within 0.05 dB.

## Bias sink in the benches

Every bench draws the 100 uA out of ibias with an nfet mirror of its own (two nfet_01v8 of 10 um by 2 um, fed from an ideal 100 uA source and a separate supply), so the bias pin sees a real compliance and the bench current is not counted in idd. With en low the mirror's output device pulls ibias to ground and carries no current.
