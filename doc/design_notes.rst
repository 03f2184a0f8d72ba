.. ----------------------------------------------------------------------------
.. design_notes.rst  design failures met on revramp, with cause and fix
.. ----------------------------------------------------------------------------

=====================
revramp design notes
=====================

Each failure met while the macro was designed is kept here with its cause and
its fix. The runs named are ngspice runs at the typical corner unless stated.

1. Sequencer
============

1.1 Every clock edge counted twice
----------------------------------
The first co-simulation advanced the cycle counter two steps per clock period.
The input bridge had separate low and high thresholds, so a clock edge passed
through the unknown state, and Icarus treats both 0 to x and x to 1 as rising
edges. The bridge now has one threshold at half the supply.

1.2 Reset held from time zero was never seen
--------------------------------------------
With RST_N low from the start of a run, the registers stayed unknown. The
asynchronous reset is written on the falling edge of RST_N, and a level that is
already low when Icarus starts gives no edge. Every bench now starts with RST_N
high and pulses it low for 10 ns, as a power-on reset would.

1.3 Switch drivers opened a window after the level it gated
-----------------------------------------------------------
The first driver gated the sequencer's levels with windows that opened 0.05 ns
before the levels moved, so a set could connect to the comparator for a
moment while the other was still on it. The sequencer view now gives its
flip-flops 0.3 ns of clock-to-output delay, as the kit's flip-flops have, and
the windows start from the clock pin through one buffer, 0.36 ns ahead of any
level at ss_cold (driver timing run at the three corners).

1.4 A late coarse decision read as d = -1 above the range
---------------------------------------------------------
Above the range the coarse ramp leaves its headroom and the coarse decision
moves from about 50 ns into the low half to never over a few millivolts of
target. The sequencer took a missing fine decision as d = -1, and a fine
decision in the last 3 ns left both sub-ADC latches unresolved at the edge,
which also read as -1, so an input just above 1.4 V could read 767. Single
residue cycles on set A at d = 0 and trim code 8 reproduced it at 1.352714 V
at ss_cold and 1.404429 V at tt (signoff sim of overrange, extracted core,
cells of commit db17c3e).

The sequencer now reads READY, which the sub-ADC raises once both latches
have resolved, and EARLY, Q1 held by a kit latch in the switch driver from
the fall of delay tap 2. Without READY it takes -1 if EARLY is high (the coarse
decision came at once and the fine ramp cannot reach its target, which happens
only below the range) and +1 if not. DH and DL come from the reference side of
each latch, so they read high until the latch resolves, and a fine decision
that races the edge above the range gives +1 whichever way READY falls (design
review, T1). The overrange bench brackets the last target that decides at
each corner and fills the bracket, so that three or more coarse decisions land
in the last 15 ns.

.. list-table::
   :header-rows: 1

   * - Corner
     - Tap 2 (ns into the low half)
     - Cycles in the last 15 ns
     - Latest coarse decision with READY (ns)
     - Wrong decisions
   * - tt
     - 28.9
     - 4
     - 76.6
     - 0
   * - ss_cold
     - 39.5
     - 3
     - 73.2
     - 0
   * - ff_hot
     - 23.6
     - 3
     - 78.8
     - 0

`make overrange` converts 1.400 to 1.460 V in 5 mV steps at ss_cold (trim
code 9) and ff_hot (trim code 6), finds from those conversions the held
residue at which each set's next coarse decision turns late, and adds two
levels aimed into the window of each of the first three cycles that have one
in the sweep. The aim is made from the held residues of the grid, which lie
5 mV of input apart, so it lands only near the windows, which are 0.1 to
0.3 mV of input wide there. The following table gives every code of the run
(cells of commit db17c3e, with EARLY still a flip-flop).

.. list-table::
   :header-rows: 1

   * - Corner
     - Codes
     - Coarse decisions in the last 15 ns
   * - ss_cold
     - 1023 at every level but 1.4130302 V, which read 1022 (design note 1.5)
     - cycle 4 at 68.5 ns (1.425 V)
   * - ff_hot
     - 1023 at every one of the 19 levels
     - cycle 6 at 75.4 ns (1.41 V), cycle 5 at 76.9 ns (1.4197086 V)

No code fell as the input rose except the 1022 at ss_cold, and every other
level from 1.41 V read 1023. With EARLY held by the latch, 1.4130302 and
1.45 V read 1023 at ss_cold (OVERRANGE_LEVELS run of the same bench), and the
whole sweep was then run again at both corners (cells of commit cc89390), as
the following table gives.

.. list-table::
   :header-rows: 1

   * - Corner
     - Codes
     - Coarse decisions in the last 15 ns
   * - ss_cold
     - 1023 at every one of the 19 levels
     - cycle 4 at 69.3 ns (1.425 V)
   * - ff_hot
     - 1023 at every one of the 19 levels
     - cycle 6 at 72.2 ns (1.41 V), cycle 5 at 74.0 ns (1.4196824 V)

No code falls as the input rises, and every input from 1.41 V reads 1023.
Four conversions of the 38 land in a late window, because the aim is taken
from grid levels 5 mV apart.

1.5 A flip-flop flipped under trapezoidal integration
-----------------------------------------------------
EARLY was first a kit flip-flop clocked at the fall of tap 2. `make overrange`
at ss_cold read 1.4130302 V as 1022: in cycle 9 the flip-flop went high while
its D input, Q1, stayed below 0.1 mV (conversion deck at trim code 9, cells of
commit db17c3e). The same deck with the default truncation tolerance, or with
Gear integration, kept it low and read 1023, so the flip came from the
trapezoidal ringing that `.option xtrtol=7` of the conversion decks lets
through. Gear took 238 s of CPU against 173 s for the conversion, too much for
every conversion of the sign-off run. A transparent latch (dlxtp), open while
tap 2 is high, kept EARLY low in the same deck in 177 s and is now used.

1.6 Ten decisions, not nine
---------------------------
The sequencer takes d1 from the sub-ADC on the tracked input at the end of
cycle 0 and one decision in each of cycles 1 to 9, so the correction sums ten
decisions and D spans +-1023. The logic bench therefore runs every one of the
3^10 = 59049 patterns of decisions against its own reference, in about one CPU
minute with the model's ramp of 4104 levels beside it.

2. Comparator
=============

2.1 Mid-rail switches are weak at ss_cold
-----------------------------------------
A transmission gate at 0.9 V measured 16 kOhm with W = 10 um at ss_cold
(0.7 kOhm at tt), so the comparator's reference node settled slowly and the
input pair's gate charge moved it. The VCM and VANT switches are now 40 um and
20 um wide and the input reset switch 8 um, with stronger gate drivers.

