Bench measures that read wrong
==============================

Six bench faults were met while the benches were written. Each is fixed in the bench named.

- trim: meas keeps seven digits, which quantized the code steps to 0.5 ppm. One secant step on the reactance residual now refines each crossing.
- trim: Newton from scratch failed at most codes and fell back on gmin stepping, costing 43 s at tt. noopiter goes there directly, 27 s, with the same figures.
- buffer_start: the settling measure fired while LO still rippled through its low level on the way up at ss_cold. It now counts crossings only after LO reaches mid-rail.
- drift: a control loop variable named temp is taken by ngspice as the option of that name, which made every option temp command fail. The loop variable is now celsius.
- disable: a 25 V step in series with Cx, tried first in place of a charge on it, also charged C0 and the rest of the loop by their share, about 0.9 V. XG then ran 0.4 V above its level and read 1.53 V at tt. A burst of eight carrier cycles, which has no DC part, now brings Cx to its amplitude.
- disable: the mean supply current over the last 80 ns of the ring-down read from -0.07 to 0.43 uA at tt and ff_cold, carrier current of the ringing resonator rather than leakage. The off current now comes from a second, quiet run with EN held low.
