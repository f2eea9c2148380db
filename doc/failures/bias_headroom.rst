Bias outputs following the supply
=================================

Seen
----
In the first bias_mirror, VBB moved from 1.00 V to 1.17 V and VBS from 0.76 V to 0.82 V as VDD went from 1.08 V to 1.32 V at tt (operating point of the whole macro).

Cause
-----
Both came from a PMOS copy of the load diode, whose saturation voltage is about 0.3 V. A stack of two NMOS diodes for VBB left that PMOS 0.08 V at 1.08 V, so its current, and with it VBB, followed the supply.

Fix
---
A second PMOS diode of low current density (16 um, l = 1 um at 20 uA) feeds VBS and VBB with 0.15 V of headroom. VBB is now one NMOS diode with an rppd above it, about 0.7 V, and VBS a diode at the follower's current density with 0.3 V of rppd above it.