2.2 An inverter threshold stage starves at ss_cold
--------------------------------------------------
With the pfet_01v8 threshold near 1.0 V (1.1 V at ss_cold) an inverter biased
at its trip point carried 0.3 uA at ss_cold, and an NMOS CMFB pair had no
headroom. The threshold stage is a pseudo-differential NMOS detector with a
PMOS mirror, and the CMFB steers part of the preamplifier's tail current.

2.3 Mirror ratios broken by model bins
--------------------------------------
A 4 um diode mirrored into 16 um loads falls into other model bins, which gave
8% ratio error and a 20 to 50 mV common-mode error. Every mirror now uses one
unit geometry, repeated. The ramp sources met the same fault (6% between
w = 4 and w = 2 units) and were fixed the same way.

2.4 Offset of 0.9 to 1.7 mV from the detector
---------------------------------------------
The detector and mirror offsets, divided by a preamplifier gain near 8, gave
0.9 to 1.7 mV at VC, and CMFB sinks on each output added 0.7 mV. The CMFB now
steers the common tail, and the detector cancels its offset while CRST holds
VC on VCM (a correction pair driven from a 15 fF hold capacitor). The offset
sigma is 0.48 mV (30 samples at tt). A first version with series coupling
capacitors lost three quarters of the correction to the detector's Miller
capacitance. The correction loop needs CRST for 20 ns at ss_cold, so the driver
holds the reset from 2.5 ns to about 22 ns after the rising edge.

2.5 The coarse ramp charges the tail
------------------------------------
About 5 uA of the tail current goes into the tail capacitance on the coarse
ramp, which saturated the CMFB and dropped the output common mode by 90 mV.
Short tail devices and 10 uA of CMFB range fixed it.

2.6 Comparator noise above its limit at ff_hot
----------------------------------------------
The first preamplifier ran 15 uA a side and gave 297.1 uV at ff_hot and
249.6 uV at tt against 250 uV, with the input pair 74% of the comparator's
noise power. Every device of the preamplifier and its CMFB is now four units
in parallel (60 uA a side) and the sense resistors a quarter, so gain, pole and
loop stay where they were and the white density falls by half. The pair's gate
capacitance lowered the feedback factor from 0.42 to 0.34 at L = 0.4 um, which
gave back a third of the gain in noise, so the pair is now L = 0.18 um (0.37).
A cascode on the pair, with its gate from a diode at 2.5 uA, gave 222 uV at
ff_hot but no better feedback factor and a longer t_i, and was not kept. The
noise bench gives 192.6, 175.7 and 231.4 uV at tt, ss_cold and ff_hot
(signoff sim of noise at each corner, schematic), which misses the design
target of 212 uV at ff_hot.

3. Ramp sources and bias
========================

3.1 Coarse headroom lost to a short cascode
-------------------------------------------
With L = 0.15 um the PMOS cascode let the mirror node drift by 0.14 V, so I1
fell 7% by 1.4 V at ss_cold (1.0 V of headroom). L = 0.25 um and a mirror
drain-source voltage set by 5 uA in 40 kOhm give 1.53 V.

3.2 Slow turn-on of the cascode-switched sources
------------------------------------------------
The cascode gate falling from VDD dumped its charge into the high-impedance
cascode bias, which rose 0.4 V, so I1 took over 10 ns to settle. A MIM
capacitor, precharged while the source is off and shared with the gate at
turn-on, and 2 pF on the bias node fixed it; the fine source uses the same
scheme.

3.3 Channel charge kicked the mirror gate line
----------------------------------------------
The output mirror devices give up channel charge when their drain leaves the
rail, which raised I1 by 40 to 80% and I2 up to three times for tens of
nanoseconds. Dummy units with source and drain on EN (coarse) or ENB (fine)
take up a matching charge. A plain capacitor to EN worked at tt only.

3.4 Fine cascode switch at ss_cold
----------------------------------
The NMOS pass switch of the fine cascode barely conducted, because the cascode
bias (0.78 V) is close to VDD less a threshold at ss_cold, and I2 stayed 3% low
for 10 ns. It is now 16 um wide instead of 4 um.

3.5 Output resistance of weak-inversion NMOS
--------------------------------------------
Weak-inversion NMOS showed about 15% per volt of output conductance even at
L = 2 um, and the fine source's L = 0.5 cascode sat near triode at 0.4 V (2 MOhm
at high codes). The bias NMOS are self-cascoded, the fine mirrors are cascoded
with matched drain voltages, and the fine cascode is L = 0.9 um. The fine
source still falls below 10 MOhm at codes 12 and 15 at ff_hot. The sources
bench now prints the resistance at codes 12 and 15 as well as at code 8: 13.7,
11.0 and 9.3 MOhm at tt, 15.6, 13.4 and 12.0 MOhm at ss_cold and 10.1, 7.3 and
5.4 MOhm at ff_hot, each the lower of the two ends of the swing (signoff sim
of sources at commit 437f2b3, schematic).

3.6 Start-up device outside the model's range
---------------------------------------------
A w = 0.42, l = 20 pfet fails the model's parameter check at ss (Pclm below
zero). Two w = 0.6, l = 20 devices in series replace it.

4. Capacitor sets, sub-ADC and switches
=======================================

4.1 No switch conducted near VCM at ss_cold
-------------------------------------------
At 1.7 V and -40 C both device thresholds with body effect are near 0.85 V, so
plain transmission gates measured 62 kOhm (summing switch), 162 kOhm (VCM DAC
switch) and 380 kOhm (C1 to VO at 0.9 V). These switches are bootstrapped NMOS,
stacked on VREFN (summing and comparator switches), VCM (DZ) or the signal
(TOV and the input switch). The C_OS switch to VCM is a PMOS with its well on
VCM.

4.2 Comparator switch charge offset the sample
----------------------------------------------
The bootstrapped comparator switch draws its channel charge from X and VC when
it closes after the sample, which moved VO by -13.5 mV. An equal dummy on X,
bootstrapped on the opposite phase, returns the charge; the offset is below
0.4 mV.

4.3 Summing-switch injection and oxide stress
---------------------------------------------
The summing switch injected -1 fC (about -2 mV). A half-size bootstrapped
dummy takes it back. Stacked on VCM, that dummy would have put 2.4 V across its
oxide while X sits at 0.2 V, so the switch and its dummy both stack on VREFN.
The oxide stress of the bootstrapped switches is taken up in note 4.8.

4.4 Latch kickback raced the sample
-----------------------------------
The sub-ADC's kickback reached VO 3 to 31 ps after STB, while the summing switch
needs 116 to 176 ps to open. A delay inside the sub-ADC moves the kickback to
0.7 to 0.9 ns after STB.

