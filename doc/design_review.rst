Design review
=============

The design review of the plan found the failing cases below before design
work started, and the plan was fixed for each. The table keeps one row
for each finding, with the fix taken and the test or run that covers it. A row
is marked covered only when that test or run exists in the project and runs in
CI. An open row names what is still missing.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 26 22 10

   * - #
     - Failing case
     - Severity
     - Fix taken
     - Test or run
     - Status
   * - 1
     - A 20 uA bias input through a 1:24 mirror gives M1 about 0.5 mA, with
       NF 5.7 dB and S11 -9.9 dB.
     - serious
     - Bias input at 100 uA into a 1:24 pfet mirror (MBp to M2), with the
       reference branch fed from the vdd pin and counted in idd.
     - dc bench at 27 points (rows idd and ioff) in ``signoff run``
     - covered
   * - 2
     - A mirror-biased input gate charges from the bias current alone, so
       the 1 us wake row failed at every corner.
     - serious
     - The nfet gate gn self-biases through R_f. The pfet gate gp takes the
       mirror bias, and S_fc ties gp to the mirror diode during fast-charge.
     - wake bench at 27 points, printing gn and gp at the fall of fc
     - open, no wake bench yet
   * - 3
     - With gp self-biased, the opened fast-charge switch would not fail the
       wake row.
     - serious
     - gp charges through R_B from the fixed mirror node. The opened-switch
       case is simulated at 27 points before its fault entry is written.
     - opened-switch simulation, then the fault entries
     - open, no wake bench yet
   * - 4
     - Halving R_f does not fail S11, and the gain falls 4.4 to 5.2 dB.
     - moderate
     - Both fault entries are written, and the S11 entry is listed if it
       survives.
     - the two R_f fault entries
     - open. Both entries survive with the sizes of size-lna (gain 16.17 dB,
       S11 -15.59 dB on the RC netlist) and are listed in signoff/pending
   * - 5
     - A fixed 0.1 mS floor of the noise grid misses G_op at M1's size and
       at 10 um, and the fit becomes singular.
     - serious
     - Grid scaled by omega C_gg, extended once past an edge minimum, and a
       minimum still on an edge fails with a one-line reason. The fine pass
       is centred on the B_s of least F from a parabola through the coarse
       minimum and its neighbours, and on the least F along that B_s.
     - ``heldout-inside`` in tests/heldout.test (M1), and
       ``extract-small-gop``, ``extract-edge-extended`` and
       ``extract-edge-fails`` in tests/extract.test (10 um in four fingers,
       G_op 0.0022 mS)
     - covered
   * - 6
     - ngspice's ``.sp`` noise parameters leave out flicker noise and refer
       to the circuit temperature, so they cannot check the fit.
     - moderate
     - ``.sp`` values printed for information only. A four-parameter linear
       fit and direct runs at the held-out points check the reference fit.
     - ``extract-small-fits`` in tests/extract.test (the two fits against
       each other), ``heldout-proof`` and ``heldout-linear`` in
       tests/heldout.test (both fits against 12 direct runs)
     - covered
   * - 7
     - A source resistor with ``dtemp={16.85-temper}`` becomes a noiseless
       behavioural source in ngspice 45, so NF is meaningless.
     - moderate
     - The noise bench refers the source's share to 290 K in ``.control``
       with T from ``$temp``, and the source resistor stays a plain resistor.
     - ``nf-literal-dtemp-85c`` in tests/nf.test, within 0.05 dB
     - covered
   * - 8
     - Unilateral gains mislead where K is small (30.8 dB from (2.10)
       against 12.2 dB from (2-3)).
     - moderate
     - U, abs(Gamma_in), abs(Gamma_out) and the exact (2-3) value beside
       every unilateral figure, and no gain for an unstable termination.
     - ``gains-k-below-1`` and ``gains-unstable`` in tests/gains.test (a
       small S matrix with K of -0.363), and ``gainproof-k-below-1`` in
       tests/gainproof.test (M1 at tt, K 0.030, the noise match unstable
       with abs(Gamma_in) 1.03)
     - covered
   * - 9
     - The mismatch reserve does not cover 40 samples of a small mirror.
     - serious
     - Typical current held near 2.6 mA, bias at 100 uA, and more mirror
       area before more current.
     - row idd_mc, 40 samples, in ``signoff run``
     - covered
   * - 10
     - A wake final value taken at the end of the run is not settled at the
       slow cold corner.
     - serious
     - Settled amplitude from a separate run at the enabled operating point,
       and a run not settled by its end fails.
     - wake measurement tests and the wake bench
     - open, no wake bench yet
   * - 11
     - The wake transients break the CI time budget.
     - serious
     - Wake runs of 1.3 us, multi-finger devices drawn as single kit
       devices, and a budget per step that each issue measures.
     - CI step times in each closing note
     - covered for the steps built so far, open for the wake and fault steps
   * - 12
     - With the revised topology the wake row cannot catch the fast-charge
       faults.
     - serious
     - Wake fault entries kept against the wake row and listed if they
       survive, and the block's own settle row with a second entry each.
     - opened-switch and skipped-state simulations at 27 points
     - open, no wake bench yet

