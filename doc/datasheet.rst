.. ----------------------------------------------------------------------------
.. datasheet.rst  revramp 10-bit cyclic ADC macro datasheet
.. ----------------------------------------------------------------------------

=============================================
revramp, 10-bit 500 kS/s cyclic ADC on SKY130
=============================================

1. Description
==============

revramp is a 10-bit, 500 kS/s cyclic ADC hard macro on the sky130A PDK for the
housekeeping and sensor inputs of a microcontroller. It converts a
single-ended input from 0.4 V to 1.4 V against external references, from a
6 MHz clock, with 12 clock cycles a conversion. One 1.5-bit residue stage is
used in every cycle. Its residue amplifier is comparator-based
switched-capacitor (CBSC): a threshold comparator with a band-limiting
preamplifier and two ramp currents take the place of an op-amp. The coarse
PMOS current I1 charges the output until the comparator trips, and the fine
NMOS current I2 brings it back until the comparator trips again. The fine
overshoot is cancelled by a fixed correction step, and a 4-bit production
trim of I2 matches the overshoot to that step.

The macro contains the blocks shown in the following diagram.

::

  VIN --[input switch]--+
                        v
  VREFP VCM VREFN --> cap set A <--> VO (stage output) <-- I1 coarse ramp (PMOS cascode)
                      cap set B <--+   |   ^             I2 fine ramp (NMOS, 4-bit trim) <-- TRIM[3:0]
                          | VX         |   +-- preset switch to VSS
                          v            v
                   comparator       sub-ADC (two latches on a res_high_po ladder)
        (preamplifier and CMFB,        | DH, DL, READY
         threshold stage,              v
         phase latch E1 E2 S) ----> sequencer, cycle count, redundancy correction
  CLK, RST_N --------------------->  (SystemVerilog on sky130_fd_sc_hd) --> CODE[9:0], VALID
  bias (weak-inversion beta multiplier with start-up) --> every block

The comparator and both ramp sources form the core, which is drawn in Magic
and extracted. The capacitor sets, sub-ADC, ladder, bias, switches and switch
drivers are transistor-level schematics on the PDK's devices, and the
sequencer is synthesised onto sky130_fd_sc_hd.

2. Pins
=======

The macro has the pins in the following table.

.. list-table::
   :header-rows: 1
   :widths: 18 14 68

   * - Pin
     - Direction
     - Function
   * - VDD, VSS
     - supply
     - 1.7 V to 1.9 V, ground
   * - VIN
     - analog input
     - 0.4 V to 1.4 V, single-ended, tracked from cycle 10 to the falling
       edge of cycle 0
   * - VREFP, VCM, VREFN
     - analog input
     - 1.4 V, 0.9 V and 0.4 V
   * - CLK
     - input
     - 6 MHz, 50% duty cycle
   * - RST_N
     - input
     - asynchronous reset, active low
   * - TRIM[3:0]
     - input
     - I2 trim code from the production trim, static
   * - CODE[9:0]
     - output
     - result, held from VALID until the next VALID
   * - VALID
     - output
     - high for one clock period when a new CODE is out

3. Operating conditions
=======================

The macro is specified over the conditions in the following table. Every
figure of section 4 is simulated at the three corners named there.

.. list-table::
   :header-rows: 1
   :widths: 40 30 30

   * - Condition
     - Range
     - Corners simulated
   * - Supply VDD
     - 1.7 V to 1.9 V
     - 1.8 V (tt), 1.7 V (ss_cold), 1.9 V (ff_hot)
   * - Temperature
     - -40 C to 85 C
     - 27 C (tt), -40 C (ss_cold), 85 C (ff_hot)
   * - Process, resistors and capacitors
     - PDK corners
     - tt; ss with high R and C; ff with low R and C
   * - Input VIN
     - 0.4 V to 1.4 V (below reads 0, above reads 1023)
     -
   * - Clock
     - 6 MHz, 50% duty cycle, 12 cycles a conversion
     -
   * - Trim code
     - 0 to 15, set once from the production trim
     -

Mismatch is simulated in three fixed-seed samples at tt for the code error.