4.5 A PMOS on the C1 switch changed the load on VO
--------------------------------------------------
A parallel PMOS on TOV added about 10 fF to VO as it turned on, and the
tracking set's capacitance changed by 17.8 fF over the swing at ff_hot. The
PMOS was removed and the bootstrapped NMOS widened from 8 to 12 um.

4.6 Ladder current shortened the DAC span
-----------------------------------------
The threshold ladder drew 20 uA from VREFP to VREFN, through the 50 Ohm source
impedance of each pin, so the DAC span was 2 mV short (0.2% of converter
gain). The ladder is now 250 kOhm (4 uA), which leaves 0.4 mV. The anticipation
tap then recovers more slowly from the comparator's reference switch, which
moves the handover margin by a few millivolts.

4.7 The first sample after a reset had an empty bootstrap
---------------------------------------------------------
The input switch's bootstrap capacitor charges only while INSW is low, and
INSW followed the sequencer's level, which is high in reset and in cycles 10,
11 and 0. After a reset long enough for the charge to leak away, the first
sample was taken with the capacitor unrefreshed. The convert bench could not
show it, because its operating point puts the sequencer's outputs at half the
supply. The powerup bench sets every bootstrap capacitor to zero by .ic, holds
RST_N low for 3 us with the clock stopped, and converts 1.39 V (1.4 V reads
1023 even when the sample is 23 mV high, only 1 LSB from its ideal code). At
ss_cold VO stood 23.7 mV above VIN at the sampling edge and the code erred by
9.24 LSB. INSW is now gated by the dok window, as the capacitor switches are,
so the switch opens from each rising edge to tap 4 while its capacitor
recharges and tracks for the last 51 ns before the sample. The bench then gave
0.76, 2.24 and 2.24 LSB at ss_cold, tt and ff_hot (signoff sim of powerup at
each corner, schematic). Conversions of 0.9 V and 1.35 V at tt and trim code 8
read 509 and 974 before and after the change.

4.8 Bootstrap plates swung below VSS
------------------------------------
The oxide bench follows |V_GS|, |V_GD| and |V_DS| of every device of the
capacitor sets and switches over a residue cycle at 0.4 V and 1.4 V. It found
2.42 to 2.47 V, against the 1.95 V at which the kit's 1.8 V models hold. When a
bootstrapped switch closed, its bottom plate was released before the gate had
charged, so the plate swung to -0.5 V, and the TOV and input cascodes saw
2.37 V as the switch opened. The gates of the TOV, input and DZ switches now
discharge into their bottom plates, every bottom plate stays on VSS for three
gate delays after closing, and the summing and comparator switches reach
VREFN through a separate device one delay later. A follower on VREFN drew
current from the reference and moved the residue by 0.16 mV, and a smaller DZ
capacitor moved it by 0.55 mV, so neither was kept. The worst device is now
2.061, 2.012 and 2.104 V at tt, ss_cold and ff_hot (signoff sim of oxide at
each corner, schematic): the DZ switch closing on b1 near VREFN, the
comparator switch in the preset after VO has reached the supply, and inverter
edges that overshoot the supply by up to 0.1 V. The residue at tt moved by
less than 0.1 mV and the fine ramp ends 0.15 to 0.4 ns later.

4.9 DAC switch drop moved the upper segment
-------------------------------------------
The residue bench now sweeps the d = -1 and d = +1 segments as well as d = 0.
At tt the upper DAC step was 4.08 mV short on both sets and the lower step
0.40 mV short (signoff sim of residue at tt, schematic). When the sample is
taken the fine ramp still draws about 2 uA through C1 and its DAC switch, and
the switch's drop raises the residue by C1/C2 times that drop. The PMOS
switch to VREFP (w = 2 um, about 2 kOhm) dropped the most, which placed the
d = +1 segment 4 mV above the others. This is the bow and the gain that the
conversions between the eight levels showed in the upper part of the range.
The switches to VREFP, VREFN and VCM are now 16, 4 and 4 um wide, and the
same bench gave -0.26 and -0.95 mV.

4.10 Plates released while the gate still charged
-------------------------------------------------
With the extracted core the oxide bench still gave 2.018 V at ff_hot, on the
hold devices of the summing switch of set B as it closed. Its plate was
released from VSS three gate delays after closing, while the boosted gate
still drew charge from the top plate, and with nothing holding it the plate
followed the top plate down to 0.119 V below VSS before the VREFN device took
it. The late stages of the summing, comparator and DZ switches now fall
through a pull-down of l = 0.5 um into a 4 um gate, as those of the TOV and
input switches already did, so the plate is held until the gate has charged.
The worst device is now 1.931, 1.939 and 1.993 V at tt, ss_cold and ff_hot,
against 1.951, 1.940 and 2.018 V before (signoff sim of oxide at each corner,
extracted core, merged netlist, commit d8b6f24 and its parent). The residue
bench at tt gave a deviation of 0.072 mV, a DAC step error of -0.688 mV and a
fine margin of 44.48% (signoff sim of residue at tt, commit d8b6f24), against
0.073 mV, -0.652 mV and 44.17% in the CI run at commit 3a6446d.

The oxide bench also prints how long each device stays above 1.95 V. The
time is taken on the largest of a device's |V_GS|, |V_GD| and |V_DS|, with
each crossing interpolated between the simulator's time points, and the
longest stretch of any device is printed as oxide_over_ns. At ff_hot 74 of
the 206 devices followed pass 1.95 V at some time in the cycle, by up to
43 mV, and the longest stretch is 0.219 ns (signoff sim of oxide at tt,
ss_cold and ff_hot, extracted core, working tree on top of commit 644c752,
for every figure from here to the end of this note). The figure is set by
the bootstrap of the summing-switch dummy of set B, the set that samples VO
in the bench. At tap 4 of the transfer cycle, 21.5 ns after the rising clock
edge at 123.3 ns, SUM_B rises and the dummy's gate is pulled to VSS by
144.96 ns. Its bottom plate stays on VREFN until the summing switch's late
stage has fallen at 145.2 ns, and until then the top plate holds about
2.0 V. xm_sumd_tc (V_GD) and xm_sumd_tg (V_DS) both span the dummy's gate
and top plate, and reach 1.993 V at VIN 0.40 V and 1.988 V at 1.40 V, above
1.95 V for 0.212 and 0.219 ns. The same pair sets the 1.931 V at tt
(148.5 ns), where no device passes 1.95 V. At ss_cold the 1.939 V is on the
TOV switch of set B (xm_tov_bi, V_GS, and xm_tov_go, V_DS) at 124.3 ns with
VIN at 1.40 V.

