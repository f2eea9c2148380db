pierce_amp and bias_mirror
==========================

pierce_amp is a single-NMOS Pierce amplifier. M1 (80 um, l = 0.13 um, 40 fingers) has its drain on XD and its gate on XG. The drain is loaded by a cascoded PMOS current source: the load xm2 (600 um, l = 1 um, 30 fingers of 20 um) biased by VBP, and above XD the cascode xm2c (60 um, l = 0.13 um) with its gate on VCP and its well on its own source NL. A transmission gate of two long devices (0.3 x 2 um) from XD to XG sets the gate bias at the drain's DC level. Its small-signal resistance at the operating point is 21.6 kohm at ff_cold, 44.2 kohm at tt, 104 kohm at ss_hot and 138 kohm at ss_cold (one-off operating-point run of the whole macro at the four corners, gds of both devices), so the gate's time constant with C1 is 12 to 123 ns. As a resistor across XG and XD it takes part of the negative resistance. In a one-off negres run with an equal resistor added across XG and XD, the negative resistance fell by 0.34 of 9.14 ohm at code 0 and by 0.27 of 8.46 ohm at code 127 at ff_cold, and by 0.05 of 6.61 ohm at code 127 at ss_hot, where the ratio is least, so the gate's own loss is about that much and is included in every negres figure. The resonator between XG and XD, with C1 = C2 to ground from trim_bank, closes the loop. A replica of one load finger and its cascode (xmr, xmrc), a thirtieth of the stack, sits in the load's array and brings its drain out on RD for bias_mirror.

The stack is built so that neither gm of M1 nor the capacitance at XD follows the supply, because the operating-point frequency moves with both (about 19 ppm per percent of gm and 5.5 ppm per fF at XD at code 0). VCP is referred to ground, so the cascode's source-drain voltage, and with it the cascode's capacitance at XD, stays fixed while the long load below it takes the whole supply step. The load current is set by the replica loop in bias_mirror, so it does not depend on the load's output conductance. M1 is wide so that XD sits about 0.52 V above ground at tt and the stack keeps its headroom at 1.08 V. The failure note on supply pushing gives the history.

Resonator-circuit codesign
--------------------------

The critical transconductance of the loop is

    gm_crit = Rs w^2 C1 C2 (1 + C0/C1 + C0/C2)^2

which is least, for a given series capacitance, when C1 = C2. Every trim bit is therefore split equally between XG and XD, so the loop sits at that minimum at every code, and M1 is sized for three times gm_crit at the largest code with all losses counted. The fixed capacitors of trim_bank are sized so that C1 = C2 with the amplifier's own capacitance (543.7 and 545.9 fF at code 0, 826.4 and 828.5 fF at code 127 at tt, from the two-port of the whole macro at 1.08 V on the schematic).

With gm of 8.1 mS at tt and 7.7 mS at ss_hot, the hand figure Rs w^2 (C + 2 C0)^2 with C = C1 = C2 gives gm_crit of about 1.1 mS at code 0 and 1.4 mS at code 127 at tt, so gm is 5.8 times gm_crit at the largest code. The negres bench, which counts the output conductance of the stack, the damping, the bank's switches and the buffer's input, gives a ratio of 3.52 at ss_hot and 4.06 at tt over the resonator and bondwire loss (schematic, ``signoff sim signoff/fbar_osc.toml negres --corner tt,ss_hot --samples 0``, before the amplifier was drawn).

Damping of the loop mode
------------------------

With the motional arm open, the pads, the bondwires, C0 and the series pair C1, C2 form a loop that resonates near 10 to 12 GHz, where M1 still presents a few ohms of negative resistance. Each of XG and XD carries an rppd of about 120 ohm (2 x 0.6 um) in series with a 9 x 9 um cap_cmim (124 fF) to VSS. Near 11 GHz the resistor is close to the capacitor's reactance and damps the loop, and at 1.94 GHz the branch is mostly capacitive. The spur bench gives a net loop resistance of at least 1.29 ohm over the four corners, least at ff_cold (schematic, before the amplifier was drawn).

bias_mirror
-----------

