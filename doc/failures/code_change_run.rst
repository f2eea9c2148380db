Settling measurement on the code_change run
===========================================

Seen
----
The first ``make code_change`` at tt finished its transient in 37 minutes of one thread, but tools/settle.py refused the raw file: the frequency still moved by 0.52 of its 1 ppm band over the last 500 ns. The windows of 64 cycles there ran from -0.52 to +0.46 ppm about a steady mean of -0.02 ppm, with the same pattern from 2.8 us to the end of the run.

Cause
-----
The crossings of XD were placed by a straight line between the two samples about each one. The error of that line depends on where the crossing falls within the 5 ps step, and with 102.9 steps per carrier cycle that position drifts slowly from cycle to cycle. The error therefore does not average out over a window but beats, by up to 16 fs between the two ends of a window of 33 ns.

Fix
---
Each crossing is now placed on a cubic through the two samples on either side, found by Newton steps from the straight-line estimate. On the same raw file the windows from 3.0 us to the end then lie within 0.011 ppm of the final frequency. tests/test_settle.py holds a case with a second harmonic on XD at the bench's 5 ps step, which the straight-line crossings fail and the cubic ones pass. The figures of doc/code_change.rst come from a second ``make code_change`` with the fix.
