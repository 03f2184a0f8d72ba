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
     - The comparator's reference is VANT (a ladder tap, VCM - 50 mV and
       VCM - 87.5 mV since the core is drawn) during the coarse ramp and VCM
       after it.
     - residue: handover_margin_mv 61.8 mV and fine ramp end 30.9 ns at tt
       (schematic); 70, 46 and 91 mV at tt, ss_cold and ff_hot on the
       extracted core (CI run at commit 3a6446d).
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
     - The core is drawn (layout/revramp_core.tcl) and signed off in its own
       configuration. Its layout key in the models configuration puts the
       extracted core into every bench that takes the core from the cell
       list (convert, residue, noise, powerup, startup) at every corner and
       sample.
     - The case held: the first drawn core decided in 4.30 ns at tt against
       2.34 ns on the schematic, and a residue cycle at ss_cold on it came
       out 135 mV low through a race of S against the summing-switch hold
       (design note 6.1). With the race closed, a detector three times as
       wide and the anticipation and correction steps set for the drawn core
       (design note 6.6), the core decides in 3.60, 4.36 and 3.44 ns and
       every stage bench takes it (CI run at commit 3a6446d).
   * - S2
     - A 13 mV untrimmed offset budget against a trim span of 12 mV; with an
       overshoot growing as the square root of I2, a linear 0.6 to 1.4 DAC
       covers -8.8 to +7.5 mV.
     - medium
     - The 16 codes follow ((15 + code) / 23)^2, 0.43 to 1.70 times nominal I2,
       for nearly equal overshoot steps.
     - Sources bench: 6.44, 15.04 and 25.47 uA at codes 0, 8 and 15 at tt.
       With a comparator offset of 2.1 mV (3 sigma of the 0.7 mV budget) of
       each sign at ss_cold and ff_hot on the extracted core, the trim solved
       codes 4 to 11 and the code error stayed at or below 2.571 LSB
       (design note 8.1).

3. Review of the first circuit
==============================