IREF (20 uA) enters an NMOS diode (16 um, l = 2 um) whose gate is VBN, through the enable switch xmsw, which is 24 um wide so that the pin stays near 0.6 V at ss_cold and 1.08 V. The diode is wide so that every copy saturates at 0.18 V or less at 85 C. A cascoded NMOS copy sinks 20 uA from RD, the drain of the replica in pierce_amp, and a second copy feeds a PMOS diode of low current density (16 um at 20 uA) whose line VBL feeds VT and VBB. The cascode xmn1c (64 um, l = 0.5 um) has its gate on VT, which follows RD over the corners, so the copy and its cascode share RD down to 0.44 V at ff, 85 C and 1.08 V.

The load loop holds RD at VT, the gate-source voltage of an M1 finger at M1's own current density (xmref, fed from VBL). An error amplifier (an NMOS pair of 64 um, l = 1 um, on a 60 uA tail, with a PMOS mirror load) compares RD with VT and drives VBP directly, and the 9 pF of load gates on VBP is the loop's dominant pole. The pair is wide so that its gate-source voltage leaves the tail 0.24 V. Because the replica carries exactly the sink's current and sees the load's voltages, the load, thirty times the replica, carries 0.58 to 0.62 mA at every supply (iamp_ma of the bias_loop bench over the four corners in the same run). An rppd of 5 kohm from RD to VT keeps RD at low impedance for the loop, and holds the pole of the pair's gate on RD above the loop's crossover. It carries only the amplifier's offset current, below 1 uA. VCP is an M1 replica at M1's density (xmdr), 0.2 V across an rppd, less one cascode source-gate voltage (xmcr), fed by three load fingers (xmcs) so that its current holds with the supply. The cascode diode's 18 uA leaves VCP through an rppd, since no copy of VBN saturates at 0.19 V at 85 C.

VBS, the follower's gate bias, is a diode near the follower's current density plus 65% of the supply above it, taken from a ratio of two rppd (about 0.9 V at 1.08 V). The ratio holds the follower's source at 0.22 V or more at 1.08 V whatever the rppd's corner. VBB, the bank's off-state plate bias, is a diode plus rppd (about 0.7 V). The divider's PMOS switch has its gate on VBL, so VBS rises only once VBN is up. A faster VBS would lift the follower's source before its sink conducts and kick the output PMOS gate of lo_buffer above 1.5 V. With EN low, VBP and VBL are pulled to VDD, which opens the divider, VBN and VCP are pulled to VSS, and no branch draws current. VCP is pulled low rather than high, because at VDD it would forward-bias the drain of xmcr into its well and lift the floating NL above the supply at disable.

.. list-table:: Loop figures (bias_loop bench, schematic, clean-clone CI run of 4dd98d8)
   :header-rows: 1
   :widths: 30 16 16 16 16

   * - Figure
     - tt
     - ss_cold
     - ss_hot
     - ff_cold
   * - phase margin
     - 75.9 deg
     - 73.5 deg
     - 80.9 deg
     - 72.5 deg
   * - enable to amplifier current within 1%
     - 89 ns
     - 123 ns
     - 144 ns
     - 62 ns

The bias_loop bench instantiates bias_mirror and pierce_amp with 0.7 pF on XG and XD and opens the loop at RD by current injection. The replica's cascode output on the pierce_amp side is far higher in impedance than the 5 kohm to VT on the bias_mirror side, so the current return ratio alone is the loop gain.

Each current-setting device of bias_mirror keeps at least 67 mV between its drain-source voltage and the model's saturation voltage at the four corners, and at least 63 mV at the five crossings of the supply range, the least at ff, 85 C and 1.08 V. Each cell gives the drain-source voltage and the saturation voltage in volts and the margin between them in millivolts, at the operating point of the whole macro (headroom bench, schematic, ``signoff sim signoff/fbar_osc.toml headroom --corner tt,ss_cold,ss_hot,ff_cold --samples 0``).