The table lists the devices at ff_hot with the highest peaks, and the
devices on VO, which stay above 1.95 V longest after the dummy.

.. list-table::
   :header-rows: 1

   * - Devices
     - Voltage
     - Peak (V)
     - At (ns)
     - VIN (V)
     - Longest above 1.95 V (ns)
   * - xm_sumd_tc, xm_sumd_tg of set B
     - V_GD, V_DS
     - 1.993
     - 144.98
     - 0.40
     - 0.212 (0.219 at 1.40 V)
   * - xm_tov_bd of set B
     - V_GD
     - 1.992
     - 144.93
     - 1.40
     - 0.033
   * - xm_tov_bd of set A
     - V_GD
     - 1.992
     - 3.23
     - 0.40
     - 0.033
   * - xinv_tovl_p of both sets
     - V_DS
     - 1.984
     - 123.80
     - 1.40
     - 0.019
   * - xm_in_bd of the input switch
     - V_GD
     - 1.980
     - 3.24
     - 0.40
     - 0.027
   * - xinv_insw_n, xinv_insw_p of the input switch
     - V_GS, V_GD
     - 1.980
     - 3.51
     - 1.40
     - 0.097
   * - xinv_inl_p of the input switch
     - V_DS
     - 1.980
     - 123.81
     - 1.40
     - 0.018
   * - xm_dz_bd of set A
     - V_GD
     - 1.977
     - 144.92
     - 0.40
     - 0.023
   * - xinv_dz_n of set A
     - V_DS
     - 1.977
     - 144.85
     - 1.40
     - 0.016
   * - xm_tov and xm_tov_bi of set A, xm_in, xm_preset, xm_tov_bd of set B
     - V_GS, V_GD, V_DS
     - 1.954 to 1.955
     - 228.93
     - 1.40
     - 0.110 to 0.117

The TOV, input and DZ bootstrap devices see their late-stage gates overshoot
the supply to about 1.94 V while their bottom plates dip 35 to 53 mV below
VSS, at the opening of the switches at 3.2 ns that starts the bench and at
tap 4. The inverters overshoot the supply or undershoot VSS by up to 85 mV
on their input edges (TOV_LATE falls to -0.085 V), and INSW, the output of
the kit's and2_1 in the driver, reaches 1.980 V at 3.5 ns, 13 mV under the
figure. With VIN at 1.40 V and d at 0, VO reaches 1.955 V at 228.9 ns during
the ramps.

Without the dummy's stretch the worst device would still be xm_tov_bd at
1.992 V, so meeting the rating at ff_hot needs every group in the table
brought down by 5 to 42 mV: the release of the dummy's plate, the overshoot
and plate dip of the TOV, input and DZ bootstraps, the inverter edges and VO
at the top of the range. The other way is switches and drivers of the kit's
thicker oxide, with about three times the width for the same resistance and
the charge injection to match. Either changes the plan of the capacitor
sets and was not done here. The row stays unmet, with 1.993 V as its best
figure after the four attempts recorded here and in note 4.8 (gates
discharged into the plates and the plates released late, kept; a follower
on VREFN and a smaller DZ capacitor, not kept; this change, kept).

5. Simulation
=============

5.1 A conversion took 16 minutes of CPU
---------------------------------------
The first whole conversion on transistors took 989 s of CPU at tt. ngspice
lowers the truncation tolerance to 1 for the whole circuit once an XSPICE
device is present, which doubled the time points, and the default sparse
solver spent a third of the time in factoring. KLU and `.option xtrtol=7` (the
analog default) brought it to 434 s, and merging the unit devices of the
sources and the bias (with m and mult, so that mismatch keeps its statistics)
and using the smallest kit gates in the driver to about 300 s. A side-by-side
run showed the codes unchanged: levels 1, 4 and 6 at trim code 7 gave 144, 584
and 879 with trtol 1, with xtrtol=7 and with reltol 1e-5. reltol 1e-3 moved the
codes by 8 to 11 LSB and is not used.

5.2 The convert bench ran three waves on eight cores
----------------------------------------------------
The four tester conversions ran alone, and the eight levels and the two inputs
beyond the range made a second wave of ten runs, so a corner took three
conversion times. The inputs beyond the range now run beside the tester
conversions, at the end of the trim range that pulls each one furthest into
the range (code 0 below it, code 15 above it), which is a harder case than the
trimmed code. The residue cycles and the power bench also use KLU. Residues at
four points of the sweep moved by less than 0.01 mV against the default solver,
and each cycle took 40 s of CPU instead of 62 s. A charge tolerance of 1e-13
cut the conversion time by a third but moved codes by 1 LSB and residues by
0.1 mV, so it is not used.

5.3 The residue sweep saturated at ss_cold
------------------------------------------
At ss_cold the residue stopped at 1.02 V for every input above 0.92 V, which
gave a gain of 1.33 and a deviation of 130 mV, while the convert bench met its
row at the same corner. Each residue point started from an operating point
with the input, summing and C1 switches closed, and an operating point leaves
their bootstrap capacitors uncharged, so their gates sat near VDD and the input
switch did not pass the higher inputs. The bench now holds the bootstrapped
switches open for the first 3 ns and samples VIN at 40 ns. Six points of the
sweep at ss_cold then gave a gain of 1.9991 and a deviation of 0.05 mV.

5.4 Conversions that never ended
--------------------------------
In the first whole sign-off run, three of the first eight conversions stopped
after 4 s of CPU and slept. Both threads of the Icarus bridge of d_cosim were
waiting on their condition variables, so a wake-up had been lost between them
while eight runs started at once. A run that gets no CPU time for 60 s is now
stopped and started again, at most twice, and the bench prints a note when it
does. The codes do not depend on it, because every run of a deck is the same.

5.5 The sequencer was not found in a folder with capitals
---------------------------------------------------------
In a clone under a folder with capital letters every conversion failed with
"Unable to open input file", because ngspice lowered the case of the path to
the sequencer view in the d_cosim model line. Each run now gets a copy of the
view beside its deck, and the model names it without a folder.

5.6 Trapezoidal ringing in the start-up current
-----------------------------------------------
In the CI run at commit bf90dfc the start-up bench printed no settling time at
ss_cold. Its measure looks for the last time that the bias current is 2% away
from its final value, and the trapezoidal rule kept the measured current
ringing between 3.28 and 3.96 uA around 3.62 uA long after the bias had
settled. With Gear's method the current holds at 3.62 uA and the bench gives
0.69, 0.72 and 0.52 us at tt, ss_cold and ff_hot (signoff sim of startup).

