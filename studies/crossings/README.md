# Corner crossings of the LNA

The sign-off corners move the transistors and the temperature, and `signoff` gives every one of them the kit's typical resistors and capacitors (parameters_res_nom, parameters_cap_nom and res_typical__cap_typical in each run's header.spice). The crossings study runs the ac, noise and dc benches once, outside CI, where the ranges pull against each other. Slow and cold (ss_cold) and fast and hot at low supply (ff_hot at 1.62 V) are sign-off points already and are run from signoff/lna.toml. Passives against transistors are four extra corners in crossings.toml, which includes signoff/lna.toml unchanged. These have res and cap high with ff, and low with ss, at -40 and 85 C. Every corner is run at 1.62, 1.8 and 1.98 V.

## Running the study

Each corner and supply is one `signoff sim` call of its own, so that the verdict that `signoff` prints for a row belongs to that point alone. The mismatch rows are left out with `--samples 0`. Each call writes its folder and a log beside it:

```
for corner in ff_passives_high_cold ff_passives_high_hot ss_passives_low_cold ss_passives_low_hot; do
    for vdd in 1.62 1.8 1.98; do
        signoff sim -j 4 --out /work/wk/crossings/${corner}_vdd_$vdd studies/crossings/crossings.toml \
            ac noise dc --corner $corner --samples 0 --at vdd=$vdd > /work/wk/crossings/${corner}_vdd_$vdd.log 2>&1
    done
done
for corner in ss_cold ff_hot; do
    for vdd in 1.62 1.8 1.98; do
        signoff sim -j 4 --out /work/wk/crossings_base/${corner}_vdd_$vdd signoff/lna.toml \
            ac noise dc --corner $corner --samples 0 --at vdd=$vdd > /work/wk/crossings_base/${corner}_vdd_$vdd.log 2>&1
    done
done
```

The table below was then written by studies/crossings/table.tcl:

```
tclsh studies/crossings/table.tcl /work/wk/crossings_base/{ss_cold,ff_hot}_vdd_{1.62,1.8,1.98} \
    /work/wk/crossings/{ff_passives_high,ss_passives_low}_{cold,hot}_vdd_{1.62,1.8,1.98}
```

The script takes the figures from each folder's spec/values.csv, the corner, process, passives, temperature and supply from the ac run's header.spice, and the verdicts from the `row` lines of the log. The last column names the binding rows (s11, gain, nf, idd, ioff and mirror) that `signoff` reported as missed at that point. The idd row is counted at 1.8 V only, because the specification judges the supply current at the nominal supply. The wire_share row binds at tt only and is printed here for information. A missing file, a garbled line or a row without a figure or verdict stops the script with an error.

## Results

The runs were made at commit 2872cf1 on 2026-12-24, on the RC-extracted netlist that `signoff` builds.

Written by studies/crossings/table.tcl from the runs' values.csv files and printed verdicts.

