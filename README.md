# revramp

revramp is a 10-bit, 500 kS/s cyclic ADC hard macro on SKY130 for the
housekeeping and sensor inputs of a microcontroller. It converts a
single-ended input from 0.4 V to 1.4 V on a 1.7 V to 1.9 V supply, at a 6 MHz
clock and 12 cycles a conversion. One residue stage is reused in every cycle.
Its residue amplifier is comparator-based switched-capacitor (CBSC): a
threshold comparator with a band-limiting preamplifier, a coarse PMOS ramp
current I1 and a fine NMOS ramp current I2 take the place of the op-amp. A
production trim of I2 matches the fine overshoot to a fixed correction step.

## 1. Block diagram

```
  VIN ──[input switch]──┐
                        ▼
  VREFP VCM VREFN ──► cap set A ◄──► VO (stage output) ◄── I1 coarse ramp (PMOS cascode)
                      cap set B ◄──┘    │    ▲            I2 fine ramp (NMOS, 4-bit trim) ◄── TRIM[3:0]
                          │ VX          │    └── preset switch to VSS
                          ▼             ▼
                   comparator       sub-ADC (two latches on a res_high_po ladder)
        (preamplifier and CMFB,         │ d = -1, 0, +1
         threshold stage,               ▼
         phase latch E1 E2 S) ────► sequencer, cycle count, redundancy correction
  CLK, RST_N ─────────────────────►  (SystemVerilog on sky130_fd_sc_hd) ──► CODE[9:0], VALID
  bias (weak-inversion beta multiplier with start-up) ──► every block
```

The comparator and both ramp sources form the core (cells/revramp_core.spice).
It is drawn by layout/revramp_core.tcl, a Magic script on the PDK's device
generators, and signed off in its own configuration, signoff/revramp_core.toml
(DRC in Magic and KLayout, LVS in Netgen, and the comparator's fine decision
time on the extracted core). Every stage bench of signoff/revramp.toml takes
the extracted core through its layout key. The other blocks are one SPICE
subcircuit a file under cells/, and cells/revramp.spice joins them.

The datasheet, doc/datasheet.rst, gives the macro's pins, operating
conditions, characteristics at every corner, timing, power, production trim
and known limits.

## 2. Ports

The macro has the ports in the following table.

| Port | Direction | Function |
|---|---|---|
| VDD, VSS | supply | 1.7 V to 1.9 V, ground |
| VIN | analog input | 0.4 V to 1.4 V |
| VREFP, VCM, VREFN | analog input | 1.4 V, 0.9 V, 0.4 V |
| CLK | input | 6 MHz, 50% duty cycle |
| RST_N | input | asynchronous reset, active low, taken on its falling edge |
| TRIM[3:0] | input | I2 trim code, static |
| CODE[9:0] | output | result, CODE = floor((D + 1024) / 2), held until the next |
| VALID | output | high for one clock period when a new CODE is out |

## 3. Results

The table below gives every row of the specification, and the project's own
rows, with its figure at each corner. Corners are tt (1.8 V, 27 C), ss_cold
(1.7 V, -40 C, high R and C) and ff_hot (1.9 V, 85 C, low R and C). Every
figure comes from the whole CI run at commit da09874 on a clean clone, which
ended with SIGNOFF OPEN for revramp (every row that failed stands in
signoff/pending) and SIGNOFF PASS for revramp_core. The view column names
what the bench simulates. Extracted means the drawn core, extracted with its
parallel fingers merged (design note 5.9), with the other blocks from their
schematics. The PDK's logic cells inside the stage (switch drivers, sub-ADC)
are taken from the PDK's cell netlists, which carry no junction areas or
wiring, and each conversion of the convert bench is the first after the
operating point. The code error, the trim code and the error before trim were
not measured on conversions after the first or with those cells' junction
areas and wiring. Schematic means every block from its schematic. Model means
the real-number model with its parameters from residue cycles of the extracted
core's stage at the same corner.

