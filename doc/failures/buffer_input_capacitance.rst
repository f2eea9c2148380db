Buffer input capacitance over the supply
========================================

Seen
----
The capacitance that lo_buffer adds to XD changed by -1.23 fF from 1.08 to 1.32 V at ss_cold, against the pushing budget of 1 fF per side.

Cause
-----
Most of it (0.85 fF) came back through the follower from the mixer-gate load, whose gate capacitance follows its own supply.

Fix
---
A smaller coupling capacitor (6 x 6 um) and follower (12 um), with a larger inverter to win back the swing. The change is now -0.99 fF at ss_cold (buffer_loop bench, schematic).
