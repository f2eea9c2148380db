Wire loads of the model at the capacitor corners
================================================

Seen
----
The first model run agreed with the transistors within 0.7 ppm at tt and missed by 72 to 77 ppm at ss_hot and ff_cold (``signoff sim`` of the model bench at those corners, pierce_amp and trim_bank extracted and reduced).

Cause
-----
The model read the estimated wire loads of the top level and the 50 fF pad capacitance of the bench's resonator at the values written in the netlists. Both are the kit's cparasitic element, which scales with the capacitor corner (0.9 at cap bcs and 1.1 at cap wcs), and Rparasitic scales with the resistor corner and temperature. About 64 fF per side at 10% is 6 fF of load, close to 80 ppm.

Fix
---
The model bench measures one cparasitic of 1 pF and one Rparasitic of 1 ohm at the corner (bench/model_wiring.sp) and scales every wire load and the pads by them. The same runs then agree within 0.67 ppm at ss_hot (25 C and 1.2 V) and 2.0 ppm at ss_hot itself.
