Switch oxide, attempt 3: a smaller DZ capacitor
===============================================
Row: switch_oxide (at most 1.95 V). Record of one attempt made while the
bootstrap plates were reworked; the design notes, section 4.8, record it in
one sentence, and this record says no more than that sentence.

Change: a smaller DZ capacitor.

Result: it moved the residue by 0.55 mV. Not kept.