The first circuit was read device by device once it converted at every
corner, and its conversions were tried at levels and corners that the benches
do not use. The findings below are listed with their failing case, severity,
the fix as built and the run that covers them. Figures name their run: a
`signoff sim` of one bench, on the schematic or on the extracted core, or the
CI run whose figures are in the README.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - Finding
     - Failing case
     - Severity
     - Fix as built
     - Cover and figure
   * - V1
     - Between the eight levels the code error reached +3.1 LSB at tt, with a
       converter gain of +0.45% and a bow of about 1 LSB.
     - high
     - The ladder is 250 kOhm, so its current shortens the DAC span by
       0.04% instead of 0.2%. The residue bench sweeps all three segments
       and showed the cause of the rest: the fine ramp current through the
       2 um PMOS switch to VREFP put the d = +1 segment 4 mV high. The DAC
       switches are now 16, 4 and 4 um. `make sweep` converts 64 levels.
     - residue at tt, schematic: dac_step_error_mv -4.08 before, -0.95
       after (upper step -0.26). CI run at commit bf90dfc: code error 1.714,
       1.000 and 1.429 LSB at tt, ss_cold and ff_hot, dac_step_error_mv
       -0.87, -0.69 and -0.89. The 64-level sweep on the extracted core
       (design note 8.4): worst 1.000, 1.000 and 2.127 LSB at tt, ss_cold
       and ff_hot (0.889 and 0.762 LSB below 1.4 V at tt and ss_cold), so
       the 2 LSB design target holds at tt.
   * - V2
     - Noise 297.1 uV at ff_hot and 249.6 uV at tt against 250 uV.
     - high
     - Preamplifier at four times the current with every device four units
       in parallel, input pair at L = 0.18 um to keep the feedback factor.
     - noise in the CI run at commit bf90dfc, schematic: 195.9, 179.0 and
       235.3 uV at tt, ss_cold and ff_hot; 236.1 uV at ff, 1.7 V, 85 C. On
       the extracted core (CI run at commit 3a6446d) 172.0, 160.3 and
       204.5 uV, within the 212 uV design target.
   * - V3
     - One mismatch sample at 3.286 LSB against 3 LSB.
     - high
     - V1 first. The input pair is four separate unit instances a side, so
       its mismatch averages as it does in the common-centroid layout.
     - CI run at commit bf90dfc, schematic: 1.000, 1.571 and 1.000 LSB in
       the three samples. On the extracted core (CI run at commit 3a6446d)
       2.857, 1.857 and 1.571 LSB, above the 2.5 LSB design target in
       sample 1. With the fingers merged (design note 5.9) each sample draws
       other numbers, and the CI run at commit cec7b7e gave 1.714, 1.000 and
       1.286 LSB, within the design target.
   * - V4
     - One trim code moved the offset by 1.8 to 2.3 LSB against 1.6.
     - medium
     - Not met. With the new preamplifier the step is 1.69, 1.63 and
       1.94 LSB a code at tt, ss_cold and ff_hot (schematic), and the codes
       used span 7 to 11. Sixteen codes at 1 LSB cover 12 LSB once four are
       kept spare, less than the spread of corners and a 3-sigma offset, so
       the step can only fall once the overshoot tracks the correction step
       over corners.
     - convert prints offset_per_code_lsb and trim_code. On the extracted
       core the step is 3.0, 2.75 and 3.5 LSB at tt, ss_cold and ff_hot and
       the codes are 8, 9 and 5 (CI run at commit 3a6446d); listed in
       signoff/pending.
   * - V5
     - The bootstrapped TOV switch saw 1.9 to 2.0 V across its oxide at
       ff_hot, above the 1.95 V at which the kit's models hold.
     - medium
     - Oxide bench of the project's own (row switch_oxide). Gates discharge
       into their bottom plates, and the plates are released three gate
       delays late (design note 4.8); the summing, comparator and DZ plates
       are held until the gate has charged (design note 4.10).
     - oxide, schematic: 2.424, 2.448, 2.469 V before; 1.945, 1.933 and
       2.016 V at tt, ss_cold and ff_hot in the CI run at commit bf90dfc.
       Extracted core: 1.931, 1.939 and 1.993 V (signoff sim of oxide at
       commit d8b6f24), still above 1.95 V at ff_hot, where CMOS gates and
       the kit's own and2_1 overshoot the supply by up to 85 mV. Unmet after
       four recorded attempts; the row carries them as out_of_reach and
       stays in signoff/pending.
   * - V6
     - At 1.9 V and -40 C coarse_headroom_v was none, because the sweep
       stopped at 1.7 V.
     - low
     - The sweep runs to the supply and reports its end when I1 holds all
       the way.
     - sources at ff, 1.9 V, -40 C: 1.707 V; at ss, 1.7 V, 85 C: 1.475 V.
   * - V7
     - The CI run took 61 minutes with 220 s of CPU a conversion.
     - medium
     - The largest time step is 2 ns instead of the 0.5 ns that the print
       step set (17% fewer points, the same code at 0.9 V), residue
       sweep of 11 points on d = 0 and 3 on each other segment, and a powerup
       bench that ends at the first sample (48 s instead of five
       conversions).
     - The CI run at commit bf90dfc took 58 minutes on 8 cores and 415 CPU
       minutes, against 45. With the extracted core the CI run at commit
       3a6446d took 82 minutes and 536 CPU minutes. With the parallel
       fingers of the extracted core merged (design note 5.9) the CI run at
       commit cec7b7e took 62 minutes and 449 CPU minutes; listed in
       signoff/pending.
   * - V8
     - The input bootstrap charged only while INSW was low, so the first
       sample after a long reset was taken with it empty.
     - high
     - INSW is gated by the dok window, so the switch opens early in every
       high half while its capacitor recharges (design note 4.7).
     - powerup at ss_cold, schematic: sample 23.7 mV high and the code
       9.24 LSB off before; 0.001 mV after (row first_sample).
   * - V9
     - A part is trimmed once at room temperature, and the trim codes of one
       process differ by about 3 steps between -40 C and 85 C.
     - high
     - `make trim-room` converts the eight levels at ss_cold and ff_hot with
       the code solved at 27 C on the same process and supply.
     - Extracted core (signoff sim of trim_at_room at commit 5d34d14,
       design note 8.3): codes 8 and 7 solved at 27 C give 3.286 LSB at
       ss_cold and 4.429 LSB at ff_hot, against the 4 LSB design target.
       The overshoot does not track the correction step over temperature at
       the fast corner; no tracking change was tried. Listed in
       signoff/pending.
   * - V10
     - The trim procedure clamped a solved code of 68 to 15 and passed a DAC
       that did not act (-0.0625 LSB a code).
     - medium
     - A slope outside -0.5 to -4 LSB a code (scaled by the trim law for
       other code pairs) and a code outside 0 to 15 are rejected with a
       message and exit status 1; a code of 0 or 15 prints a note.
     - tests/cases/trim_dac_not_acting.txt, trim_steep_step.txt,
       trim_beyond_code_15.txt, trim_below_code_0.txt and
       trim_at_code_15.txt with their pytest cases.

