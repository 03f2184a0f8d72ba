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
cec7b7e), against 1.951, 1.940 and 2.018 V before. Kept.

Device that sets the figure: the bootstrap of the summing-switch dummy of
set B, the set that samples VO in the bench. At tap 4 of the transfer cycle
(144.9 ns at ff_hot, 21.5 ns after the rising clock edge) SUM_B rises and the
dummy's gate is pulled to VSS, while its bottom plate stays on VREFN until
the summing switch's late stage has fallen about 0.3 ns later. The top plate
holds about 2.0 V in that time, so xm_sumd_tc (V_GD) and xm_sumd_tg (V_DS)
reach 1.993 V at VIN 0.40 V and 1.988 V at VIN 1.40 V, and stay above 1.95 V
for 0.212 and 0.219 ns. The same pair gives the 1.931 V at tt (148.5 ns, VIN
0.40 V).

At ff_hot 74 of the 206 devices pass 1.95 V at some time in the cycle, and
every other device stays above it for 0.117 ns or less. Next come the TOV,
input and DZ bootstrap devices (xm_tov_bd, xm_in_bd and xm_dz_bd, 1.977 to
1.992 V for 0.022 to 0.033 ns), whose late-stage gates overshoot to 1.94 V
while their plates dip 35 to 53 mV below VSS, then the inverters of the sets
and of the input switch (1.977 to 1.984 V for 0.016 to 0.097 ns). INSW, the
output of the kit's and2_1, reaches 1.980 V for 0.097 ns, 13 mV under the
figure. With VIN at 1.40 V, VO reaches 1.955 V at 228.9 ns and the devices on
VO stay above the rating for 0.110 to 0.117 ns.

The figures of the two paragraphs above come from
`signoff sim signoff/revramp.toml oxide --corner ff_hot` and the same command
with `--corner tt`, with the extracted core (revramp_core from build/layout,
the other leaves as schematics), on the working tree on top of commit
644c752. Design note 4.10 lists the devices.

Without the dummy's stretch the worst device would still be xm_tov_bd at
1.992 V. The row needs changes to the bootstraps of the summing dummy and of
the TOV, input and DZ switches as well as slower inverter edges, or else
thick-oxide switches. Either changes the plan of the capacitor sets.
