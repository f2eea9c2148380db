Running estimate below the transistors
======================================

Seen
----
The whole macro in transient (``make running``, 5 and 2.5 ps extrapolated to zero step, bias_mirror and lo_buffer schematic, pierce_amp and trim_bank from their reduced extractions) ran 143 to 154 ppm above the model's running estimate at code 0 and 80 to 120 ppm above it at code 127, at tt, ss and ff, 25 C and 1.2 V. The estimate's stated uncertainty was 51 to 113 ppm at code 0. The model's headroom amplitude also read about 25% above the osc transient's.

Cause
-----
The running solve scaled the amplifier's non-reciprocal part, y21 = y12 + k (y21 - y12), keeping its small-signal phase, and took the swing from the headroom. A driven transient of pierce_amp with its bias at tt (XG and XD on sine sources at the network's ratio, their DC level free) shows what that leaves out. At 0.30 V on XD the DC level of XG and XD falls from 0.516 V to 0.40 V. The drain current's fundamental turns in phase as the swing grows, because M1 enters triode at the bottom of the drain swing and the load stack drops out at its top: past the y22 part, the imaginary part of y21 goes from -0.54 mS at 0.22 V on XD to +0.47 mS at 0.51 V, while its real part falls from 4.86 to 1.22 mS. A real scale of y21 cannot carry that. In model runs at tt, ss and ff with a conductance of 1.6 mS added to y22 in the running solve alone, the estimate came within 20 ppm of the transistors at codes 0 and 127: the missing term is as large as that.

Fix
---
The model bench drives nine copies of pierce_amp with its bias at nine swings on XD (bench/model_swing.sp) and writes the large-signal y11 and y21 of each into a swing table. The running solve now finds the frequency and the swing on XD together, with y11 and y21 taken from the table at that swing, and the model's amplitude is that swing (doc/model.rst, sections Equations and Characterisation). On the same transient runs the transistors now lie -21.5 to +46.2 ppm from the estimate (doc/model.rst, section Running frequency on transistors), and the swing at XD at tt and code 127 is 0.353 V against 0.345 V in the osc transient.

A first swing table took its seven swings from the headroom of the drain's DC sweep, 0.5 to 1.15 times it. At ss_cold, -40 C and 1.08 V, where the headroom is set by the load stack at 0.32 V, the loop still grew at the largest swing, 0.367 V, and the model stopped (model bench, ``signoff sim`` at ss_cold). Under the swing the DC level falls and leaves the stack more room than the DC sweep sees. The swings are now nine shares of the supply, from 0.15 to 0.44, and the headroom sweep is gone.
