Transient time of the osc bench
===============================

Seen
----
With one switch instance per unit (354 transistors in the bank), the osc transient at tt had not finished after 15 minutes. A 20 ns slice took 15.4 s, about 38 minutes for the whole 3 us.

Cause
-----
The step is held at 5 ps, so the run takes 600,000 points, and the time per point grows with the number of transistors that the model evaluates.

Fix
---
The unit switches of a bit are one instance with the kit device's m, and one driver per bit serves both sides, so the bank has 72 transistors. The same slice then takes 4.5 s.

The whole transient still takes about 14 minutes of one thread in the CI run, where eight benches run at once, against the plan's 10 minutes. This stays open in signoff/pending.

Drawn blocks
------------

The same cost returned with the layouts. The extracted pierce_amp brings every finger of M1, the load and the cascode as a device of its own (207 MOS instances in the osc deck against about 120 with the schematic), and in a CI run with eight benches at once the osc transient had not finished after 30 minutes, three time-outs, at any corner. The per-unit trim_bank, extracted, ran 40 ns of the transient in 115 s of one thread, about 140 minutes for the whole 3 us. The whole-macro benches therefore simulate both blocks' schematics, with the amplifier's extracted wiring added at the top level, and both blocks are signed off in their own configurations. A shorter osc run (a start from a charged resonator, as the disable bench does) or a reduced extracted netlist would let the macro simulate them; neither is done yet, and both stand in signoff/pending.
