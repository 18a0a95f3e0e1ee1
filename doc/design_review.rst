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
     - open, not built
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
       ``extract-edge-fails`` in tests/extract.test (10 um, G_op 0.0023 mS)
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
