Mixer load at half its value
============================

Seen
----
The LO load of the drive file, 20 um and 10 um of inverter gates, was taken as 100 fF but was never measured. A transient ramp of LO from 0 to 1.2 V at tt showed 63 fC, 52 fF over the swing. Every bench with LO loaded had run with half the specified load.

Cause
-----
The sum of gate areas was taken for the capacitance, while over a full swing each device is off for part of it.

Fix
---
The load is 40 um and 20 um, 120 fC from 0 to 1.2 V at tt, 100 fF over the swing. With it, lo_buffer alone swings 0.60 V at ss_hot (buffer_start bench, schematic), on the plan's 0.6 V budget, and the phase margin at tt falls from 79.6 to 67.6 deg.