| Corner | Process | Res / cap | Temp (C) | vdd (V) | s11_max_db | gain_db | nf_db | idd_ma | ioff_ua | mirror_ratio | wire_share | Binding rows |
|---|---|---|---|---|---|---|---|---|---|---|---|---|
| ss_cold | ss | typical / typical | -40 | 1.62 | -12.25 | 21.50 | 2.42 | 2.760 | 5.30e-05 | 27.58 | 0.0374 | all held |
| ss_cold | ss | typical / typical | -40 | 1.8 | -12.96 | 21.75 | 2.34 | 2.826 | 6.00e-05 | 27.75 | 0.0372 | all held |
| ss_cold | ss | typical / typical | -40 | 1.98 | -13.23 | 21.85 | 2.32 | 2.870 | 6.80e-05 | 27.88 | 0.0371 | all held |
| ff_hot | ff | typical / typical | 85 | 1.62 | -12.12 | 19.38 | 3.96 | 2.885 | 4.90e-04 | 28.05 | 0.0350 | all held |
| ff_hot | ff | typical / typical | 85 | 1.8 | -12.40 | 19.49 | 3.92 | 2.936 | 5.46e-04 | 28.30 | 0.0349 | all held |
| ff_hot | ff | typical / typical | 85 | 1.98 | -12.58 | 19.57 | 3.89 | 2.984 | 6.18e-04 | 28.58 | 0.0349 | all held |
| ff_passives_high_cold | ff | high / high | -40 | 1.62 | -10.77 | 21.69 | 2.21 | 2.802 | 5.48e-05 | 27.62 | 0.0367 | all held |
| ff_passives_high_cold | ff | high / high | -40 | 1.8 | -10.94 | 21.81 | 2.18 | 2.862 | 6.21e-05 | 27.86 | 0.0365 | all held |
| ff_passives_high_cold | ff | high / high | -40 | 1.98 | -11.03 | 21.88 | 2.16 | 2.911 | 7.07e-05 | 28.09 | 0.0364 | all held |
| ff_passives_high_hot | ff | high / high | 85 | 1.62 | -11.10 | 19.86 | 3.82 | 2.885 | 4.90e-04 | 28.04 | 0.0343 | all held |
| ff_passives_high_hot | ff | high / high | 85 | 1.8 | -11.36 | 19.98 | 3.78 | 2.934 | 5.46e-04 | 28.29 | 0.0342 | all held |
| ff_passives_high_hot | ff | high / high | 85 | 1.98 | -11.53 | 20.06 | 3.75 | 2.980 | 6.18e-04 | 28.55 | 0.0341 | all held |
| ss_passives_low_cold | ss | low / low | -40 | 1.62 | -13.70 | 20.99 | 2.53 | 2.760 | 5.30e-05 | 27.58 | 0.0382 | all held |
| ss_passives_low_cold | ss | low / low | -40 | 1.8 | -14.51 | 21.23 | 2.46 | 2.826 | 6.00e-05 | 27.75 | 0.0379 | all held |
| ss_passives_low_cold | ss | low / low | -40 | 1.98 | -14.78 | 21.32 | 2.43 | 2.870 | 6.80e-05 | 27.89 | 0.0379 | all held |
| ss_passives_low_hot | ss | low / low | 85 | 1.62 | -15.35 | 19.35 | 4.23 | 2.837 | 1.29e-04 | 27.84 | 0.0362 | all held |
| ss_passives_low_hot | ss | low / low | 85 | 1.8 | -16.05 | 19.50 | 4.18 | 2.885 | 1.45e-04 | 28.01 | 0.0361 | all held |
| ss_passives_low_hot | ss | low / low | 85 | 1.98 | -16.48 | 19.58 | 4.15 | 2.924 | 1.75e-04 | 28.17 | 0.0361 | all held |

Every run finished, and every binding row held at all 18 points. The smallest margins are at the two new ends of the passives. With res and cap high at ff and -40 C, S11 comes to -10.77 dB at 1.62 V, 0.77 dB inside the limit. With res and cap low at ss and 85 C, NF comes to 4.23 dB at 1.62 V, 0.27 dB inside the limit, and the gain falls to its least value of 19.35 dB. Low passives move S11 the other way, down to -16.48 dB. The supply current, the off current and the mirror ratio hardly depend on the passives (ss_cold and ss_passives_low_cold agree within 0.001 mA and 0.01 in the ratio). The NF stretch row of 3.5 dB, which gates nothing, is missed at ff_hot, ff_passives_high_hot and ss_passives_low_hot at every supply.

Each `signoff sim` call extracts the layout again, and the extracted netlists of two calls can differ slightly (295 or 298 capacitors, with other node names). The same points were also run with all supplies of a corner in one call (one call for each base corner, and one for the four crossing corners together). Their S11, gain and NF lay within 0.0006 dB of the table, and the other figures within 0.03%.

The wake bench is not part of commit 2872cf1, so its crossings are not in this table. They are run separately and added when the bench exists.
