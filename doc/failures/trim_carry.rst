Carry error from the switch finger count
========================================

Seen
----
With one switch device of 2^k fingers per bit and one driver size for every bit, the 63 to 64 step came out 54 ppm at tt against 23 ppm for its neighbours (trim bench, schematic).

Cause
-----
The kit's model gives less drain capacitance per finger as ng grows (0.90 fF at ng = 2 against 0.76 fF at ng = 64), so the large bits had less off-state residue per unit than the small ones. The large switch gates were also held less firmly at AC ground.

Fix
---
The second driver stage scales with the bit, and every bit's switch is 2^k copies of one unit switch of 1.7 um on two fingers. The copies are given as the kit device's m, which gives the same frequencies as one instance per unit. The carry error at 63 to 64 is now 0.11 LSB at tt.
