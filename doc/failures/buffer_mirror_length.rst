Buffer mirrors after a change of the reference diode
====================================================

Seen
----
After bias_mirror's reference diode moved to l = 2 um, the follower sink and the inverter's replica drew about four times their intended current.

Cause
-----
The mirrors in lo_buffer kept l = 1 um against a diode of l = 2 um.

Fix
---
Every mirror of VBN copies the diode's length and finger width.
