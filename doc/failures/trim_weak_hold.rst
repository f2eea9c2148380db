Weak hold device breaking the binary weighting
==============================================

Seen
----
With a long PMOS (0.15 x 4 um, gate at VSS) as the off-state hold of each bit, every bit's plate carried about 2.5 fF more, whatever the bit's size.

Cause
-----
A device in strong inversion with megohms of resistance needs a long channel, and its channel capacitance sits on the plate. One such device per bit adds the same capacitance to bit 0 as to bit 6.

Fix
---
One minimum PMOS finger per unit, run in weak inversion from a replica bias (GW), gives 3 to 6 Mohm and 0.1 fF per unit, so the hold scales with the bit.
