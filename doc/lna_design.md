# 915 MHz LNA design notes

The block is a current-reuse inverter with split gates and resistive shunt feedback. M1 (nfet) and M2 (pfet) share one bias current and both amplify. The nfet gate gn self-biases through the feedback resistor R_f, so M1 sits diode-connected at DC and rfout equals gn. The pfet gate gp is AC-coupled from gn through C_p and biased from the mirror diode MBp through R_B, so M2's current follows the 100 uA drawn out of the ibias pin. A pfet header MH switches the inverter's supply vddv, and C_dd keeps vddv quiet at 915 MHz.

The netlist is cells/lna/lna.spice. All sizes are in cells/lna/sizes.spice, which the layout script reads too.

## Ports

| Port | Direction | Function |
|---|---|---|
| vdd | supply | 1.62 to 1.98 V |
| vss | supply | Ground and substrate |
| rfin | input | RF input from a 50 ohm source, DC-blocked by C_in |
| rfout | output | Drives 0.2 pF |
| en | input | High to enable |
| fc | input | High during fast-charge |
| ibias | output | Mirror diode node, from which 100 uA is drawn |

## Sizes

| Element | Device | Size |
|---|---|---|
| M1 | nfet_01v8 | 240 um in 96 fingers of 2.5 um, L 0.15 um |
| M2 | pfet_01v8 | 230 um in 92 fingers of 2.5 um, L 0.15 um |
| MBp | pfet_01v8 | 10 um in 4 fingers of 2.5 um, L 0.15 um (1:23 to M2) |
| C_in | cap_mim_m3_1 | six units of 30 x 30 um, 10.8 pF |
| C_p | cap_mim_m3_1 | three units of 30 x 30 um, 5.4 pF |
| R_f | res_xhigh_po | w 2.85 um, l 0.70 um, 548 ohm at 27 C |
| R_B | res_xhigh_po | w 0.35 um, l 14 um, about 100 kohm |
| MH | pfet_01v8 | 1000 um in 100 fingers, L 0.25 um |
| C_dd | nfet_01v8 as MOS capacitor | 600 um in 120 fingers, L 4 um, about 20 pF |
| S_fc | nfet and pfet transmission gate | 2 um and 4 um, L 0.15 um |
| Inverters (en, fc) | nfet and pfet | 2 um and 4 um, L 0.15 um |
| Pull-downs (gn, gp, rfout) | nfet | 1 um, L 0.15 um |

## How the sizes were chosen

The first sizes were those of the plan (M1 120 um in 24 fingers, M2 240 um in 48, R_f about 500 ohm). On the schematic they met every row but NF, which reached 4.67 dB at ss_hot and 1.62 V. The hot corners are where NF is lost, because the channel noise grows with temperature and gm falls.

The table lists the schematic runs that led to the present sizes. Each is `signoff sim signoff/lna.toml ac noise --schematic --corner ss_hot,tt_hot,ff_hot,ff_cold --at vdd=1.62 --samples 0`, and `signoff sim signoff/lna.toml dc --schematic --corner ff_hot,tt --samples 0` for the current, run on a copy of the project with the sizes file changed as shown and the noise bench as committed. S11 and gain were worst at ff_hot, and NF at ss_hot.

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

## After extraction

The first layout drew M1 and M2 in 5 um fingers side by side, with the C_dd rows strapped on metal2 under the MIM array. It lost 1.3 dB of S11 at ff_hot and 1.62 V against the schematic. The bottom plates of C_in are on rfin, and rfin carried 439 fF to vss, vddv and vdd in its extracted netlist. At ff_hot the input impedance moved from 75.7 - j27.3 ohm on the schematic to 66.9 - j37.4 ohm after extraction. R_f was lowered to bring the real part down. The runs below are `signoff sim` on the extracted layout at the same corners as above, each after `make layout` on a copy of the project with R_f's length changed.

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

With l = 0.70 um the extracted block has 1.06 dB of margin in S11 and 0.12 dB in NF. At ss_hot and 1.62 V the output noise on the schematic comes 43% from the source, 30% from M1's channel noise and 4% from its flicker noise, 12% from M2 and 10% from R_f, so M1 is where the next NF must come from.

## Results

The worst values below are from `signoff run signoff/lna.toml` on the extracted second layout with the sizes above (build/signoff/lna/spec/table.md). Every binding row that has a bench is met on the extracted netlist. The wake row has no bench yet. The NF row is met only because the models leave out gate resistance, as the section on gate resistance below shows.

| Row | Limit | Worst | Where |
|---|---|---|---|
| s11 | at most -10 dB | -11.06 dB | ff_hot, 1.62 V |
| gain | at least 15 dB | 17.35 dB | ff_hot, 1.62 V |
| nf | at most 4.5 dB | 4.38 dB | ss_hot, 1.62 V |
| idd | at most 3.5 mA | 3.27 mA | ff_hot |
| ioff | at most 5 uA | 0.00079 uA | ff_hot, 1.98 V |
| idd_mc | at most 3.5 mA | 2.50 mA | tt_cold, sample 26 |
| gain_mc | at least 15 dB | 18.11 dB | tt_cold, sample 20 |
| nf_mc | at most 4.5 dB | 2.79 dB | tt_cold, sample 40 |
| area (stretch) | at most 15000 um2 | 12556 um2 | |
| nf_stretch (stretch) | at most 3.5 dB | 4.38 dB | ss_hot, 1.62 V |