.. list-table:: Operating point of the current-setting devices, vds / vdsat / margin
   :header-rows: 1
   :widths: 14 24 14 14 14 14

   * - Device
     - Role
     - tt
     - ss_cold
     - ss_hot
     - ff_cold
   * - xmn1
     - amplifier current sink
     - 0.25 / 0.15 / 93
     - 0.23 / 0.12 / 108
     - 0.26 / 0.18 / 79
     - 0.23 / 0.12 / 108
   * - xmn1c
     - its cascode
     - 0.29 / 0.11 / 176
     - 0.38 / 0.09 / 295
     - 0.29 / 0.13 / 163
     - 0.29 / 0.09 / 196
   * - xmn5
     - feed of the VBL diode
     - 0.67 / 0.15 / 519
     - 0.50 / 0.12 / 377
     - 0.53 / 0.18 / 349
     - 0.82 / 0.12 / 699
   * - xmtail
     - error amplifier tail
     - 0.25 / 0.15 / 98
     - 0.24 / 0.12 / 117
     - 0.26 / 0.18 / 76
     - 0.24 / 0.12 / 119
   * - xmt
     - feed of VT
     - 0.67 / 0.19 / 481
     - 0.47 / 0.15 / 312
     - 0.53 / 0.21 / 320
     - 0.80 / 0.16 / 640
   * - xmcs
     - feed of VCP
     - 0.44 / 0.17 / 271
     - 0.23 / 0.14 / 82
     - 0.27 / 0.20 / 67
     - 0.61 / 0.14 / 469
   * - xmp2
     - feed of VBB
     - 0.46 / 0.19 / 277
     - 0.33 / 0.15 / 171
     - 0.28 / 0.21 / 74
     - 0.64 / 0.16 / 480

.. list-table:: Operating point, whole macro at code 0 (scratch operating-point run, schematic)
   :header-rows: 1
   :widths: 20 16 16 16 16

   * - Corner
     - gm of M1
     - M1 current
     - XD
     - VCP
   * - tt
     - 8.12 mS
     - 0.580 mA
     - 0.516 V
     - 0.188 V
   * - ss_cold
     - 8.66 mS
     - 0.551 mA
     - 0.601 V
     - 0.187 V
   * - ss_hot
     - 7.72 mS
     - 0.582 mA
     - 0.538 V
     - 0.207 V
   * - ff_cold
     - 8.64 mS
     - 0.574 mA
     - 0.498 V
     - 0.172 V

Layout
------

layout/pierce_amp.py draws the block with the kit's PCells and writes build/gds/pierce_amp.gds (``make layout``). Every size is read from the instance lines of circuit/pierce_amp.spice. The schematic carries no estimated wire loads since the layout was drawn, and the extracted netlist supplies them.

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
   * - supply pushing, worst code (before the bench's secant step)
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

The drawn amplifier lowers the frequency by 337 ppm at code 0 and 253 ppm at code 127, so the span between the two codes at tt falls from 2730 to 2645 ppm. This comparison was made with the bank's schematic of that time, before the bank was drawn.

In the macro
~~~~~~~~~~~~

The macro's benches simulate the drawn amplifier. ``make pex`` takes signoff's extraction (``signoff extract signoff/pierce_amp.toml pierce_amp``) and tools/reduce_netlist.py joins each set of parallel fingers of one size into one instance of the kit device with m, which leaves 9 MOS instances in place of 95 and the wiring as extracted. The kit model evaluates such an instance once and gives exactly the currents and charges of its fingers, so the negres bench at tt without mismatch gave a ratio of 3.9165 on both netlists (run with the bank's schematic of that time). The fingers of one instance share one mismatch draw of w and l, which overstates that part of their spread by the square root of the finger count. The threshold and mobility are drawn once with a sigma scaled to the total area, which gives the first-order spread of the fingers' total current, though not the small shift of the mean that separate draws give in weak inversion.

Magic extracts every finger of M1 as a device of its own, and the kit model gives each device its whole outer fringe capacitance (cfrw over ng). The 40 extracted fingers of M1 therefore show 95 fF of gate capacitance at 1.9 GHz, against 64 fF for the same 80 um drawn as one device of 40 fingers with the same junction areas (an operating point and AC run of the two forms side by side at tt, 0.55 V on the gate, 0.6 V on the drain). The macro keeps Magic's form, which is the one that signoff extracts and has the larger capacitance of the two.