| Row | Limit | View | tt | ss_cold | ff_hot | Bench | Status |
|---|---|---|---|---|---|---|---|
| Code error after trim, typical (LSB) | at most 3 | extracted | 1.000 | | | convert | met |
| Code error after trim, every corner (LSB) | at most 4 | extracted | 1.000 | 1.000 | 1.000 | convert | met |
| Code error before trim (LSB) | printed | extracted | 1 | 3 | 9 | convert | |
| Trim code, offset per code between codes 4 and 8 (LSB) | printed | extracted | 8, -2.875 | 9, -2.75 | 6, -3.5 | convert | |
| Offset left at the trim code (LSB) | printed | extracted | 0.667 | 0.500 | -0.167 | convert | |
| Code error with mismatch, 3 samples (LSB) | at most 3 | extracted | 1.571, 1.000, 1.857 | | | convert | met (trim codes 9, 8, 8) |
| Inputs beyond the range, distance from code 0 and 1023 | at most 0 | extracted | 0, 0 | 0, 0 | 0, 0 | convert | met |
| Wrong decisions above the range, late coarse decisions | at most 0 | extracted | 0 | 0 | 0 | overrange | met (4, 3 and 3 cycles in the last 15 ns) |
| Model against transistors on the 8 levels (LSB) | at most 2 | model, extracted | 1 | 2 | 1 | convert | met |
| SNDR, -1 dBFS (dB) | at least 50 | model | 59.39 | 59.61 | 58.66 | model | met, and the 55 dB stretch row |
| SFDR, -1 dBFS (dB) | at least 60 | model | 79.98 | 83.09 | 73.98 | model | met |
| Residue deviation (mV) | at most 1.0 | extracted | 0.091 | 0.195 | 0.086 | residue | met |
| Fine ramp margin (%) | at least 20 | extracted | 44.5 | 29.3 | 50.7 | residue | met |
| Handover margin (mV) | printed | extracted | 70 | 46 | 91 | residue | |
| DAC step error (mV) | printed | extracted | -0.63 | -0.53 | -0.87 | residue | |
| Coarse headroom (V) | at least 1.4 | schematic | 1.592 | 1.533 | 1.644 | sources | met |
| Input-referred noise, estimate (uV rms) | at most 250 | extracted | 181.7 | 169.0 | 216.4 | noise | met; the 150 uV stretch row is missed |
| Power (mW) | at most 0.8 | extracted | 0.529 | | | power | met |
| CMFB phase margin (deg) | at least 45 | schematic | 55.1 | 54.5 | 57.6 | cmfb | met |
| Bias start-up (us) | at most 10 | schematic | 0.69 | 0.72 | 0.52 | startup | met |
| First sample after a held reset, VO - VIN (mV) | at most 0.49 | extracted | 0.037 | 0.015 | 0.012 | powerup | met |
| Switch device voltage (V) | at most 1.95 | extracted | 1.929 | 1.939 | 1.993 | oxide | missed at ff_hot for 0.225 ns, out of reach after four attempts |
| Fine decision time of the core (ns) | at most 5.5 | extracted | 3.603 | 4.364 | 3.443 | decision | met |
| Logic bench: failed checks, unknown outputs after reset | at most 0, 0 | RTL and model in Icarus | 0, 0 | | | logic | met |
| Stock flow: violations, setup and hold slack (ns) | 0, at least 0, at least 0 | routed gates | 0, 6.882, 0.283 | | | flow | met, worst of the slow and fast corners |

The power deck takes the extracted core through the layout key, as every
stage bench does. The fine decision time is the row of
signoff/revramp_core.toml in the same run. The planted faults are caught in
the same run: the model fault (C2 about 3% small in both sets) brings SNDR to
46.28 to 46.34 dB (spec:sndr), the start-up device left out gives 40 us at
ss_cold (spec:bias_startup), the correction sum without its carry-in fails
21815 checks of the logic bench (spec:logic_bench), and the crossed input-pair
drains of the drawn core fail LVS.

With its release bars (`signoff run signoff/revramp_core.toml --release`,
on the clone of the CI run at commit da09874), the core's configuration ends
with SIGNOFF PASS. The release run of signoff/revramp.toml has not been made
yet; its one open row in that CI run is switch_oxide, recorded as out of
reach, and signoff/pending still holds the items in its list.

The run took 102 minutes on 8 cores and 743 minutes of CPU (user and system,
measured around .ci/run), against the 45 minute target, and did not keep
within 95 minutes (signoff/pending, ci_time). The table below gives each
bench's CPU in that run, from the cpu_min figure that each command bench
prints (the total of its ngspice runs, or of its flow) and from the file
times of the decks.

