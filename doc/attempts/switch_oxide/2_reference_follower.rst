Switch oxide, attempt 2: a follower on VREFN
============================================
Row: switch_oxide (at most 1.95 V). Record of one attempt made while the
bootstrap plates were reworked; the design notes, section 4.8, record it in
one sentence, and this record says no more than that sentence.

Change: a follower on VREFN.

Result: it drew current from the reference and moved the residue by 0.16 mV.
Not kept.