4. Characteristics
==================

Each row of the specification and each of the project's own rows is listed
with its figure at every corner. The source column names what the bench
simulates: extracted means the drawn core, extracted with its parallel fingers
merged, with every other block from its schematic; schematic means every block
from its schematic; model means the real-number model of section 9, with
parameters fitted at the same corner from residue cycles of the extracted
stage. The PDK's logic cells inside the stage (switch drivers, sub-ADC) are
taken from the PDK's cell netlists, which carry no junction areas or wiring,
and each conversion of the convert bench is the first after the operating
point. The code error, the trim code and the error before trim were not
measured on conversions after the first or with those cells' junction areas
and wiring. The input-referred noise is an estimate from .noise, because
ngspice has no periodic noise analysis and its devices are silent in
transient.

.. include:: characteristics.rst

5. Curves
=========

Each curve is drawn by doc/plots.py from the outputs of the run named in its
title. The code error after trim is taken against the ideal line at each
corner by `make sweep LEVELS=12`, which trims the part as the tester does and
then converts 12 evenly spaced levels at the trim code (cells of commit
db17c3e, with EARLY still a flip-flop, which no level of the range uses).

.. image:: code_error.png

The residue of set A at d = 0 over the output swing, with its best-fit line
and the deviation from it, comes from the residue bench at tt of the CI run
at commit da09874.

.. image:: residue.png

The spectrum of a -1 dBFS coherent sine of 4096 conversions on the model at
ff_hot, the corner with the lowest SNDR, comes from the model bench of the
same run.

.. image:: spectrum.png

The drawn core, 77344 um2 by the sign-off run's count, is rendered from its
GDS by layout/revramp_core_png.py.

.. image:: revramp_core_layout.png

6. Timing
=========

A conversion takes 12 periods of CLK. The input is tracked on capacitor set A
from cycle 10 and sampled at the falling edge of cycle 0, where the sub-ADC
takes the first decision. Cycles 1 to 9 each transfer one residue and take one
decision, on sets A and B in turn, and the sequencer sums the ten decisions
with the redundancy correction CODE = floor((D + 1024) / 2), where
D = sum of d_i 2^(10-i). CODE and VALID change at the rising edge that ends
cycle 9, 9.5 periods (1.58 us) after the sampling edge, and VALID stays high
for one period. The next input is already being tracked then, so a conversion
ends every 12 periods.

Each period has the phases in the following table.

.. list-table::
   :header-rows: 1
   :widths: 25 75

   * - Phase
     - Action
   * - High half
     - The sequencer takes the previous decision at the rising edge. The
       comparator is reset and its offset sampled, the DAC switches of the
       next active set are thrown, and VO is preset to VSS.
   * - Low half, coarse
     - I1 ramps VO up until the comparator trips at the coarse threshold.
   * - Low half, fine
     - I2 ramps VO down until the comparator trips again. The sampling set
       opens its summing switch (S), and S strobes the sub-ADC.
   * - Rising edge
     - The sequencer reads DH, DL, READY and EARLY.

A normal cycle ends its fine ramp by 66.7 ns into the 83.3 ns low half, and
the sub-ADC raises READY about 3 ns later. Without READY at the edge the cycle
has timed out, which happens only for inputs at or beyond the ends of the
range. The sequencer then takes d = -1 if EARLY is high (Q1 sampled at a delay
tap 24 to 40 ns into the low half, so the coarse decision came at once) and
d = +1 otherwise. The sub-ADC's outputs read high until its latches resolve,
so a fine decision that comes within a gate delay of the edge above the range
also reads +1.

RST_N is asynchronous. While it is low the sequencer holds cycle 10, with the
input tracked and every set idle, and VALID low. The first VALID comes at the
twelfth rising edge after RST_N rises. The first conversion after the supply
comes up reads low, outside the code-error rows at the typical corner, and is
to be discarded. A reset in the middle of a conversion abandons it, and the
next conversion is correct.

7. Power
========