| Bench | Runs | CPU minutes |
|---|---|---|
| convert | 3 corners with 16 to 18 conversions and the model fit, 3 samples with 14 conversions | 441 (58 to 94 a run) |
| residue | 3 corners, 4 to 8 conversions and 35 cycles each | 159 |
| model | 3 corners, 15 to 16 cycles, a staircase, a step and the noise runs each | 29 |
| overrange | 3 corners, 12 residue cycles each | 26 |
| power | tt, one conversion with the logic as gates | about 22 |
| noise, oxide, powerup | 3 corners each | 11 |
| sources, cmfb, startup | 3 corners each | about 6 |
| flow | the stock OpenROAD flow, slow and fast corners | 5 |
| logic | the Icarus bench and the model's ramp | 1 |
| faults | model fault at 3 corners, start-up fault, logic fault | about 30 |
| revramp_core | layout, DRC, LVS, extraction, decision bench | about 5 |

## 4. Production trim

The trim is taken on the tester in two steps, at two DC levels, 0.65 V and
1.15 V. The mean error of the two levels at a trim code is the residue offset
there, because a gain error moves the two levels in opposite directions.

1. The tester converts both levels at trim codes 4 and 8 and writes the four
   codes to a record. `python3 -m revramp.trim RECORD` then stops with exit
   status 1 and names the two codes that it needs next: the zero of the
   offset, taken as linear in I2, whose DAC follows ((15 + code) / 23)^2,
   gives the nearest code and its neighbour on the zero's other side.
2. The tester converts both levels at those two codes (where not converted
   already) and adds them to the record.
3. `python3 -m revramp.trim RECORD` prints the code of the two whose measured
   offset is the smaller (the nearest code on a tie).

At codes below 4 the fine ramp of the drawn core cannot take back the coarse
overshoot within the low half at ss_cold (design note 6.6). One code moves the
offset by 3 to 4 LSB, unevenly, and each measured offset is known to 0.5 LSB
only, so a code solved from codes 4 and 8 alone can be the worse neighbour
(design note 9.2). The record is plain text, as in the following example from
the CI run at commit 24a60c6 at ss_cold.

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

A record is rejected with a message and exit status 1 when it has a bad header
(a record of format 1, which holds the first step only, included), a
non-numeric field, a code outside 0 to 1023, a missing level, no conversions
at codes 4 and 8 or at the two codes of the second step, when the offset per
code between codes 4 and 8 lies outside -0.55 to -4.42 LSB (-0.5 to -4 LSB
between codes 0 and 8, scaled by the trim law), or when the zero lies outside
codes 0 to 15. A code of 0 or 15 is printed with a note. The convert bench
prints the offset left at the chosen code (residual_offset_lsb), the mean
error of the six levels inside the range against an ideal stage's own codes.

## 5. Model

model/revramp_model.sv is a real-number model of the macro in SystemVerilog.
It instantiates the sequencer, rtl/revramp_logic.sv, unchanged, and writes
the residue stage as its equations. Each residue cycle of set X gives

    VO = VCM + g_X (s - VCM) - (g_X - 1) (v_DAC,X(d) - VCM) + e_X + e_trim(code)

bent by b_X (VO - VCM)^2, where s is the charge that set X holds, written as
the VO that it sampled. The other set samples VO, and the sub-ADC compares it
with its two thresholds. The parameters, in the table below, are fitted at the
corner being run from single residue cycles of the stage (the residue bench's
cycle deck), a staircase on the sub-ADC and a step on a sampling set.

| Parameter | Source |
|---|---|
| gain g_X, offset e_X and bow b_X of each set | three d = 0 cycles a set, VO at 0.42, 0.9 and 1.38 V |
| DAC levels v_DAC,X(-1) and v_DAC,X(+1) | one d = -1 and one d = +1 cycle a set, VO at 0.9 V |
| e_trim(code), against code 8 | cycles on set A at codes 4 and 12 and at the trim code, a parabola through 4, 8 and 12 for the rest |
| set A's sample of VIN against VIN | the same cycles, before the transfer |
| sub-ADC thresholds | a staircase of 4 mV steps on VO, one strobe a step |
| summing node's share of VO | a step on VO with a sampling set's switch open |
| noise | the noise bench's terms, from a fixed seed |

