Capacitance of the drawn bank
=============================

Seen
----
With both drawn blocks extracted in the macro, the negative-resistance ratio fell to 2.75 at ss_hot (sample 8 of 16) against the row's 3.0, and every frequency came out about 1600 ppm low (negres bench, ``signoff sim`` with a scratch configuration that named both reduced netlists).

Cause
-----
The bank had been sized on its schematic with estimated wiring of 6 fF per top plate and 0.15 fF per plate. bank_cap on the extracted bank alone gave 489 and 835 fF on XG at codes 0 and 127 against 339 and 622 fF for the schematic. About 105 fF of each half's extra load is wiring from the top plate to fixed nets (74 fF to VSS, 20 fF to VDD and 6 fF to VBB in the extraction), and each unit switches 2.72 fF against 2.23 fF, because the Metal4 sheet under each half-row couples the plate to its own top plate. The larger C1 and C2 at code 127 raised gm_crit by about 18%.

Fix
---
The generator's sizes were set against the extracted bank rather than the schematic. The unit capacitor went from 1.4 to 1.28 um and the fixed capacitors from 11.9 and 11.2 um to 6.9 and 5.65 um. bank_cap on the redrawn and extracted bank then gives 338.9 and 624.7 fF on XG and 314.9 and 600.7 fF on XD at codes 0 and 127 (tt, no mismatch), within 3 fF of the schematic bank it replaces, and the schematic of the bank carries no estimated wiring any more. The macro's AC benches on both extracted blocks then met every row at the four corners (negres 3.32 worst at ss_hot, trim range 2499 ppm at ff_cold, largest step 28.4 ppm at ss_cold; ``signoff sim signoff/fbar_osc.toml negres spur trim pushing bias_loop buffer_loop buffer_start --corner ss_cold,ss_hot,ff_cold``). The transients met theirs too: the osc bench, then 3 us long, started in 1.26 us at worst (ss_hot) with 0.310 V at the resonator and 0.654 V at LO, and the disable bench gave at most 1.43 V across an lv device at ff_cold (``signoff sim signoff/fbar_osc.toml osc`` and ``disable`` at the four corners).

The units of the low bits, which share the two middle rows, still switch about 6% more than those of bits 4 to 6 (2.41 against 2.26 fF at tt), so the step from code 3 to 4 is the largest of the bank alone (2.53 fF against a mean of 2.25 fF). Their plates lie beside plates of other bits, with 0.29 to 0.38 fF per unit of extracted coupling between them, where the plates of bits 4 to 6 mostly face plates of their own bit. It is left as it is, because trim_step is met, but it costs range: a shield between the plates of the middle rows, tied to the top plate, would let the unit grow by about a tenth for the same largest step, an estimate from the bit weights above. It has not been drawn.
