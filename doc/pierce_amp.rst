pierce_amp and bias_mirror
==========================

pierce_amp is a single-NMOS Pierce amplifier. M1 (40 um, l = 0.13 um, 20 fingers) has its drain on XD and its gate on XG, and a PMOS current source (252 um, l = 1 um, 42 fingers) biased by VBP loads the drain. A transmission gate of two long devices (0.3 x 2 um) from XD to XG sets the gate bias at the drain's DC level, with 60 to 140 kohm over the corners, so the gate settles through C1 in under 100 ns. The resonator between XG and XD, with C1 = C2 to ground from trim_bank, closes the loop.

Resonator-circuit codesign
--------------------------

The critical transconductance of the loop is

    gm_crit = Rs w^2 C1 C2 (1 + C0/C1 + C0/C2)^2

which is least, for a given series capacitance, when C1 = C2. Every trim bit is therefore split equally between XG and XD, so the loop sits at that minimum at every code, and M1 is sized for three times gm_crit at the largest code with all losses counted.

The table compares the hand figure with the negres bench at tt (schematic, ``signoff sim signoff/fbar_osc.toml negres --corner tt --samples 0``). C1 and C2 are those of the trim_bank reference, gm is the operating-point gm of M1 (8.24 mS), and the frequency is the bench's oscillation frequency. The simple form -gm / (w^2 C1 C2 (1 + C0/C1 + C0/C2)^2) holds for gm well below w C0, so the table also gives the exact small-signal value of the same lossless network, in which the negative resistance of the series pair is not small against the reactance of C0.

.. list-table::
   :header-rows: 1
   :widths: 30 20 20

   * - Figure at tt
     - Code 0
     - Code 127
   * - C1, C2
     - 606, 602 fF
     - 889, 885 fF
   * - frequency (negres bench)
     - 1949.3 MHz
     - 1944.0 MHz
   * - gm_crit by hand, Rs = 1.87 ohm
     - 1.13 mS
     - 1.46 mS
   * - gm / gm_crit by hand
     - 7.3
     - 5.6
   * - negative resistance, simple form
     - -13.7 ohm
     - -10.6 ohm
   * - negative resistance, exact lossless network
     - -11.9 ohm
     - -10.0 ohm
   * - negative resistance, negres bench (lossless bondwires)
     - -9.2 ohm
     - -8.1 ohm

The bench's figure is 19 to 23% below the exact lossless one. The hand figures leave out the output conductance of M1 and its load (0.52 mS at tt from the operating point), the damping network, the switch resistance of the bank and the buffer's input. Their shares have not been separated by simulation. The exact values are Zc of the lossless network (the series pair with its negative resistance, in parallel with C0) evaluated at the bench's frequency.

Damping of the loop mode
------------------------

With the motional arm open, the pads, the bondwires, C0 and the series pair C1, C2 form a loop that resonates near 10 to 12 GHz, where M1 still presents a few ohms of negative resistance. Each of XG and XD carries an rppd of about 120 ohm (2 x 0.6 um) in series with a 9 x 9 um cap_cmim (124 fF) to VSS. Near 11 GHz the resistor is close to the capacitor's reactance and damps the loop, and at 1.94 GHz the branch is mostly capacitive. The spur bench gives a net loop resistance of +1.9 ohm at tt and +0.96 ohm at ff_cold, the worst corner (schematic).

bias_mirror
-----------

IREF (20 uA) enters an NMOS diode (4 um, l = 2 um) whose gate is VBN. A cascoded copy of 40 uA feeds the load's PMOS diode (12 um, l = 1 um), whose gate is VBP. The cascode and the strong-inversion mirror hold the amplifier current within 2.7% from 1.08 to 1.32 V at tt, because the frequency follows gm (see the failure note on supply pushing). A second PMOS diode of low current density (16 um at 20 uA) feeds VBS, the follower's gate bias (a diode at the follower's current density plus 0.3 V of rppd, about 0.8 V), VBB, the bank's off-state plate bias (a diode plus rppd, about 0.7 V), and the cascode gate. With EN low, VBP and the low-density line are pulled to VDD, VBN and the cascode gate to VSS, and no branch draws current.

.. list-table:: Operating point, whole macro at code 0 (scratch operating-point run, schematic)
   :header-rows: 1
   :widths: 20 16 16 16 16

   * - Corner
     - gm of M1
     - M1 current
     - XD
     - output conductance of M1
   * - tt
     - 8.24 mS
     - 0.80 mA
     - 0.596 V
     - 0.46 mS
   * - ss_cold
     - 8.42 mS
     - 0.74 mA
     - 0.672 V
     - 0.36 mS
   * - ss_hot
     - 7.63 mS
     - 0.79 mA
     - 0.621 V
     - 0.45 mS
   * - ff_cold
     - 8.83 mS
     - 0.81 mA
     - 0.574 V
     - 0.44 mS
