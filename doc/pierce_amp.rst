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

Layout
------

layout/pierce_amp.py draws the block with the kit's PCells and writes build/gds/pierce_amp.gds (``make layout-amp``). Every size is read from the instance lines of circuit/pierce_amp.spice. The schematic carries no estimated wire loads since the layout was drawn, and the extracted netlist supplies them.

.. image:: pierce_amp_layout.png

The floor plan runs from bottom to top as follows. A VSS bus on Metal1 and Metal2 sits over a strip of substrate taps. M1 is one row of 40 fingers above it with a dummy finger at each end on VSS, its sources dropping to the bus on Metal1 and its gates joined by a poly bar on top. XG runs on a 0.5 um Metal1 strip over that bar, and XD on a 2 um bus of Metal2 and Metal3 with 1.3 um of space above the strip. The M1 drains reach the XD bus on Metal2 straps that cross the XG strip. The cascode xm2c lies above the XD bus in its own NWell, with its drains on Metal2 straps down to the bus and its sources joined by Metal1 to the well tap above it, which is NL. An NL bar of Metal2 and Metal3 runs over that tap. The replica cascode xmrc sits to the right in a second NWell whose tap is NR, and its gate shares the VCP strip with xm2c.

The load lies above the NL bar in one NWell on VDD, 1.8 um from the cascode wells. Its 30 fingers of 20 um are split into a lower row of 16 and an upper row of 14, stacked in the same columns. The replica xmr is one more finger at the right end of the upper row, in the same orientation and sharing a VDD source with the last load finger. Each row ends in a dummy finger on each side with its gate, source and drain on VDD. The load drains run down to the NL bar on Metal2, the sources up to the VDD bus on Metal3, and the replica drain NR down to xmrc on Metal4. The two rows' VBP gate strips are joined on Metal2 over the first column.

The transmission gate, the two rppd and the two cap_cmim lie to the right of the M1 row at the ends of the XG strip and the XD bus, so each bus is about 34 um long (45 um in the first drawing). The PMOS of the transmission gate has its own NWell, tied to the VDD bus by a Metal4 trunk. The load's NWell has taps on top and on both sides, which keeps every p+ region within the 20 um of rule LU.a.

.. list-table:: Ports
   :header-rows: 1
   :widths: 15 20 65

   * - Port
     - Layer
     - Placed on
   * - XG
     - Metal1
     - left end of the XG strip
   * - XD
     - Metal3
     - left end of the XD bus
   * - VBP
     - Metal2
     - link between the two load rows' gate strips
   * - VCP
     - Metal1
     - left end of the cascode gate strip
   * - RD
     - Metal3
     - stub to the right of xmrc
   * - VDD
     - Metal3
     - bus over the top NWell tap
   * - VSS
     - Metal2
     - bus over the substrate taps

Results
~~~~~~~

``signoff run signoff/pierce_amp.toml -j 2`` gives zero DRC errors, an LVS match, an area of 3264 um^2 and 233 fF of extracted wiring capacitance over all nets. Its row is the gm of M1 at the ports (bench amp_gm, described with the block benches), with the replica held at 20 uA by a bench servo in place of bias_mirror's loop. The row asks for at least 7.0 mS at ss_cold and ss_hot in 16 mismatch samples each. The worst of the 32 extracted runs is 7.83 mS (ss_hot, sample 11), and the least at ss_cold is 9.10 mS (sample 11).

.. list-table:: amp_gm without mismatch (``signoff sim signoff/pierce_amp.toml amp_gm --samples 0``)
   :header-rows: 1
   :widths: 20 20 20 20

   * - Corner
     - gm, extracted
     - gm, schematic
     - XD
   * - tt
     - 8.30 mS
     - 8.30 mS
     - 0.518 V
   * - ss_cold
     - 9.19 mS
     - 9.19 mS
     - 0.606 V
   * - ss_hot
     - 7.88 mS
     - 7.89 mS
     - 0.540 V

On the schematic at ss_hot, the operating-point gm of xm1 is 7.89 mS at 0.600 mA, against the bench's 7.89 mS. The block draws 0.62 mA at every corner, the replica's 20 uA included.

The largest extracted capacitances of XG and XD are listed below (``signoff extract signoff/pierce_amp.toml``, the same layout).

.. list-table::
   :header-rows: 1
   :widths: 30 20

   * - Nets
     - Capacitance
   * - XD to VSS
     - 15.6 fF
   * - XD to NL
     - 8.2 fF
   * - XG to VSS
     - 8.1 fF
   * - XG to XD
     - 3.2 fF
   * - XD to VCP
     - 1.7 fF

The capacitance from XG to XD is above the 2 fF that the top level estimates between the blocks. The whole-macro benches at tt with the drawn amplifier and every other block as schematic (``signoff sim signoff/fbar_osc.toml negres spur pushing bias_loop --corner tt --samples 0``) compare with the same command with ``--schematic`` as follows.

.. list-table::
   :header-rows: 1
   :widths: 34 18 18

   * - Figure at tt
     - Extracted amplifier
     - Schematic
   * - negres ratio, worse code
     - 3.96
     - 4.08
   * - frequency at code 0
     - 1948.35 MHz
     - 1949.01 MHz
   * - frequency at code 127
     - 1943.21 MHz
     - 1943.71 MHz
   * - spur margin
     - 2.05 ohm
     - 2.11 ohm
   * - supply pushing, worst code
     - 15.4 ppm
     - 15.4 ppm
   * - bias loop phase margin
     - 86.2 deg
     - 86.9 deg
   * - bias settling from EN
     - 149 ns
     - 152 ns
   * - amplifier current
     - 0.600 mA
     - 0.600 mA

The drawn amplifier lowers the frequency by 337 ppm at code 0 and 253 ppm at code 127, so the span between the two codes at tt falls from 2730 to 2645 ppm. The other corners and the osc, trim and drift benches have not been run with this layout, and the script has not been run on altered copies of the new schematic.
