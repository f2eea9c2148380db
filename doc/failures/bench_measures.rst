Bench measures that read wrong
==============================

Four bench faults were met while the benches were written. Each is fixed in the bench named.

- trim: meas keeps seven digits, which quantized the code steps to 0.5 ppm. One secant step on the reactance residual now refines each crossing.
- trim: Newton from scratch failed at most codes and fell back on gmin stepping, costing 43 s at tt. noopiter goes there directly, 27 s, with the same figures.
- buffer_start: the settling measure fired while LO still rippled through its low level on the way up at ss_cold. It now counts crossings only after LO reaches mid-rail.
- drift: a control loop variable named temp is taken by ngspice as the option of that name, which made every option temp command fail. The loop variable is now celsius.