The supply and reference power at 500 kS/s is simulated at tt over one
conversion with the sequencer synthesised onto kit gates and every analog
block on transistors, the core extracted (power in section 4). The fine-source
bias current (IBFIN), which the start-up row times, settles within that row's
time after the supply ramp, and the first sample after a held reset, with
every bootstrap capacitor empty, lies within half an LSB of VIN.

8. Production trim
==================

The offset of the residue stage is the fine overshoot less the fixed
correction step, and I2's 4-bit DAC sets the overshoot. The trim is taken on
the tester in two steps from two DC levels, 0.65 V and 1.15 V. The mean error
of the two levels at a code is the residue offset there, because a gain error
moves the two levels in opposite directions.

1. Convert both levels at trim codes 4 and 8 and write the four codes to a
   record.
2. Run `python3 -m revramp.trim RECORD`. It stops with exit status 1 and names
   the two codes that it needs next: the zero of the offset, linear in I2
   whose DAC follows ((15 + code) / 23)^2, gives the nearest code and its
   neighbour across the zero.
3. Convert both levels at those two codes and add the codes to the record.
4. Run `python3 -m revramp.trim RECORD` again. It prints the code of the two
   whose measured offset is the smaller, the nearest code on a tie. Set
   TRIM[3:0] to that code.

The record is plain text, as in the following example from the convert bench
at ss_cold.

::

    revramp tester record 2
    level_v trim code
    0.65 4 270
    1.15 4 782
    0.65 8 259
    1.15 8 771
    0.65 9 256
    1.15 9 768
    0.65 10 254
    1.15 10 767

The first line names the format, and the second names the columns: the level
in volts, the trim code and the code read. A record is rejected with a message
and exit status 1 when it has a bad header (a record of format 1, which holds
the first step only, included), a non-numeric field, a code outside 0 to
1023, a missing level, no conversions at codes 4 and 8 or at the two codes of
the second step, an offset per code between codes 4 and 8 outside -0.55 to
-4.42 LSB, or a zero outside codes 0 to 15. A code of 0 or 15 is printed with
a note.

9. Model
========

model/revramp_model.sv is a real-number SystemVerilog model of the macro that
instantiates the sequencer unchanged. Each residue cycle of set X gives

::

    VO = VCM + g_X (s - VCM) - (g_X - 1) (v_DAC,X(d) - VCM) + e_X + e_trim(code)

bent by b_X (VO - VCM)^2, where s is the charge that set X holds, written as
the VO that it sampled. Gain, offset, bow, DAC levels, the overshoot at each
trim code, the sub-ADC thresholds and the noise terms are fitted at each
corner from residue cycles, a sub-ADC staircase and a step on a sampling set
of the extracted stage. The model's SNDR and SFDR are those of section 4, and
its codes on the convert bench's levels are compared with the transistors'
there (model_agreement).

10. Known limits
================

The following rows and items are open. Each stands in signoff/pending with its
figure.

- The switch devices of the capacitor sets see up to 1.993 V at ff_hot, above
  the 1.95 V to which the PDK's 1.8 V models hold, for 0.219 ns in a residue
  cycle. Four recorded attempts did not bring it below, so the row is printed
  as unmet.
- The input-referred noise estimate meets its 250 uV row and misses the
  150 uV stretch goal at every corner.
- One trim code moves the offset by about 3 LSB, and by up to 4.25 LSB between
  codes 6 and 8 at ff_hot, against a design target of 1 LSB. The code error
  after trim meets its rows, but a part trimmed once at 27 C can miss 4 LSB at
  ff_hot, because the overshoot does not track the correction step over
  temperature.
- A part that needs trim code 4 or less misses the 20% fine-ramp margin near
  the top of the swing at ss_cold, and at code 0 the fine decision never
  comes; such a cycle then takes its decision from EARLY.
- The fine source's output resistance falls below the plan's 10 MOhm at trim
  code 15 at tt and at codes 12 and 15 at ff_hot.
- The CMFB and source benches take the preamplifier and the ramp sources from
  their schematics, not from the drawn core.
- The sign-off run took 102 minutes on 8 cores in the CI run at commit
  da09874, against a 45-minute target and a 95-minute bound.
- The release run of the sign-off configuration, with its release bars, has
  not been made.
