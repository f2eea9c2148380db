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