5.7 Device bypass moved the residues
------------------------------------
A conversion spends most of its CPU time evaluating the device models. With
`.option acct`, the tester conversion of 0.65 V at trim code 8 took 209 s of
analysis at tt, of which 160 s went to loading the matrix, 22 s to factoring,
6 s to solving and 1.2 s to the operating point. It took 9281 time points,
2612 of them rejected, and 42037 Newton iterations. The Icarus thread of
d_cosim had used less than 0.2% of the process's CPU time when it was read
from /proc during the convert run at tt, and the bridge costs next to nothing.
With itl4=50 the run gave the same 42037 iterations. No step is cut for a
Newton failure, and the rejected points come from the truncation error.

ngspice leaves device bypass off. With `.option bypass=1` the same deck took
130 s instead of 208 s and read the same code, and the convert bench at tt
(signoff sim of convert) gave the same tester record (259, 771, 273 and 785),
trim code 10 and the same eight codes. In the residue bench at tt (signoff sim
of residue) the same option moved single residues
by up to 0.61 mV against the CI run at commit bf90dfc, whose cells and benches
are those of today. The cycle that moved most (set A, d = 0, VIN 0.75 V) was
run again without bypass and gave the CI residue to seven digits, and with
bypass it gave 0.61 mV less and took 31.0 s of CPU against 29.6 s. The table
below compares the residue figures of the two bench runs.

=========================  ==============  ============
Figure                     Without bypass  With bypass
=========================  ==============  ============
deviation_mv               0.2183          0.5992
dac_step_error_mv          -0.867          -0.805
step_error_a_upper_mv      -0.161          -0.251
gain_a                     1.99850         1.99924
handover_margin_mv         51.37           51.46
=========================  ==============  ============

The convert bench at ss_cold with bypass (signoff sim of convert) read the
code 0 tester conversions 2 codes higher (276 and 788) than the CI run and
levels 1 and 4 five codes higher (151 and 590), and its code error of 4.857 LSB
missed the 4 LSB limit, against 1.000 LSB in the CI run. Bypass is therefore
not used in any bench.

The other settings were tried on the first 600 ns of the tester conversion,
with bypass, and each changed the work by too little to pay for a new check.
The table below gives the counts of each run.

=================================  ===========  ==========
Setting                            Time points  Iterations
=================================  ===========  ==========
as the conversion decks            2497         11281
xtrtol=10                          2497         11281
abstol=1e-11                       2504         11187
tmax 5 ns                          2364         11058
`.option interp`, no `.save`       2497         11281
input gates as 1 Ohm resistors     2494         10955
=================================  ===========  ==========

The powerup deck spends 3000 ns in reset at a 2 ns step limit. With a limit of
5 ns and 20 ns it took 46 s and 37 s of CPU against 61 s, but the sample
error came out 0.038 and 0.051 mV instead of 0.000 mV, and without a limit it
took 130 s. The limit stays at 2 ns. A conversion simulates 20 ns before the
first clock edge and 4 ns after its last measure, about 1% of the run, and no
idle time was cut.

The machine was shared with other runs while these were made, and the same
deck took between 27 and 54 s of CPU at different times. The tables therefore
give counts, and the seconds compare runs made under the same load.

5.8 Benches timed out while waiting for cores
----------------------------------------------
The first whole CI run with the extracted core (commit 3a6446d) ended in
SIGNOFF FAIL after 80 minutes of its sign-off, because the convert bench at
tt and in the second mismatch sample, and the residue bench at tt and
ss_cold, had not finished within their 60 minute time-outs. The sign-off
starts every corner of every bench at once, and the corners share the eight
ngspice slots of the checkout, so some corners got their first core only
after most of the run. A conversion of the extracted stage took 175 s of CPU
on an idle machine against 103 s for the schematic stage, and 400 to 450 s
under full load (hand runs of the tester deck at ss_cold, and the CI run's
logs). The long benches now have time-outs of 150 and 90 minutes, which
cover the whole run. The conversions that the run had not finished were then
completed by hand from the same decks and the same header and cell netlists.

5.9 Every finger of the extracted core was a device of its own
----------------------------------------------------------------
The extracted core had 547 MOSFETs where the schematic has 215 device cards,
because the schematic writes its unit devices with m and mult (note 5.1) and
Magic writes every finger and unit as an instance. ngspice evaluates the
model once for each, and a conversion of the extracted stage cost 1.7 times
the schematic's. The benches now read the cell netlist through
revramp.ngspice.merge_parallel, which writes each group of identical devices in
parallel (same model, W, L, gate, bulk and pair of source and drain nets) as
one device with m = mult = its count and the group's mean junction areas and
perimeters; a finger turned round has its sides swapped first. The kit scales
the mismatch of a device with 1/sqrt(w mult), so a merged group keeps the
statistics of its units, though a mismatch sample no longer draws the same
numbers as before. The stage's cell netlist went from 766 to 419 MOSFETs.

The four tester conversions at tt, run with both netlists side by side on the
eight cores (the convert bench's tester decks with the header and cell
netlist of a signoff sim at tt, code of commit 23449d4), read 256, 768, 268 and
780 with each, and took 252 to 268 s of CPU merged against 373 to 390 s as
extracted. The oxide bench at ff_hot gave 2.0178 V as extracted and 2.0180 V
merged (signoff sim of oxide, before and after the change). The whole CI run
at commit cec7b7e took 62 minutes and 449 minutes of CPU, against 82 and 536
at commit 3a6446d, with 190 to 235 s of CPU a conversion. The 96 conversions
of the convert and residue benches are still about 330 of those minutes, so
the 45 minute target (360 minutes of CPU on eight cores, perfectly packed)
would need each conversion to cost about a quarter less again, and no setting
tried in note 5.7 gave that without moving the codes.

6. Layout
=========

6.1 The summing switch of the sampling set opened at the falling edge
---------------------------------------------------------------------
With the extracted core, a residue cycle of 0.65 V on the d = -1 segment at
ss_cold came out at 0.7746 V against 0.9091 V on the schematic, and the
tester conversions read 0.65 V as 126 at trim code 8. The sampling set holds
its summing switch through hh in the high half and through S in the low
half. The drawn core's S rose 1.0 ns after the falling clock edge, against
0.6 ns on the schematic, while hh fell at 0.5 ns, so SUM of the sampling set
dropped for about 0.3 ns. The gate of the bootstrapped switch was pulled
down and came back at 1.83 V instead of 1.94 V, which at ss_cold left the
switch carrying its 50 uA with 0.6 V across it. X of the sampling set then
followed VO instead of staying on VCM, VO ramped against a lighter load and
overshot to 1.29 V, and in the fine phase the set returned that charge
(probes in series with every block on VO, residue cycle at ss_cold). The
schematic passed with 0.1 ns to spare. The driver now holds SUM of the
sampling set from the falling edge to tap 1 as well, so S can arrive up to
2.5 ns late. SUM stays at the supply through the edge and the bootstrap at
1.94 V, and the tester conversions at ss_cold then read 0.65 V as 240 at
code 8 and 255 at code 0 (signoff sim of residue at ss_cold on the extracted
core).

