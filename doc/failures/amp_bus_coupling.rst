Coupling between the amplifier's XG and XD buses
================================================

Seen
----
The first drawn pierce_amp extracted 12.5 fF from XG to XD, against the 2 fF that the top level estimates between the blocks. A 1 um gap between the buses brought it to 7.3 fF. The redrawn block with the cascoded load and 40 fingers of M1 then gave 10.3 fF with the same XG bus.

Cause
-----
The XG and XD buses on Metal3 first ran side by side over about 45 um with 0.3 um between them. Most of the rest came from stitching XG up to its Metal3 bus between every pair of M1 drain straps, which put a Metal2 pad of XG 0.27 um beside each drain strap and the XG bus over every strap.

Fix
---
XG runs on a 0.5 um Metal1 strip over the gate bar alone, with no Metal3 bus, and the transmission gate and both damping branches sit at the end of the M1 row. The redrawn block extracts 3.2 fF from XG to XD. A 0.8 um strip gave 3.9 fF, so the strip is kept at 0.5 um as a trade against its resistance, which the capacitance-only extraction does not see.