A second review of the plan found the cases below by reading it. Each row
gives the case as it held for the plan, the fix taken, and what covers it.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 26 22 10

   * - #
     - Failing case
     - Severity
     - Fix taken
     - Test or run
     - Status
   * - R1
     - The kit's models carry no gate resistance and the capacitance-only
       extraction adds none, so the NF row could pass with the gate-poly
       noise of M1 and M2 left out.
     - serious
     - The block is signed off on Magic's RC extraction, whose gate poly and
       contact resistors are noisy, so noise.nf_db includes them. Every
       finger is contacted at both ends through poly bars with two contact
       rows.
     - ``tests/gate_extraction.test`` (extracted gate resistance of single
       fingers against a hand calculation) and the noise bench on the RC
       netlist in ``signoff run``
     - covered
   * - R2
     - Nothing defines how the sequencer returns to off. A latched wake
       pulse would keep the block on, and a wake treated as a level but
       sent as a pulse would drop en during fast-charge.
     - serious
     - wake is a level held high for the whole on time, and wake low in any
       state returns the sequencer to off at the next clock edge.
     - both cases in the sequencer's Icarus bench
     - open, no sequencer yet (listed in signoff/pending)

A review of the next steps (the NF repair with the mirror correction, the
feedback transform with the HEMT case, and the sizing command) found the
cases below, by reading and by short runs on the schematic netlist.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 26 22 10

   * - #
     - Failing case
     - Severity
     - Fix taken
     - Test or run
     - Status
   * - 13
     - A replica leg or cascode on MBp alone cannot hold the mirror ratio,
       because M2's V_SD lies 0.27 V below MBp's at ss_cold 1.62 V and
       0.35 V above it at ff_hot 1.8 V.
     - serious
     - Both legs cascoded with gates from an en-switched branch, or an
       amplifier loop on MBp's gate, with the ratio defined from pin
       currents.
     - row mirror (dc.mirror_ratio) at 27 points in ``signoff run``
     - covered, both legs cascoded (rows 18 to 24). After RC extraction
       the ratio spans 27.55 to 28.52 over the 27 points
   * - 14
     - Holding the ratio costs ff_hot about 0.8 mA, and the 2.6 mA typical
       cap then leaves its NF at 4.57 dB or more.
     - serious
     - Typical cap of about 3.1 mA from the measured Monte Carlo spread, and
       NF tracked at ss_hot 1.62 V and ff_hot 1.8 and 1.98 V for every
       candidate.
     - rows nf, idd and idd_mc in ``signoff run``
     - covered, after RC extraction NF is 4.14 dB at worst (ss_hot,
       1.62 V), idd 2.93 mA at worst (ff_hot) and idd_mc 3.04 mA at worst
   * - 15
     - The wake run cannot fit the CI budget on an RC netlist of 25,032
       resistors, at about 0.9 s per simulated ns.
     - serious
     - RC netlist of at most 5,000 resistors, MH and C_dd as few wide
       fingers, and a wake bench that drives the tone only while the bias
       settles.
     - the NF repair's netlist size, then the wake bench's time per run
     - open. The layout before the NF repair held 4,872 resistors, and the
       repair's holds 7,432 (listed in signoff/pending). The wake bench is
       not built yet
   * - 16
     - danfit and the project's test decks ran ngspice without
       ``ngbehavior=hsa``, so M1 (96 fingers of 2.5 um) was binned on its
       240 um and carried 2.30 mA where the sign-off's model gives
       1.745 mA at the same bias.
     - serious
     - Every ngspice run of danfit, of the tests and of benches/lna/run.tcl
       starts through ``danfit::session::batch``, which copies the kit's
       spinit into the run folder. kit::checkSize judges W/nf.
     - ``bins-m1-vgs`` and ``bins-m1-sensitive`` in tests/bins.test
       (danfit's V_GS against a plain deck with the kit's spinit, and
       without it), ``bins-finger-off``, ``bins-total-off`` and
       ``bins-one-place`` in the same file
     - covered
   * - 17
     - Halving R_f costs 4.1 to 4.6 dB of gain, so the R_f-halved fault
       fails the gain row only while some corner's gain stays below about
       19 dB.
     - moderate
     - Each NF candidate is checked with R_f halved at its lowest-gain
       corner, the gain is never lowered for the fault, and a surviving
       fault is listed with its figures.
     - the R_f fault entries of the sizing step, and size-lna's ranking,
       which takes the candidate of least gain within 0.01 dB of the best
       NF margin
     - open. With the sizes of size-lna the least gain with R_f halved is
       16.17 dB on the RC netlist (ff_hot, 1.62 V), so the gain entry
       survives and is listed (doc/lna_design.md, "Sizing with danfit
       size-lna")

A review of the bias change of the NF repair (both legs of the mirror
cascoded, with the cascode gate from a follower on the diode node) found the
cases below, by short runs on the schematic netlist of the plan.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 26 22 10

   * - #
     - Failing case
     - Severity
     - Fix taken
     - Test or run
     - Status
   * - 18
     - 5 mV less supply on M2's sources than on MBp's moves the ratio by
       -4.5% at ss_cold and 1.62 V, and 10 mV by -9%.
     - serious
     - MBp's sources on the same vddv strap as M2's centre fingers, and the
       ratio judged on the RC netlist.
     - row mirror (dc.mirror_ratio) at 27 points in ``signoff run``
     - covered, 27.55 to 28.52 after RC extraction
   * - 19
     - When en rises, MC2's gate capacitance lifts vcas by 0.2 V. At the
       cold corners MF is off and R_c of 100 kohm discharges vcas with a
       time constant of about 210 ns, so the supply current is still 4.25%
       above its settled value at 452 ns (ff_cold, 1.62 V), against the 5%
       of the settle row.
     - moderate
     - R_c cut to 25 kohm (l 3.5 um). The same probe then gave 0.83% at
       worst, and MF takes at most about 15 uA (ff_hot, 1.98 V).
     - settle row of the wake bench at 27 points
     - open, no wake bench yet
   * - 20
     - Over 40 mismatch samples at tt and 1.8 V the ratio spans 26.44 to
       29.83 (sigma 3.1%), and five samples lie outside 5%.
     - moderate
     - The ratio row holds the corners, as the requirement names them. The
       spread is recorded in doc/lna_design.md, and idd_mc holds the current
       of every sample.
     - rows mirror (27 points) and idd_mc (40 samples) in ``signoff run``
     - covered
   * - 21
     - With R_f halved the least gain is 16.88 dB (ff_hot, 1.62 V) and S11
       -14.17 dB, so the R_f-halved fault survives both rows.
     - moderate
     - No change of the design. Both entries are written with the sizing
       step and listed with their figures if they survive (finding 17).
     - the two R_f fault entries
     - open. Both entries survive with the sizes of size-lna (gain 16.17 dB,
       S11 -15.59 dB on the RC netlist) and are listed in signoff/pending
   * - 22
     - With M1 cut to a third, NF at ss_hot and 1.62 V is 4.43 dB on the
       schematic, under the row, so the fault is caught only by what the
       extraction adds.
     - moderate
     - The fault is simulated on the RC netlist before its entry is
       written, and listed if it survives.
     - the M1 fault entry
     - covered. With the sizes of size-lna, M1 cut to 56 fingers gives NF
       4.24 dB on the schematic and 4.80 dB on the RC netlist (ss_hot,
       1.62 V), so the entry is caught. Its layout needed the gate feeds
       of the M1 row to follow the row's length
   * - 23
     - The ibias pin sits at 0.44 V at ss_cold and 1.62 V, against 0.53 V
       before the change, so the bias source has less compliance.
     - minor
     - The pin's range (0.44 to 1.19 V) is given in the port table of
       doc/lna_design.md.
     - the port table
     - covered
   * - 24
     - The sizes file still named the mirror 23 to 1.
     - minor
     - Comment corrected to 28 to 1.
     - cells/lna/sizes.spice
     - covered

The review also worked these cases on the schematic and found them met: the
ratio over the 27 points (27.62 to 28.37 with R_c at 100 kohm), saturation
margins of at least 64 mV for M2 and 75 mV for MBp at 1.62 V, a phase margin
of 55 to 60 degrees of the bias loop broken at MBp's gate with 10 fF on the
pin (above 90 degrees with 1 pF, above 120 degrees with fc high), the same
operating point from four of five starting states (the fifth ended at gn of
-5.4 V, an unphysical point of the resistor model), an off current of at most 0.49 nA
with every new device off, the wake row met in 8.6 to 33.7 ns at three
corners, and a noise share of 0.38% from MC2 and 0.001% from MF. It ran no
RC extraction, no wake at all 27 points and no wake over mismatch samples.

A draw of mismatch samples beyond the sign-off's 40 seeds, on the RC
netlist at 9a4f9ec, found the case below.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 26 22 10

   * - #
     - Failing case
     - Severity
     - Fix taken
     - Test or run
     - Status
   * - 25
     - The direct Newton solve of the block's operating point lands outside
       the supplies in 12 of 1,000 mismatch runs (gn at 1213 V or -10.6 V,
       vcas at 660 V, the vdd source taking in up to 28 mA), where the body
       of R_f or R_c is a negative resistance and supplies the power. The
       figures are then gain -27 dB, NF 10.8 dB or idd 0.58 mA, which the
       maximum-only current row passes. Samples 9 and 37 at tt_hot lie within
       the sign-off's seeds, which ran at tt_cold only.
     - serious
     - Every bench includes benches/lna/options.spice (``.options
       noopiter``, gmin stepping from the first iteration) and checks its
       operating point in run.tcl before it gives a figure: every probed net
       within 0.2 V of the supplies, and the vdd source never taking current
       in. Rows idd_mc_hot, gain_mc_hot and nf_mc_hot repeat the mismatch
       rows at tt_hot.
     - tests/guard.test, ``oppoint-without-options`` and
       ``oppoint-with-options`` in tests/oppoint.test (schematic, tt_cold,
       sample 57), the three tt_hot rows in ``signoff run``, and the score of
       1,800 runs in the design notes, "Operating point" (31 outside the
       supplies without the options, none with them)
     - covered

A cost profile of one bench run at 8643160, and the review of the run budget
that followed it, found the cases below. The plan's review gives them as its
findings 19 and 20.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 26 22 10

   * - #
     - Failing case
     - Severity
     - Fix taken
     - Test or run
     - Status
   * - 26
     - The operating point is most of every bench run with the default
       Sparse solver, and the ac bench solved three of them, dc two and
       noise two, so the wake, ip3 and wake-fault entries would take CI past
       60 minutes.
     - serious
     - One solve for each analysis, with the guard reading the operating
       point that the analysis kept (``.options keepopinfo``, the plot op1),
       one ac sweep in 5 MHz steps, and KLU for the ac and dc benches. The
       noise bench keeps Sparse, which ngspice 45 needs for ``.noise``.
     - the ``guard-plot-*`` and ``guard-runner-no-plot`` cases in
       tests/guard.test, ``ac-grid-only`` in tests/benches.test, and the
       KLU against Sparse draw of 863 runs in the design notes, "Run cost"
       (no run voided, every figure within 3.7e-4 dB, 2.3e-8 mA and 0.30%
       of ioff)
     - open. Runs now take 2.09 s (ac), 2.32 s (dc) and 4.14 s (noise)
       against targets of 2, 2 and 3 s, listed in signoff/pending. Plates
       on the supplies did not shorten them
   * - 27
     - The budget's wake run did not add up, make test (394 s) and the fault
       builds were not budgeted, and the table's total passed the 50-minute
       review trigger.
     - serious
     - make test cut by writing the library's corner section in place of
       ``.lib`` (4.1 s to 0.2 s in every ngspice run) and by running the
       test files in parallel. The CI table of the design notes gives each
       step's measured time on two cores and the projected total with the
       wake, ip3 and wake-fault entries at the plan's budgets.
     - ``section-*`` cases in tests/bins.test, ``runner-5.*`` in
       tests/runner.test, and the CI step table in the design notes, "Run
       cost"
     - open for the wake run, whose cost the wake bench measures. make test
       takes 63 s on two cores
