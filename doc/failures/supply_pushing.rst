Supply pushing from the amplifier's gm and drain capacitance
=============================================================

Seen
----
The first whole-macro pushing bench gave 210 ppm at code 0, 164 ppm at code 64 and 118 ppm at code 127 at tt (schematic), against the 50 ppm of the specification. Code 0 is the worst code at every corner.

Cause
-----
Zc is the series pair C1, C2 with its negative resistance R = gm / (w^2 C1 C2), in parallel with C0. Since R (about 150 ohm at code 0) is not small against the reactance of C0 (117 ohm), the reactance of Zc carries a term in R^2, and every percent of gm moves the frequency at code 0 by about 19 ppm. Each femtofarad at XD moves it by about 5.5 ppm.

The two-port split shows both at once. The macro's Z matrix at XG and XD comes from two AC runs at 1.08 V and two at 1.32 V, is inverted to Y, and one part of the low-supply Y at a time is replaced by its high-supply value before the frequency is solved on the bench's network. On the first circuit at tt and code 0 this gave 29 ppm from the real part of y21 - y12 (gm, up 1.5%), 42 ppm from Im y22 (7.7 fF less at XD at 1.32 V) and 6 ppm from y12 (the feedback gate's conductance). The 7.7 fF came from the 252 um load on XD: its intrinsic drain capacitance (3.8 fF), drain junction (2.7 fF) and bias-dependent gate-drain overlap all fall as its source-drain voltage grows with VDD.

Attempts
--------
1. The NMOS mirror into the load's diode ran in weak inversion at a drain voltage that followed VDD. The mirror was moved to strong inversion with a cascode, the load to l = 1 um, and VBS and VBB to a low-density PMOS line. Pushing fell to 77 ppm at tt, 98 ppm at ss_cold, 92 ppm at ss_hot and 82 ppm at ff_cold (schematic, pushing bench in a CI run). Tried and dropped on the way: a PMOS cascode on the load with a VDD-referred gate left the main device in triode at 1.08 V; a 2 um load halved its output conductance but added drain capacitance that follows VDD (108 ppm); 0.56 mA in the load gave 56 ppm but a negative-resistance ratio of 2.5 at ss_hot.
2. A replica of one load finger (l = 0.35 um) into a replica of one M1 finger, with an error amplifier that held the replica's drain at the gate-source voltage of M1 at its density, set VBP. The short load halved the capacitance part, but the amplifier's reference current still came through a PMOS mirror whose drain voltage followed VDD, and the amplifier's offset moved with the supply. Pushing was 61 to 87 ppm over the four corners (schematic, pushing bench), and the load current still moved by 3%.
3. A PMOS varactor (gate on XD, body at VDD) to cancel the load's capacitance step worked at tt (w = 3 um, l = 2 um: 41 ppm) and failed at the corners: its capacitance turns on with the threshold, so it overcompensated by 8 fF at ss_cold and undercompensated at ff_cold. Dropped.
4. The fix below.

Fix
---
Both parts are now held at their source, in pierce_amp and bias_mirror.

- The load is a cascoded stack. The cascode xm2c (60 um, l = 0.13 um) sits on XD with its gate VCP referred to ground and its own well on its source, so its source-drain voltage and its capacitance at XD do not move with VDD. The long load xm2 (600 um, l = 1 um) takes the whole supply step below it. VCP is made in bias_mirror from an M1 replica at M1's density, 0.2 V across an rppd, less one cascode source-gate voltage.
- The load current is set by a loop. A replica of one load finger and its cascode in pierce_amp, a thirtieth of the stack, carries exactly the 20 uA of a cascoded NMOS sink in bias_mirror. An error amplifier in bias_mirror drives VBP so that the replica's drain RD sits at the level of XD, taken from an M1 replica at M1's density, so the replica and the load see the same voltages at any supply and the load copies the replica's current. A 10 kohm rppd from RD to that level keeps RD at low impedance for the loop and carries only the amplifier's offset current. The loop has 77 to 82 deg of phase margin over the four corners (bias_loop bench in the CI run of the version that introduced it, schematic).
- M1 is 80 um wide, so XD sits about 80 mV lower and the stack has its headroom at 1.08 V, and the amplifier runs at 0.58 mA with 7.7 mS at ss_hot.

On the schematic the load current moves by 0.7% over the supply at tt, the split gives 2 ppm from gm, 8 ppm from Im y22 and 5 ppm from y12 at tt and code 0, and pushing is 17.0 to 24.5 ppm over the four corners, worst at ss_cold (pushing bench with the secant refinement, CI run of the version that introduced the fix, schematic).
