Switch oxide, attempt 4: plates held until the gate has charged
===============================================================
Row: switch_oxide (at most 1.95 V). Record of one attempt; the design notes,
section 4.10, give the circuit and the analysis.

Cause found: with the extracted core the summing switch's plate was released
three gate delays after closing while the boosted gate still drew charge, and
it followed the top plate to 0.119 V below VSS at ff_hot (2.018 V on its hold
devices).

Change: the late stages of the summing, comparator and DZ switches fall
through a pull-down of l = 0.5 um into a 4 um gate (commit d8b6f24).

Result: 1.931, 1.939 and 1.993 V at tt, ss_cold and ff_hot on the extracted
core (signoff sim of oxide at commit d8b6f24, and the CI run at commit
cec7b7e), against 1.951, 1.940 and 2.018 V before. Kept. At ff_hot 74 of 206
devices stay above 1.95 V: CMOS gates of the sets overshoot the 1.9 V supply
or undershoot VSS by up to 85 mV on 60 ps input edges, and INSW, the output
of the kit's own and2_1 cell, reaches 1.980 V. The rating leaves 50 mV for
every edge, so the row needs slower edges on every control net or
thick-oxide switches, which change the plan of the capacitor sets.
