# danfit

danfit sizes the 915 MHz low-noise amplifier of a duty-cycled wake-up receiver on SkyWater SKY130. It is a Tcl tool that drives ngspice 45 in batch to extract the noise parameters and gains of the kit's transistors at their own bias, and the repository also holds the block that the tool sizes: an inductorless current-reuse inverter LNA with resistive shunt feedback, its Magic layout, its ngspice benches and its sign-off.

## Getting started

On a fresh machine, run these two commands from the repository's root:

```
apt-get install -y tcllib gnuplot-nox && make
make test
```

The first installs the Debian packages that the project uses, draws the layout (`make layout`, which writes build/gds/lna.gds) and signs the block off (`make signoff`). The second runs every tcltest file through tests/all.tcl.

The machine must also have ngspice 45, Magic, netgen and KLayout on PATH, and the sky130A kit under `$PDK_ROOT`. The project needs `signoff`, the sign-off tool of this workplace, which runs the kit's DRC and LVS, extracts the layout with Magic's RC extraction (`parasitics = "rc"` in signoff/lna.toml), runs the benches on the extracted netlist at every corner and over 40 mismatch samples, and holds each figure against the specification's table. Only a last line of `SIGNOFF PASS` is signed off. A last line of `SIGNOFF OPEN` means that every item that failed is listed in signoff/pending, and it is not a sign-off.

.ci/run is what CI runs. It installs the packages, checks that the tools are on PATH, runs `make layout`, `make test` and `signoff run signoff/lna.toml`, prints signoff/pending and the time of each step, and fails when the sign-off fails.

## Repository

| Path | Contents |
|---|---|
| cells/lna/ | The block's netlist (lna.spice) and its sizes (sizes.spice) |
| layout/lna/ | Magic Tcl that draws the block from the sizes file |
| benches/lna/ | ngspice benches ac.sp, noise.sp and dc.sp, and run.tcl, through which `signoff` runs ac.sp and noise.sp |
| signoff/ | lna.toml, the locked lna.limits.toml and the pending list |
| tests/ | tcltest files, the runner all.tcl, tests/cases/ for inputs written here |
| doc/ | Design notes of the block and the design review table |

## The block

The design, its sizes and the reasons for them are in doc/lna_design.md. The benches print the figures of the specification's rows.

| Bench | Analyses | Figures |
|---|---|---|
| benches/lna/ac.sp | .ac from 860 to 960 MHz in 10 MHz steps and at 915 MHz, 50 ohm port, 0.2 pF load | ac.s11_max_db, ac.gain_db |
| benches/lna/noise.sp | .noise at 915 MHz, NF referred to a 290 K source | noise.nf_db, noise.rf_share, noise.wire_share |
| benches/lna/dc.sp | Operating point with en high, then with en low | dc.idd_ma, dc.ioff_ua |

ngspice 45 drops the body tempco of the kit's res_xhigh_po, so signoff runs the ac and noise benches as commands through benches/lna/run.tcl. The script copies the netlist into the run folder with the body length of every res_xhigh_po scaled by the body's tempco at the corner's temperature, runs the bench on that copy, and prints the bench's figures. On an RC-extracted netlist it also prints noise.wire_share, the share of the output noise power from the extracted wire resistors (Rw), and writes the share of each net to wire_share.txt in the run folder. The dc bench stays a plain deck, because no DC current flows in R_f or R_B.

signoff/lna.toml adds one row of the block's own to the specification's: noise.wire_share at most 0.05 at tt, which keeps the layout's wiring from eating the NF budget.

While you design, `signoff sim signoff/lna.toml ac --schematic --corner tt` runs one bench on the schematic and prints what it measures.

## Tests and the pending list

`make test` runs tests/all.tcl, which runs each tests/*.test file in its own tclsh and ends with the line `N passed, M failed`. A figure, row, cell or fault that is not met or not built yet is listed in signoff/pending with its reason, and CI prints the list. A failing test may be listed there as `tests:NAME`, and it is then printed as a listed miss and does not fail the run. A listed test that passes fails the run until its row is removed. No release is cut while the list holds a row.
