Circuit drift from the amplifier's transconductance
==================================================

Seen
----
The drift bench ran code 64 alone and gave 110 to 129 ppm over -40 to 85 C. Run at codes 0, 64 and 127, it gave 145.6, 110.1 and 81.5 ppm at tt, and code 0 is the worst code at every corner. With the bias sinks in saturation (doc/failures/bias_sink_headroom.rst) it gives 138.2, 104.4 and 77.2 ppm at tt, 148.5 ppm at ss_cold and ss_hot and 159.1 ppm at ff_cold, each at code 0 (drift bench, ``signoff sim signoff/fbar_osc.toml drift --corner tt,ss_cold,ss_hot,ff_cold --samples 0``, pierce_amp and trim_bank extracted and reduced, bias_mirror and lo_buffer schematic). ss_cold and ss_hot differ only in the temperature at which the corner starts, so the bench, which sweeps the temperature itself, gives them the same figure. The frequency falls steadily as the temperature rises, at every code. The stretch row asks for 50 ppm.

Cause
-----
The split takes the die's two-port at XG and XD, pads included, at -40 C and at 85 C, from open-circuit impedances with the arm removed, and the bank's own two-port on its own plate bias at both temperatures. One part of the hot die at a time is put into the cold one, and the frequency is solved on the bench's network of bondwires, C0 and the motional arm (bench/drift_split.sp, ``signoff sim bench/plots.toml drift_split --corner tt,ss_cold,ff_cold --samples 0``, on the same circuits). The full hot die reproduces the drift bench within 0.1 ppm.

.. list-table:: Drift at code 0 from -40 to 85 C, by part (ppm)
   :header-rows: 1

   * - Part moved to 85 C
     - tt
     - ss_cold
     - ff_cold
   * - whole die
     - -138.2
     - -148.5
     - -159.1
   * - bank alone
     - -2.5
     - -3.8
     - -2.4
   * - rest of the die
     - -135.8
     - -144.8
     - -156.7
   * - of which Re(y21 - y12), the transconductance
     - -164.0
     - -172.6
     - -181.5
   * - of which Im y11, the capacitance at XG
     - +23.2
     - +20.3
     - +25.5
   * - of which Im y22, the capacitance at XD
     - +5.5
     - +3.4
     - +4.3

The bank's MIM capacitors move by 3.6 ppm/K and its off switches little, so it gives only 2 to 4 ppm. Nearly all the drift is the amplifier's transconductance. Re(y21 - y12) at 1.945 GHz falls from 8.61 mS at -40 C to 7.80 mS at 85 C at tt (9.4%), because the bias holds M1's current constant while its mobility falls. At code 0 the series pair's negative resistance is not small against the reactance of C0, and every percent of gm moves the frequency by about 17 ppm, the same term that sets the gm part of supply pushing. The capacitance at XG falls slightly with temperature and takes back about 20 ppm.

Attempts
--------
1. This split, made once, to find the cause. No change to the circuits was made for drift.

Open
----
To meet 50 ppm the amplifier's gm would have to hold within about 3% over -40 to 85 C, which takes a bias current that rises with temperature by about 20% (a constant-gm bias of M1 against an on-die resistor, or an IREF of that shape from the receiver), or less sensitivity of the frequency to gm, which costs trim range or negative resistance. The row stays a stretch row, unmet, and its figure is printed in every CI run.
