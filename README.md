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

The comparator and both ramp sources form the core (cells/revramp_core.spice),
which is the part to be drawn. The other blocks are one SPICE subcircuit a
file under cells/, and cells/revramp.spice joins them.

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

The table below gives every row of the specification with its figure at each
corner. All figures are schematic (no part is drawn yet) and come from the
whole CI run named under the table. Corners are tt (1.8 V, 27 C), ss_cold
(1.7 V, -40 C, high R and C) and ff_hot (1.9 V, 85 C, low R and C).

RESULTS_TABLE

## 4. Production trim

The tester converts 0.65 V and 1.15 V at trim codes 8 and 0 and writes the
four codes to a record. `python3 -m revramp.trim RECORD` reads it, fits the
residue offset as a straight line in the trim code, and prints the code whose
offset is closest to the ideal quantization error. A record with a bad
header, a non-numeric field, a code outside 0 to 1023 or a missing level is
rejected with a message and a non-zero exit.

## 5. Use

The tools are ngspice, Icarus Verilog, Yosys, Python 3 with NumPy and pytest,
the sky130A PDK under $PDK_ROOT, and the sign-off command `signoff`, which the
project needs and does not contain. The following command converts one DC
level at tt on transistors, with the sequencer acting, and prints the code.

    make convert LEVEL=0.9 TRIM=7

The following command builds the sequencer views, runs the tests, and then
runs `signoff run` on each configuration in signoff/.

    make check

Only a last line of SIGNOFF PASS from `signoff run` is signed off. Items not
yet met stand in signoff/pending, each with its figure or its reason, and CI
prints that list.