4. Review of the drawn-core revisions
=====================================

The changes that the drawn core needed (the anticipation step, the
correction step, the tester codes, the hold bridge of the summing switch and
the wider detector) were written into the plan and reviewed by a reviewer who
had no part in them and who worked only from the specification and the
changed plan, by hand and without simulation. The review was made after the
changes were built and before the whole sign-off run. Its findings are listed
below with the cover that exists. Figures on the extracted core come from the
CI run at commit 3a6446d, whose timed-out conversions and residue cycles were
completed by hand from the same decks (design note 5.8).

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - Finding
     - Failing case
     - Severity
     - Fix as built
     - Cover and figure
   * - D1
     - One trim code moves the offset by 2.75 to 3.5 LSB, twice the 1.6 mV
       of the plan, so the half-step residual alone is about 1.5 to 1.8 LSB
       and the code-error budget adds up to more than 3 LSB at tt.
     - high
     - None. The trim step stays listed in signoff/pending (trim_step).
     - convert code_error_lsb on the extracted core: 1.000, 1.000 and
       1.857 LSB at tt, ss_cold and ff_hot; 2.857, 1.857 and 1.571 LSB in
       the three samples (limit 3).
   * - D2
     - The noise limit was missed on the first circuit and section 10 gave
       no new estimate.
     - high
     - None needed.
     - noise on the extracted core: 172.0, 160.3 and 204.5 uV at tt,
       ss_cold and ff_hot (limit 250, design target 212).
   * - D3
     - The correction step is a capacitor ratio and does not follow
       temperature, while the overshoot moves by -6% and +24% at ss_cold and
       ff_hot; a part trimmed at 27 C may miss 4 LSB at ff_hot.
     - medium
     - None.
     - make trim-room on the extracted core (design note 8.3): 3.286 LSB at
       ss_cold and 4.429 LSB at ff_hot, so the ff_hot case misses 4 LSB as
       the review expected; listed in signoff/pending (trim_room).
   * - D4
     - The linearity budget of the plan was not rescaled to the 45 mV
       overshoot (I2 times r_o of 90 V, 12 fF of capacitance change on vO).
     - medium
     - None in the plan.
     - residue deviation_mv on the extracted core: 0.073, 0.193 and 0.052 mV at tt, ss_cold
       and ff_hot (limit 1.0).
       The high-code output resistance stays listed (fine_source_rout).
   * - D5
     - At ss_cold with vO near 1.4 V the fine ramp passes the 66.7 ns limit
       only at codes 5 and above by the reviewer's estimate, and the trim
       can still choose lower codes.
     - medium
     - None. The trim does not reject a low code.
     - residue fine_margin_pct at the solved codes: 44.2, 29.0 and 47.9 % at codes 8, 9 and 5
       (limit 20). Residue cycles at ss_cold at low codes (design note
       8.2): 17.5% at code 4 and 8.5% at code 2 near the top of the swing,
       and no fine decision at code 0; listed in signoff/pending
       (low_code_fine_ramp).
       A part that solves a code below 5 at ss_cold is not simulated; listed
       in signoff/pending (low_code_fine_ramp).
   * - D6
     - With tester codes 4 and 12 the slope window and the extrapolation to
       the solved code assume an overshoot proportional to I2.
     - medium
     - The tester codes are 4 and 8, so the solved codes (5 to 9) lie within
       or next to the pair and the window scales by 1.105.
     - tests/test_trim.py; tester records in the CI run at every corner.
   * - D7
     - The hold bridge might keep set A's summing switch closed after the
       input switch opens at the sampling edge of VIN.
     - medium
     - None needed. The bridge is gated by LSMP of the set, which is low in
       cycles 10, 11 and 0 (smp_a = b_active in the sequencer's decode).
     - powerup sample_error_mv 0.024, 0.038 and 0.018 mV at tt, ss_cold and
       ff_hot on the extracted core.
   * - D8
     - The handover margin was shown at one level only.
     - low
     - None needed.
     - residue handover_margin_mv over every point of both sets:
       70, 46 and 91 mV at tt, ss_cold and ff_hot on the extracted core (at least 10 mV by the plan).
   * - D9
     - With tester codes 4 and 12 the untrimmed error is no longer taken at
       the middle code.
     - low
     - The tester codes are 4 and 8; the untrimmed error stays at code 8.
     - convert code_error_untrimmed_lsb: 0.000, 3.000 and 9.000 LSB at tt,
       ss_cold and ff_hot.
   * - D10
     - The wider detector loads the preamplifier and the offset loop was not
       shown again.
     - low
     - None.
     - cmfb phase margin 55.1, 54.5 and 57.6 deg (schematic preamplifier);
       the converted levels at every corner and sample above.

5. Review of the drawn core
===========================

With the core drawn and every transistor row met, the landed netlists, the
trim procedure, the noise bench and the oxide bench's waveforms were read
again, and DC levels that the benches do not use were converted on the
extracted core. The plan for the model, the logic and the flow was read
before any of it was built (X6 to X9). The findings are listed below with
the cover that exists. Figures name the run that made them.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - Finding
     - Failing case
     - Severity
     - Fix as built
     - Cover and figure
   * - X1
     - A line through the offsets at codes 4 and 8 kept code 7 at ss, 1.7 V,
       85 C with high R and C (+2.4 LSB) where code 8 leaves -1.75 LSB, and
       the tt record raised by 8 LSB was solved to code 11, past the pair.
     - medium
     - The tester takes the trim in two steps: the zero of the DAC's square
       law through codes 4 and 8 names the nearest code and its neighbour
       across the zero, both levels are converted there, and the code with
       the smaller measured offset is kept (design note 9.2). A third tester
       code with a parabola was tried first and still kept code 7. Record
       format 2 holds the second step, and a record without it is rejected.
     - tests/cases/trim_line_kept_worse_neighbour.txt keeps code 8 (+2.25
       LSB measured at code 7). tests/cases/trim_line_past_pair.txt asks for
       codes 10 and 11 and keeps 11: the part measures +3.75 and +0.25 LSB
       there, so the line's code was the better one in that case and the
       square law's estimate of about -2.3 LSB at code 11 did not hold.
       convert, CI run at commit 24a60c6: trim codes 8, 9 and 6 at tt,
       ss_cold and ff_hot (code 5 was kept at ff_hot before), residual
       offset 0.667, 0.500 and -0.167 LSB, code error 1.000 LSB at every
       corner (1.857 at ff_hot before) and 1.714, 1.000 and 1.286 LSB in the
       samples.
   * - X2
     - The noise estimate left out the noise that the offset loop freezes on
       its hold capacitor when CRST opens, about 39 uV at VC at ff_hot.
     - low
     - A closed-loop .noise at HOLD while CRST is high, integrated from
       1/(2 T_s) up, referred to VC through the DC gains from HOLD and from
       VC that the bench measures, printed as offset_hold_vc_uv and added
       with the per-cycle weight. HOLD is now held at its loop value in the
       open-loop run too (it had drifted by about 45 mV).
     - noise: offset_hold_vc_uv 36.9 and 41.9 uV, input_noise_uv 181.8 and
       216.4 uV at tt and ff_hot (signoff sim of noise, extracted core,
       cells of commit 644c752), against 172.1 and 204.5 uV without the
       term. CI run at commit 24a60c6: 36.9, 35.0 and 41.9 uV, and 181.8,
       169.0 and 216.4 uV at tt, ss_cold and ff_hot.
   * - X3
     - One trim code moves the offset by 2.6 to 4 LSB, and a part trimmed at
       27 C misses 4 LSB at ff_hot.
     - medium
     - None yet. The DAC law and the overshoot's tracking over temperature
       change the I1/I2 ratio and the bias, an architecture change to be
       reviewed once the specification is complete.
     - Listed in signoff/pending (trim_step, trim_room).
   * - X4
     - The switch_oxide records blamed CMOS gate edges and the kit's and2_1.
     - low
     - The oxide bench prints the longest time any device stays above
       1.95 V (crossings interpolated) and the worst devices with peak, time
       and duration. The attempt records and design note 4.10 name the
       device that sets the figure: set B's summing-dummy bootstrap pair
       (xm_sumd_tc V_GD, xm_sumd_tg V_DS), whose gate is pulled to VSS about
       0.3 ns before its plate leaves VREFN. The row is unchanged.
     - tests/test_oxide.py; oxide at ff_hot 1.9927 V for 0.219 ns (74 of
       206 devices briefly over), tt 1.9309 V and ss_cold 1.9391 V with no
       time above (signoff sim of oxide, extracted core, cells of commit
       644c752).
   * - X5
     - Above the range a coarse decision late in the low half is read as
       d = -1, so an input a little above 1.4 V can read as low as 767.
     - high
     - The sub-ADC gives READY once both latches have resolved, and its
       outputs read high until then. A latch in the switch driver holds Q1
       from the fall of delay tap 2 (23.6, 28.9 and 39.5 ns into the low half
       at ff_hot, tt and ss_cold) as EARLY. The sequencer takes d from DH and DL when READY is
       high, and otherwise -1 if EARLY is high and +1 if not (design note
       1.4). The review's own fix, a strobe in every low half read after the
       edge, needs the sequencer to read later than the rising edge, so a
       different rule was built and reviewed in section 6.
     - overrange at every corner: 0 wrong decisions in 12 cycles each, with
       3, 4 and 3 coarse decisions in the last 15 ns at ss_cold, tt and
       ff_hot; read through Q1 and Q2 as before, the cycles at 1.352714 V
       (ss_cold) and 1.404429 V (tt) give d = -1 (signoff sim of overrange,
       extracted core, cells of commit db17c3e). CI run at commit da09874,
       with EARLY in a latch: 0 wrong decisions at every corner, with 4, 3
       and 3 coarse decisions in the last 15 ns at tt, ss_cold and ff_hot.
       make overrange at cells of commit cc89390: every level from 1.400 to
       1.460 V reads 1023 at ss_cold and ff_hot (design note 1.4). The logic
       bench's timing section.
   * - X6
     - The planned model fits and the trim's extra conversions do not fit
       the CI time.
     - high
     - The model fit is a fixed set of 12 residue cycles, one sub-ADC
       staircase and one summing-node step, run in the first wave beside the
       tester conversions, and one cycle at the trim code beside the levels;
       convert fits at the three corners only. The trim's second step adds
       two to four conversions a run (two where code 4 or 8 is one of the
       pair) in a short wave of its own, because the codes to convert are
       known only from the first.
     - CI run at commit 24a60c6: 94.7 minutes and 706 CPU minutes, against
       62 minutes and 449 CPU minutes at commit cec7b7e; convert 449 and
       residue 154 CPU minutes, the model bench 26 and its fault about 27.
       The README gives each bench. The 45 minute target stays listed in
       signoff/pending (ci_time).
   * - X7
     - Half the correction capacitor is absorbed by the trim or rejects the
       part, and a per-cycle offset leaves SNDR unmoved.
     - medium
     - The planted model fault draws C2 about 3% small in both sets (a gain
       near 2.03 in every residue), which no trim code corrects.
     - [[fault]] tests/faults/c2_drawn_small.patch, caught on spec:sndr
       at 46.34, 46.24 and 46.25 dB at tt, ss_cold and ff_hot (CI run at
       commit 24a60c6), against 59.41, 59.59 and 58.67 dB without it.
   * - X8
     - A sine defined in time is 2 to 4 ppm off its bin on the 1 ps grid.
     - medium
     - The model's input is computed from the conversion index, and the
       model bench first converts the same sine on an ideal stage through
       the same sequencer and stops unless it gives 60.96 dB within 0.3 dB.
     - tests/test_spectrum.py, tests/test_model.py; model ideal_sndr_db
       60.96 dB at every corner (CI run at commit 24a60c6).
   * - X9
     - The model's offset taken from VO at S misses what the next cycle
       starts from.
     - medium
     - Offset, gain and DAC levels come from the charge that the sampling
       set holds, read at the end of the low half through the summing
       node's measured share of VO (design note 9.1). At tt the held sample
       lies 0.48 to 0.56 mV above VO at S, not below it.
     - convert prints model_diff_lsb and the model's offsets beside the
       tester record's: 1, 2 and 1 LSB at tt, ss_cold and ff_hot (CI run at
       commit 24a60c6). The model also needed the overshoot at the trim
       code itself (design note 9.3); at ss_cold it still reads about
       1.5 LSB low for a cause not found.
   * - X10
     - The README's first command runs the core's schematic, which reads
       0.9 V as 526.
     - medium
     - `make convert LEVEL=0.9` builds the layout and runs the production
       trim and then the level through `signoff sim` on the extracted core
       (benches/studies.toml, bench convert), and prints the trim code, the
       code, the ideal code, the error and the CPU minutes. The README's
       results name the view of each bench.
     - `make convert LEVEL=0.9` on a fresh clone with an empty HOME: 0.9 V
       reads 512 at trim code 8 at commit db17c3e and 513 at commit cc89390,
       against 512, from 7 conversions and 32.7 and 35.0 CPU minutes, 19
       minutes of wall time each with the layout on a loaded machine.

