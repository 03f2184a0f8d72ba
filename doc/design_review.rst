.. ----------------------------------------------------------------------------
.. design_review.rst  review findings against the plan, with their cover
.. ----------------------------------------------------------------------------

=====================
revramp design review
=====================

1. Review
=========

The plan was reviewed before design work by reviewers who had no part in it
and who worked only from the requirements and the plan. They worked concrete
cases through it by hand and reported only faults that they could show. A
second reading of the plan added two cases (S1 and S2). The table below holds
each fault with its failing case, its severity, the fix as built, and the bench
or test that covers it. Figures are schematic, from the run named in the last
column.

2. Findings
===========

The findings and their state are listed in the following table.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - Finding
     - Failing case
     - Severity
     - Fix as built
     - Cover and figure at tt
   * - R1
     - A 65 mV fine overshoot with I2 from 0.5 to 1.5 times gave 4.3 mV per
       trim code, so half a step alone cost 2.2 LSB.
     - high
     - Fine overshoot near 40 mV, and the trim law
       I2 = I2(8) ((15 + code) / 23)^2 (0.43 to 1.70 times), which moves the
       overshoot in nearly equal steps.
     - convert prints trim_code and the offset per code: 7 and 2.0 LSB per
       code at tt, above the 1.6 mV (1.6 LSB) step of the budget. Open: the
       step is listed in signoff/pending.
   * - R2
     - A strong-inversion beta multiplier spread the ramp currents 0.45 to 2
       times over corners, so the ss_cold coarse ramp left 9 to 17% margin.
     - high
     - Weak-inversion beta multiplier on res_high_po; the preamplifier runs in
       weak inversion from the same reference.
     - sources: I1 = 120.6 uA at tt, 86.8 uA at ss_cold, 162.6 uA at ff_hot
       (0.72 and 1.35 times); I1/I2 = 7.99 to 8.05. residue fine_margin_pct
       62.9% at tt.
   * - R3
     - The comparator input carried charge from one capacitor set to the other
       and the stage gain fell to about 1.92.
     - high
     - The driver disconnects the comparator at the rising edge, resets its
       input to VCM (and cancels its offset) from 2.5 to about 22 ns, connects
       the set that sampled, and only then throws the DAC switches and closes
       the preset.
     - residue: gain 1.9993 on both sets, gain_difference_lsb 0.002.
   * - R4
     - Without the coarse anticipation, and with the trimmed I2 of ss_cold,
       the low half ran to 66.9 to 69 ns.
     - medium
     - The comparator's reference is VANT (VCM - 50 mV, a ladder tap) during
       the coarse ramp and VCM after it.
     - residue: handover_margin_mv 61.8 mV and fine ramp end 30.9 ns at tt.
   * - R5
     - At 1.41 V the residue grew out of range, the coarse phase never ended,
       and a forced S on the capture edge gave codes of 992 to 1022.
     - medium
     - The rising edge ends any unfinished phase and opens S; the sequencer
       reads the phase latch (Q1, Q2) at that edge and takes d = +1 (coarse
       never ended) or -1 (fine never ended); the preset waits for the
       driver's window; CODE cannot leave 0 to 1023.
     - convert: 1.40 V reads 1023; 0.35 V reads 0 and 1.45 V reads 1023
       (rows beyond_below and beyond_above of the project's own
       configuration, at most 0 codes at every corner and sample).
   * - R6
     - The noise allowance assumed a feedback factor of 0.44 and left out the
       flicker noise common to all cycles; the estimate reached 264 to 267 uV.
     - medium
     - The noise bench takes the feedback factor from a transient of the
       sized stage and counts the folded flicker term with weight one.
     - noise: feedback factor 0.427, comparator 163.6 uV at VC, input 249.6 uV
       at tt; 297.1 uV at ff_hot is over the limit and listed in
       signoff/pending.
   * - R7
     - Quantization of CODE = floor((D + 1024) / 2) and a 1.0 mV residue bow
       took the code error to 3.2 LSB.
     - medium
     - Quantization budgeted at 0.75 LSB and a 0.5 mV target for the residue
       deviation.
     - residue deviation_mv 0.060 mV; convert code_error_lsb 2.29 LSB at tt.
   * - R8
     - About 300 MOSFETs at reltol 1e-4 cost 2 to 3 minutes a conversion, and
       the whole sign-off would not fit its time.
     - medium
     - Each conversion is its own single-threaded ngspice run, run in
       parallel; residue points are single cycles; KLU and xtrtol=7.
     - convert cpu_s_per_conversion 220 s at tt in the CI run of
       2026-12-20 (about 670 transistors with the switch drivers); that run
       took 61 minutes on 8 cores, against an aim of 30.
   * - S1
     - Residue, noise and model figures that the specification asks of the
       extracted stage are judged on the schematic; a layout that lengthens
       t_i from 3 to 4 ns would pass.
     - high
     - Every bench that measures the stage (convert, residue, noise, and the
       model's block runs when they exist) takes the core through the
       configuration's cell list, so the core's layout key switches them all
       to its extracted netlist at every corner.
     - Not built yet: the core is not drawn. Listed in signoff/pending.
   * - S2
     - A 13 mV untrimmed offset budget against a trim span of 12 mV; with an
       overshoot growing as the square root of I2, a linear 0.6 to 1.4 DAC
       covers -8.8 to +7.5 mV.
     - medium
     - The 16 codes follow ((15 + code) / 23)^2, 0.43 to 1.70 times nominal I2,
       for nearly equal overshoot steps.
     - Sources bench: 6.44, 15.04 and 25.47 uA at codes 0, 8 and 15 at tt.
       The run with a 3-sigma comparator offset of each sign at ss_cold and
       ff_hot is not done yet and is listed in signoff/pending.
