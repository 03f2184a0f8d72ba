Switch oxide, attempt 1: gates discharged into the plates, plates released late
===============================================================================
Row: switch_oxide (at most 1.95 V). Record of one attempt; the design notes,
section 4.8, give the circuit.

Cause found: when a bootstrapped switch closed, its bottom plate was released
before the gate had charged and swung to -0.5 V, and the TOV and input
cascodes saw 2.37 V as the switch opened.

Change: the gates of the TOV, input and DZ switches discharge into their
bottom plates, every bottom plate stays on VSS for three gate delays after
closing, and the summing and comparator switches reach VREFN through a
separate device one delay later.

Result: the worst device went from 2.42 to 2.47 V to 2.061, 2.012 and 2.104 V
at tt, ss_cold and ff_hot (signoff sim of oxide at each corner, schematic);
1.945, 1.933 and 2.016 V in the CI run at commit bf90dfc. Kept.

Row now: after attempt 4 the figure at ff_hot is 1.993 V, set by the
bootstrap of the summing-switch dummy of set B. At tap 4 of the transfer
cycle (144.98 ns) xm_sumd_tc (V_GD) and xm_sumd_tg (V_DS) reach 1.993 V and
stay above 1.95 V for 0.212 ns at VIN 0.40 V and 0.219 ns at VIN 1.40 V
(signoff sim signoff/revramp.toml oxide --corner ff_hot, extracted core,
working tree on top of commit 644c752). Attempt 4 gives the devices that
follow.