`signoff run` draws the 40 mismatch samples at tt_cold. The same samples at tt and 27 C, from `signoff sim signoff/lna.toml dc ac noise --corner tt --samples 40` on the extracted layout, gave a supply current of 2.51 to 2.79 mA (sigma 2.3%), a gain of 18.06 to 18.53 dB and an NF of 3.32 to 3.49 dB.

## Bias current

The mirror is not corrected yet. MBp's drain sits at V_SG while M2's sits at vddv - V_GS1, so with L = 0.15 um the ratio moves with the corner, and the supply current at 1.8 V ranges from 2.16 mA (ss_cold) to 3.27 mA (ff_hot) on the extracted layout, against 2.4 mA for an exact 1:23 ratio plus the 0.1 mA reference. A replica leg or cascode that holds the ratio within 5% is still to be designed, and signoff/pending lists it.

## Noise of the feedback resistor

The kit's res_xhigh_po model has a voltage-dependent body resistance. ngspice 45 turns such a resistor into a behavioural source that carries no noise and no tempco, so only the two heads of R_f (about 90 ohm of its 548 ohm) are noisy in simulation. tests/nf.test measures this: the kit's R_f alone gives 0.16 of 4kTR at 27 C and 0.15 at 85 C.

The noise bench therefore adds the missing Norton current of R_f's body across R_f. A shorted copy of R_f, with the model's sheet resistance and widths, a noisy body and noiseless heads, gives that current, and a unity CCCS places it between rfout and gn. With it, R_f gives 1.000 of 4kTR at both temperatures in tests/nf.test. R_f's body is then 8% of the output noise at tt and 1.8 V on the extracted layout (`signoff run signoff/lna.toml`, noise bench at tt). R_B has the same gap, but its noise reaches the input only through C_p and R_B's 100 kohm, so it is left out. The simulated R_f has no body tempco, as said above, while the real resistor is about 14% lower at 85 C than at 27 C. The gain and S11 at the hot corners carry that error.

## Gate resistance

The kit's BSIM4 cards set rgatemod = 0, so M1 and M2 carry no gate resistance and no gate-resistance noise in simulation. `signoff` extracts with parasitics "c", which gives wiring capacitance and no wire or poly resistance, so the extracted netlist adds none either. The block's NF is therefore optimistic by the noise of the gate resistance.

At L = 0.15 um the kit's generator contacts each finger's gate at one end only, alternating between top and bottom. With the poly sheet of 48.2 ohm per square a finger has R_sh W / 3 L of distributed resistance, and its poly contact adds 152 ohm. The first layout's 5 um fingers gave 687 ohm each, about 14 ohm for M1's 48 and 15 ohm for M2's 46. The 2.5 um fingers give 420 ohm each, about 4.4 ohm for M1's 96 and 4.6 ohm for M2's 92. The distributed part scales with the square of the finger width at the same total width, which is why the fingers were made narrower.

Schematic runs with an ideal resistor in series with each of M1's and M2's gates (`signoff sim signoff/lna.toml noise --schematic --corner ss_hot,tt --at vdd=1.62` on a copy of the netlist) gave these NF values.

| Fingers | Gate resistance of M1 and M2 (ohm) | NF ss_hot, 1.62 V (dB) | NF tt, 1.62 V (dB) |
|---|---|---|---|
| 5 um, R_f l 0.63 um | 0 | 4.28 | 3.50 |
| 5 um, R_f l 0.63 um | 11 | 4.61 | 3.83 |
| 2.5 um, R_f l 0.70 um | 0 | 4.23 | 3.48 |
| 2.5 um, R_f l 0.70 um | 4.5 | 4.36 | 3.61 |

With 4.5 ohm the NF of the taken sizes rises by 0.14 dB, which would put the extracted 4.38 dB at ss_hot and 1.62 V at about 4.52 dB, just over the 4.5 dB row. signoff/pending lists this.

## Noise figure

The noise bench computes F in `.control` as 1 + (N_total - N_source) / (N_source x 290 / T), where N_source is the output noise of the 50 ohm source resistor at the circuit temperature and T is `$temp` in kelvin. tests/nf.test checks it at tt, 85 C and 1.8 V against a second run whose source resistor carries a literal `dtemp=-68.15`, so it sits at 290 K, and F = N_total / N_source. The two agree within 0.05 dB.

## Bias sink in the benches

Every bench draws the 100 uA out of ibias with an nfet mirror of its own (two nfet_01v8 of 10 um by 2 um, fed from an ideal 100 uA source and a separate supply), so the bias pin sees a real compliance and the bench current is not counted in idd. With en low the mirror's output device pulls ibias to ground and carries no current.
