Supply pushing from the amplifier's gm
======================================

Seen
----
The first whole-macro pushing bench gave 210 ppm at code 0, 164 ppm at code 64 and 118 ppm at code 127 at tt (schematic), against the 50 ppm of the specification.

Cause
-----
The bias current of M1 rose by 13% from 1.08 to 1.32 V, and the small-signal frequency follows gm. Zc is the series pair C1, C2 with its negative resistance R = gm / (w^2 C1 C2), in parallel with C0. Since R (about 150 ohm at code 0) is not small against the reactance of C0 (117 ohm), the reactance of Zc carries a term in R^2. At code 0 and tt this term moves the frequency by roughly 800 ppm, so every percent of gm moves it by about 17 ppm. The plan's pushing budget counted only capacitance.

The current moved because the NMOS mirror feeding the load's diode ran in weak inversion at a drain voltage that follows VDD, and the short load PMOS sees 0.24 V more across it at the top of the supply range. The VBS and VBB branches also ran out of headroom at 1.08 V, which moved VBB from 1.00 to 1.17 V.

Fix so far
----------
The mirror now runs in strong inversion with a cascode, the load has l = 1 um, and VBS and VBB come from a low-density PMOS line into a diode and an rppd. The amplifier current then moves by 2.7% over the supply range at tt, and pushing is 77 ppm at tt, 98 ppm at ss_cold, 92 ppm at ss_hot and 82 ppm at ff_cold (schematic, pushing bench in the CI run). The row stays open.

Tried and dropped: a PMOS cascode on the load left the main device in triode at 1.08 V; a 2 um load halved its output conductance but added drain capacitance that follows VDD, and pushing rose to 108 ppm. A smaller load current lowers pushing (56 ppm at 0.56 mA) but takes the negative-resistance ratio at ss_hot to 2.5.

Next
----
Hold the amplifier current within about 1% over the supply range, for example with a replica of M1 and its load that sets VBP, and recover the gm margin with a wider M1 rather than more current.
