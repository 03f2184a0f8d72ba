Switch oxide, attempt 2: a follower on VREFN
============================================
Row: switch_oxide (at most 1.95 V). Record of one attempt made while the
bootstrap plates were reworked; the design notes, section 4.8, record it in
one sentence, and this record says no more than that sentence about the
attempt.

Change: a follower on VREFN.

Result: it drew current from the reference and moved the residue by 0.16 mV.
Not kept.

Row now: after attempt 4 the figure at ff_hot is 1.993 V, set by the
bootstrap of the summing-switch dummy of set B. At tap 4 of the transfer
cycle (144.98 ns) xm_sumd_tc (V_GD) and xm_sumd_tg (V_DS) reach 1.993 V and
stay above 1.95 V for 0.212 ns at VIN 0.40 V and 0.219 ns at VIN 1.40 V
(signoff sim signoff/revramp.toml oxide --corner ff_hot, extracted core,
working tree on top of commit 644c752). Attempt 4 gives the devices that
follow.