The residue of a cycle is the charge that the sampling set holds once its
summing switch has opened, read at the end of the low half through the
summing node's share of VO, because the sub-ADC's kickback moves VO by tens of
millivolts after S (design note 9.1). The noise is an estimate, drawn from a
fixed seed and sized from the noise bench's .noise terms: the input sample's
kT/C once a conversion, the residue kT/C, comparator thermal and held-offset
terms every cycle, and the flicker term once a conversion and added in every
cycle.

The model bench (`model` in signoff/revramp.toml) fits the parameters, runs
the production trim on the model's own tester conversions (with a cycle at
each code of the second step), and converts a
-1 dBFS sine of 4096 conversions at 1021 cycles, computed from the conversion
index. It first converts the same sine on an ideal stage through the same
sequencer and stops unless that gives 60.96 dB within 0.3 dB. SNDR, SFDR and
ENOB come from an FFT with no window (revramp/spectrum.py). The convert bench
fits the same parameters in its first wave at tt, ss_cold and ff_hot, with a
cycle at its trim code beside the levels, converts
its eight levels on the model at the transistors' trim code and prints the
largest difference as model_diff_lsb, with the model's offsets at the tester
codes beside the tester record's. The model runs without noise there, as the
transistor benches do.

## 6. Use

The tools are ngspice, Icarus Verilog, Yosys, Magic, Netgen, KLayout, Python 3
with NumPy and pytest,
the sky130A PDK under $PDK_ROOT, and the sign-off command `signoff`, which the
project needs and does not contain. The following command converts one DC
level (LEVEL, in volts) on transistors, with the sequencer acting.

    make convert LEVEL=0.9

It builds the sequencer views and the core's layout, then runs the convert
bench of benches/studies.toml through `signoff sim` at tt (CORNER=ss_cold or
ff_hot for another corner), with the extracted core in the stage. The bench
takes the production trim of section 4 as the convert bench of
signoff/revramp.toml does, without the model fit, and converts LEVEL at the
trim code that it solves. It prints the trim code, the code, the code of an
ideal stage with the sequencer's redundancy correction (ideal_code), the
difference in LSB (error_lsb) and the CPU minutes of its ngspice runs
(cpu_min), and leaves its decks and logs in build/convert_tt. Run on a fresh
clone at commit cc89390 with an empty HOME, it read 0.9 V as 513 at trim code
8, against an ideal 512, within the 3 LSB of the typical corner. Its 7
conversions took 35.0 CPU minutes, and the command 19 minutes of wall time,
layout included, on a machine that was running other simulations at the same
time. WORKERS caps the ngspice runs at
that many at once (one a core when unset).

The following command builds the sequencer views and the core's layout, runs
the tests, and then runs `signoff run` on each configuration in signoff/.

    make check

The studies outside CI are make targets, each run with `signoff sim` on a
configuration under benches/. Their results are recorded in
doc/design_notes.rst, failures too.

| Target | What it runs |
|---|---|
| `make sweep CORNER=tt LEVELS=64` | production trim, then a DC sweep of LEVELS levels at one corner, into build/studies/sweep_CORNER |
| `make crossings` | sources, cmfb, startup, noise, oxide and powerup at six crossed corners |
| `make trim-room` | the eight levels at ss_cold and ff_hot with the code solved at 27 C |
| `make offset` | convert with a 2.1 mV comparator offset of each sign at ss_cold and ff_hot |
| `make tester CORNER=tt CODES="10 11"` | the tester levels at the given trim codes (STUDY_CONFIG=benches/crossings.toml for its crossed corners) |
| `make overrange` | conversions from 1.400 to 1.460 V at ss_cold and ff_hot, with levels aimed at the late-decision windows |
| `make flow` | the stock OpenROAD flow on the sequencer (also the flow bench of the sign-off run) |
| `make layout` | the core's GDS under build/layout |

Only a last line of SIGNOFF PASS from `signoff run` is signed off. Items not
yet met stand in signoff/pending, each with its figure or its reason, and CI
prints that list.