6.2 Wiring doubles the comparator's decision time
-------------------------------------------------
The first drawn core was one NMOS and one PMOS row along a metal3 channel,
about 1290 by 67 um, and its comparator decided in 4.30 ns at tt against
2.34 ns on the schematic. Folding it into two bands (665 by 120 um) cut the
preamplifier outputs from 142 to 107 fF of wiring but not the decision time.
Removing wiring capacitance net by net in the extracted netlist showed the
detector node DET, at 10 fF, costing 0.8 ns and OUTP and OUTN 0.6 ns. A
detector at L = 0.15 um with three times the current gave 3.53 ns on the
extracted netlist at tt, and was taken out again with the layout key.

6.3 Sharp enable edges upset the lowest trim codes at ss_cold
-------------------------------------------------------------
Once the core was drawn its wire estimates left the schematic, and the
tester conversions at ss_cold then read 0.65 V as 263 at trim code 8 and 255
at code 0, so the trim saw the offset rise with I2 and rejected the record
(CI run stopped unfinished). Single conversions of 0.65 V at code 0 and
ss_cold gave 255 with the present capacitor sets and switches and with their
earlier versions alike, 274 with every wire estimate of the core put back,
and 274 with only the 10 fF estimates on E1 and E2 put back. The E1 and E2
drivers are now half as wide (1 and 2 um), which gave 274 at code 0 and 260
at code 8 (0.65 V, ss_cold, schematic). How the sharper edge upsets the fine
source at low I2 is not found yet. The summing-switch race of note 6.1 was
found later and also depends on when S rises against hh. Whether it was the
cause here was not tested, so the drivers stay at half width.

6.4 A low threshold row lifted the preamplifier outputs
-------------------------------------------------------
The threshold stage's PMOS row sat above all 16 tracks that passed the block,
so every stub from it to DET, DETB, MIRROR and CMP crossed the whole channel.
Each block's PMOS row now sits above the tracks that pass its own PMOS
devices, which in the threshold stage stand after the detector pair. When the
threshold nets were also given the lowest tracks, OUTP and OUTN had to pass
above them, moved from tracks 4 and 7 to 10 and 13 and gained 20 and 9 fF of
wiring, and fine_decision stayed at 4.29 ns at tt (decision bench on the
extracted core). The outputs keep their low tracks, so the threshold row now
sits above track 12 instead of 15. The input pair's tail had the top track,
and its stubs from the pair crossed both outputs. It now takes the lowest
track, which cut its wiring from 235 to 146 fF and its coupling to OUTP and
OUTN from 22 and 25 fF to 18 fF each.

6.5 DET keeps 10 fF of wiring
-----------------------------
Removing the wiring capacitance of one net at a time from the extracted core
showed which nets slow the fine decision. The table gives the wiring of each
net on the core as first drawn and the time that removing it gained at tt
(decision bench on the extracted core).

.. list-table::
   :header-rows: 1

   * - Net
     - Wiring (fF)
     - Gain (ns)
   * - DET
     - 9.8
     - 0.80
   * - OUTP and OUTN
     - 107 and 114
     - 0.59
   * - DETB
     - 6.6
     - 0.35
   * - Every net inside the phase latch
     - 30.6 on SET2B, 20.9 on SET1B
     - 0.30
   * - CMP
     - 13.5
     - 0.17
   * - MIRROR
     - 7.5
     - 0.11

The detector pair is now followed directly by the rest of the threshold
stage, whose tail and reference devices fill the gap at the end of the
preamplifier's NMOS row, and DETB keeps its neighbouring tracks empty. The set-2 chain of
the phase latch (SET2B to Q2, E2X and SX) is placed in one run. The table
compares the core before and after (signoff runs of signoff/revramp_core.toml).

.. list-table::
   :header-rows: 1

   * - Figure
     - Before
     - After
   * - fine_decision at tt (ns)
     - 4.30
     - 4.16
   * - fine_decision at ss_cold (ns)
     - 5.13
     - 4.92
   * - fine_decision at ff_hot (ns)
     - 4.20
     - 4.08
   * - DET wiring (fF)
     - 9.8
     - 9.8
   * - OUTP and OUTN wiring (fF)
     - 107 and 114
     - 106 and 108
   * - SET2B wiring (fF)
     - 30.6
     - 18.9
   * - Size (um)
     - 665 by 120
     - 647 by 120

DET stayed between 9.3 and 10.9 fF in every arrangement tried, and removing
its wiring still gains 0.78 ns at tt. Its wire is a 16 um metal3 track, three
metal4 stubs of about 10 um down from the PMOS row and 15 um of metal2, and
another 4 fF couples to DETB, HOLD, CRSTB and MIRROR beside and inside the
small devices. A DET of a few micrometres needs the detector's NMOS and PMOS
devices side by side, which the channel between the rows does not allow.
Turning the hold switches so that DET sits on their drain side changed
nothing and was undone. Placing the E1X gates of the phase latch beside SET1B
gave a coarse decision of 4.46 ns at tt but a fine decision of 4.23 ns
(decision bench on the extracted core), so it was not kept. The coarse decision of the present core is 4.56 ns at tt and
5.22 ns at ss_cold, against 4.26 and 5.24 ns before, and the cause of the
slower figure at tt is not found.

The layout alone leaves the decision 1.8 ns slower than the schematic at tt.
The detector pair and its mirror were widened in place in the extracted
netlist first, which gave a fine decision of 3.64 ns at tt and 4.45 ns at
ss_cold for twice the width, and 3.54 and 4.37 ns for three times (decision
bench on the extracted core). The detector and its mirror are now three
times as wide in the schematic and the layout, at 11 uA a side, and the core
decides in 3.60, 4.36 and 3.44 ns at tt, ss_cold and ff_hot (signoff run of
signoff/revramp_core.toml).