6. Review of the time-out rule
==============================

The repair of X5 changes the plan's rule for a residue cycle whose decision
comes late or never (sections 2 and 4 of the plan). The change was first built
and run on the overrange bench at the three corners, and then reviewed by a
reviewer who had no part in it and who read only the specification and the
changed plan, without simulations. The findings are listed below. T1 changed
the design; the others are answered by what the design already does or stay
open.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - Finding
     - Failing case
     - Severity
     - Fix as built
     - Cover and figure
   * - T1
     - READY and DH or DL reach the sequencer's flip-flops through
       different paths. A fine decision that ends within a gate delay of the
       rising edge can be taken with READY high and DH and DL still at their
       reset value, which then decoded as d = -1, so an input above the
       range reads 767.
     - high
     - DH and DL are now taken from the reference side of each latch, so
       they read high while the latch is precharged and high again when VO
       lies above its tap. Above the range DH and DL never move, so READY,
       metastable or not, selects between two decisions that are both +1.
       In range every fine decision comes by 66.7 ns (fine_ramp_margin) and
       READY about 3 ns later, and below the range the fine decision never
       comes.
     - overrange at every corner: DH = DL = 1 at the edge in every cycle
       without READY, 0 wrong decisions (signoff sim of overrange, extracted
       core, cells of commit db17c3e). The logic bench drives the latches
       high while precharged.
   * - T2
     - A trim code with a weak fine ramp (code 0 at ss_cold) can leave an
       in-range cycle without READY, and EARLY then gives -1 to a target near
       the top.
     - medium
     - None. The trim solves codes 6 to 9 at the corners and in the
       samples. The former rule failed the same cycles.
     - Listed in signoff/pending (low_code_fine_ramp).
   * - T3
     - Far below the range Q1 must set as soon as the low half starts, or
       EARLY reads low and the code reads 255 in place of 0.
     - medium
     - The phase latch sets Q1 on the level of the comparator's output
       while ACTIVE is high, with no edge needed (SET1B is a NAND of ACTIVE
       and CMP).
     - convert: 0.35 V at trim code 0 must read 0 at every corner
       (beyond_below).
   * - T4
     - No test in CI drives the new path; a swapped EARLY could pass.
     - medium
     - The overrange bench at every corner, the logic bench's time-out and
       timing sections, and the beyond-range conversions.
     - overrange, logic and convert in the sign-off run.
   * - T5
     - The plan does not say how d1 of cycle 0, reset and the first cycle
       are taken under the new rule.
     - medium
     - The sequencer reads READY and EARLY only in cycles 1 to 9, takes d1
       from DH and DL, and starts at cycle 10 after reset. The sub-ADC is
       precharged in every high half from a tap after the edge. EARLY is
       sampled again in every low half before the sequencer reads it.
     - The logic bench's reset and mid-conversion reset sections.
   * - T6
     - The tap that closes the EARLY latch is an analog timer that the plan does
       not list.
     - low
     - Tap 2 is the existing RC delay on res_high_po and MIM that already
       ends the comparator's auto-zero. It falls 23.6 to 39.5 ns into the
       low half. Below the range Q1 sets within the comparator's decision
       time, and above the range a cycle times out only after a coarse
       decision later than 75 ns.
     - overrange prints the tap's time at each corner. Mismatch of the tap
       is not simulated.
   * - T7
     - The EARLY flip-flop loads Q1 in the drawn core and its clock may
       disturb the fine decision.
     - low
     - Q1 drives the latch's D input in place of the sequencer's input
       buffer, a load of the same size, so the core is not redrawn. The
       latch sits in the switch driver beside the other tap gates.
     - residue, with fine margin and handover at every corner in the
       sign-off run.
   * - T8
     - The flow checks nothing at the analog interface.
     - low
     - The flow's SDC sets the input delays of DH, DL, EARLY and READY and
       the output delays of the switch controls from the driver's taps.
     - flow.