6.6 The lowest trim codes did not end the fine phase
----------------------------------------------------
With the drawn core in every bench, the tester conversions read 0.65 V as 127
at trim code 0 at tt and at ss_cold, about 130 LSB low, while code 8 read 246
and 249. The coarse decision of the drawn core takes 3.9 to 4.6 ns, so the
handover left vX 110, 85 and 135 mV above VCM at tt, ss_cold and ff_hot, and
the fine ramp of a d = -1 cycle at code 8 ended 51, 67 and 41 ns after the
falling edge (one residue cycle of 0.65 V at each corner). At code 0 the fine
current is 0.43 times as large, and the ramp ran past the end of the low
half. Three changes were made. The anticipation step is 87.5 mV instead of
50 mV, which takes about 90 mV of vO off every fine ramp. The correction
capacitor is 45 fF instead of 35 fF, because the trim had solved codes 2 to 4
against the drawn core's larger fine overshoot. The tester conversions are
taken at codes 4 and 8, where the fine current is at least 0.68 times that
of code 8, and code 8 still gives the untrimmed figure. Tester records at
codes 4 and 12 solved codes 8, 9 and 5 at tt, ss_cold and ff_hot, at 3.1, 2.9
and 3.6 LSB a code (hand runs of the four tester conversions on the extracted
core at commit 7f02645). The first CI run with codes 4 and 12 was stopped,
because the convert bench took its untrimmed error from code 8, which that
pair no longer holds.

7. Crossed corners
==================

The block benches were run once at six corners that cross the locked ones
(benches/crossings.toml, `make crossings`), on the schematic with the
preamplifier of note 2.6 and before the switch changes of notes 4.7 to 4.9.
The table gives the worst figure of each bench and where it fell.

.. list-table::
   :header-rows: 1

   * - Bench
     - Worst figure
     - Corner
   * - sources, coarse headroom
     - none printed (sweep ended at 1.7 V), then 1.707 V with the sweep to the supply
     - ss and ff, 1.9 V, -40 C
   * - sources, coarse headroom
     - 1.454 V
     - ff, 1.7 V, 85 C, low R and C
   * - sources, fine output resistance at code 8
     - 10.1 MOhm
     - ff, 1.7 V, 85 C, low R and C
   * - cmfb, phase margin
     - 47.1 deg
     - ss, 1.9 V, -40 C
   * - startup, settling
     - 0.94 us
     - ss, 1.7 V, -40 C, low R and C
   * - noise, input-referred estimate
     - 236.1 uV
     - ff, 1.7 V, 85 C, low R and C

Only the headroom measure failed, at 1.9 V and -40 C, because its sweep
stopped at 1.7 V while I1 was still within 2%. The sweep now runs to the
supply. The residue, convert and powerup benches were not part of that run.

The stage's two shortest benches, oxide (two residue cycles) and powerup (the
first sample after a held reset), were then run at the same six corners on
the extracted core (signoff sim of benches/crossings.toml at commit 2dccee4).
The table gives the figures.

.. list-table::
   :header-rows: 1

   * - Corner
     - Switch device voltage (V)
     - First sample, VO - VIN (mV)
   * - ss, 1.9 V, -40 C
     - 2.070
     - 0.001
   * - ss, 1.7 V, 85 C
     - 1.899
     - 0.027
   * - ff, 1.7 V, 85 C, low R and C
     - 1.826
     - 0.032
   * - ff, 1.9 V, -40 C
     - 2.042
     - 0.002
   * - ss, 1.7 V, -40 C, low R and C
     - 1.912
     - 0.001
   * - ff, 1.9 V, 85 C, high R and C
     - 2.043
     - 0.025

The first sample holds everywhere. The device voltage exceeds the 1.95 V
rating at every 1.9 V corner and stays within it at every 1.7 V corner, as
at ff_hot, so it is the same failure that signoff/pending lists for the
switch_oxide row. The convert and residue benches were not run at the
crossed corners.

8. Studies
==========

8.1 Comparator offset of three sigma
------------------------------------
The convert bench was run with a 2.1 mV offset of each sign in series with
the comparator input (3 sigma of the 0.7 mV budget), at ss_cold and ff_hot
on the extracted core (signoff sim of benches/studies.toml at commit
2dccee4). Every trim stays two codes or more from either end of the range,
and every code error is within the 4 LSB of a corner. The table gives the
figures.

.. list-table::
   :header-rows: 1

   * - Corner and offset
     - Trim code
     - Offset per code (LSB)
     - Code error after trim (LSB)
     - Before trim (LSB)
   * - ss_cold, +2.1 mV
     - 7
     - -2.75
     - 2.571
     - 2
   * - ss_cold, -2.1 mV
     - 11
     - -2.625
     - 1.000
     - 8
   * - ff_hot, +2.1 mV
     - 4
     - -3.375
     - 1.000
     - 14
   * - ff_hot, -2.1 mV
     - 7
     - -3.375
     - 1.143
     - 4

The inputs beyond the range read 0 and 1023 in all four runs.

8.2 Low trim codes at ss_cold
-----------------------------
The design review (finding D5) estimated that a part whose trim solves a code
below 5 at ss_cold ends its fine ramp too late near the top of the swing. The
fine current at code c is (15 + c)^2 / 23^2 of its value at code 8, so code 0
gives 43% of it. Single residue cycles of the stage on set A with d = 0 were
run at ss_cold at codes 0, 2 and 4 and inputs of 0.65, 0.90 and 1.15 V (the
residue bench's cycle deck, extracted core with merged fingers, cells of
commit d8b6f24, hand run). The table gives the end of the fine ramp after the
falling edge and its margin against the 83.3 ns half period; the fine-ramp
row asks for 20%.

.. list-table::
   :header-rows: 1

   * - Trim code
     - VIN 0.65 V (VO near 0.4 V)
     - VIN 0.90 V (VO near 0.9 V)
     - VIN 1.15 V (VO near 1.4 V)
   * - 4
     - 54.1 ns, 35.1%
     - 63.5 ns, 23.8%
     - 68.8 ns, 17.5%
   * - 2
     - 63.3 ns, 24.1%
     - 72.4 ns, 13.1%
     - 76.2 ns, 8.5%
   * - 0
     - 74.0 ns, 11.2%
     - no fine decision
     - no fine decision

A part that needs code 4 or less at ss_cold therefore misses the fine-ramp
margin near the top of the swing, and at code 0 its fine phase does not end
within the half period. The nominal part solves code 9 at ss_cold and a
3-sigma comparator offset codes 7 and 11 (note 8.1), so such a part lies
beyond the spread that the trim range was sized for. The trim does not reject
it, because the code alone does not tell ss_cold from ff_hot, where code 4 is
the 3-sigma case and ends its fine ramp in time. This stays open in
signoff/pending (low_code_fine_ramp).

8.3 Trim at room temperature
----------------------------
A part is trimmed once, at the tester's temperature. `make trim-room` takes
the four tester conversions at 27 C on the process and supply of ss_cold and
ff_hot, solves the code, and converts the eight levels and the inputs beyond
the range at the corner's own temperature with that code (signoff sim of
trim_at_room in benches/studies.toml at commit 5d34d14, extracted core with
merged fingers).

.. list-table::
   :header-rows: 1

   * - Corner
     - Code solved at 27 C
     - Code solved at the corner (CI run at 3a6446d)
     - Offset per code at 27 C (LSB)
     - Code error at the corner (LSB)
     - Before trim (LSB)
   * - ss_cold
     - 8
     - 9
     - -2.75
     - 3.286
     - 1
   * - ff_hot
     - 7
     - 5
     - -3.0
     - 4.429
     - 3

The inputs beyond the range read 0 and 1023 in both. At ss_cold the error
stays within the design target of 4 LSB. At ff_hot it misses it by
0.43 LSB: from 27 C to 85 C the mid-scale offset at code 8 moves by about
6 LSB (-2.75 LSB in this run against -8.75 LSB in the tester record of
the CI run at 3a6446d), so the fine overshoot grows with temperature at the
fast corner while the correction step does not. On the ff process at 1.9 V,
from 27 C to 85 C, I2 at code 8 rises from 17.67 to 20.18 uA (sources bench,
schematic) and the core's fine decision time from 3.243 to 3.443 ns (decision
bench, extracted core), both signoff sim on a scratch configuration with a
27 C ff corner at commit 5d34d14. The weak-inversion beta multiplier sets
n kT/q ln K / R, so every current rises with temperature, and the overshoot,
about I2 times the decision time, grows by about 21%. Making it track needs a
fine current that falls as the comparator slows with temperature, or a
correction step that grows with it. The first changes I1/I2 over temperature,
which the plan fixes, and neither was tried here; the row stays open in
signoff/pending (trim_room).

8.4 The 64-level sweep
----------------------
`make sweep` trims the part from the four tester conversions and converts 64
levels spread evenly from 0.4 to 1.4 V at that code. It was run at each corner
on the extracted core with merged fingers (signoff sim of sweep in
benches/sweep.toml, cells and benches of commit d8b6f24). At 1.4 V the ideal line reaches 1024 and the
code stops at 1023, so the top level always reads -1 LSB; the table gives
that figure and the worst of the other 63 levels.

.. list-table::
   :header-rows: 1

   * - Corner
     - Trim code
     - Worst error (LSB)
     - Worst below 1.4 V (LSB)
   * - tt
     - 8
     - 1.000 at 1.4 V
     - +0.889 at 0.844 V
   * - ss_cold
     - 9
     - 1.000 at 1.4 V
     - -0.762 at 0.448 V
   * - ff_hot
     - 5
     - +2.127 at 0.892 V
     - +2.127 at 0.892 V

The design target of 2 LSB at tt is met. At ff_hot the errors sit about
1.5 LSB above the line over the whole range, the remainder of a trim step of
3.5 LSB a code (signoff/pending, trim_step), and stay within the 4 LSB of
the corner row.

9. Model and trim
=================

9.1 VO moves by tens of millivolts after the sample
---------------------------------------------------
The model takes its residues from single residue cycles of the stage. VO at
the fall of S, the figure that the residue bench reads, is not what the next
cycle starts from. After S the sub-ADC's strobe and the switch edges kick the
floating VO by 33 to 68 mV at tt before the end of the low half, and the
summing node of the sampling set follows it. The summing switch of that set
also carries the fine-ramp current of its 1 pF until it opens, so its node
sits 3.4 mV below VCM when the sample is taken. The model therefore reads each
cycle's result as the charge that the sampling set holds: VO at the end of the
low half, less the summing node's move since S divided by the node's share of
a step on VO. The share was first taken from the capacitor values (1.063 for
0.941); a step on a sampling set alone gives 0.932 at tt, and the 1% between
them was worth 0.5 mV over the kick. The share is now measured at each corner
in the same wave as the cycles. At tt the held sample lies 0.48 to 0.56 mV
above VO at S on the ten cycles at code 8, and 0.23 and 0.81 mV above it at
codes 4 and 12 (the cycles of signoff sim of model at tt, commit 00447f0),
and the model's offset is taken from it.

9.2 A third tester code did not find the better neighbour
---------------------------------------------------------
The trim solved a straight line through the offsets at codes 4 and 8, and at
ss, 1.7 V, 85 C with high R and C it kept code 7 (+2.4 LSB over the range)
where code 8 leaves -1.75 LSB. A third tester code was tried first, at 12,
with the offset interpolated on the parabola through the three codes. At that
corner the tester read 240 and 752 at code 12 (signoff sim of the tester bench
of benches/crossings.toml at ss_hot, cells of commit 4dcda64), which puts the
parabola at +1.44 LSB at code 7 against -1.75 at code 8, so it kept code 7
again, while the two levels at code 7 measure +2.25 LSB. The step between
neighbouring codes grows faster than the square law of the DAC at that
corner, and no fit through codes 4 to 12 resolves it to the 0.5 LSB to which
each offset is known. The tester now takes the trim in two steps: the zero
of the square law through codes 4 and 8 gives the nearest code and its
neighbour across the zero, both levels are converted at those two codes, and
the code with the smaller measured offset is kept. The part above keeps code
8.

9.3 The model missed the transistors by 3 LSB at ff_hot
-------------------------------------------------------
With the overshoot taken on a parabola through codes 4, 8 and 12, the model
read the eight levels 2 to 3 LSB below the transistors at ff_hot (trim code 6)
and up to 2 LSB below at ss_cold (code 9), against 1 LSB at tt (signoff sim of
convert at each corner, commit 00447f0 with the model's fit of that tree).
The first suspect was the input sample: set A takes VIN from a static VO and
every later sample is taken at the end of a fine ramp, so a fit that started
from VIN could count the tracking error in every cycle. Read before the
transfer, that error is -0.13, +0.09 and +0.01 mV at ff_hot, ss_cold and tt,
too small to matter; the fit now takes each set's input from its own charge
all the same. The cause was the trim DAC. At ff_hot the transistors' offset
moves 5.5 LSB from code 4 to 6 and 8.5 LSB from 6 to 8, and a cycle at code 6
gives 8.33 mV of overshoot change against code 8 where the parabola gives
7.01 mV. The convert bench now runs a cycle at its trim code beside the levels,
the model bench one at each code of its second trim step, and the model keeps
a table of the overshoot at every code with the measured codes as measured.
The model then reads within 1, 2 and 1 LSB of the transistors at tt, ss_cold
and ff_hot (the same fit from a scratch bench through signoff sim at each
corner, against the transistor codes of the convert runs above, and again in
the CI run at commit 24a60c6). At ss_cold it still reads
about 1.5 LSB low on every level, and at code 8 its offset is 2 LSB below the
tester's; the cause of that is not found.
