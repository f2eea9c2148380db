lo_buffer
=========

lo_buffer turns the swing at the oscillator drain node XD into the LO drive for 100 fF of mixer gates. An NMOS source follower isolates XD from the inverter, and a push-pull inverter after it drives LO. Both stages are AC-coupled, so neither depends on the DC level of XD, which moves with the oscillation amplitude.

Structure
---------

The follower gate FG is coupled from IN by a cap_cmim and held at VBS through 20 kohm of rppd. Its current sink is mirrored from VBN, the gate of the 20 uA reference diode in bias_mirror, with the same finger width and length. VBS is a diode near the follower's current density plus 65% of the supply above it, so the follower's source FS sits 0.22 V or more above ground at 1.08 V. The sink saturates at 0.18 V at 85 C and stays in saturation at every corner. An earlier VBS, a diode plus about 0.19 V of rppd, left FS near 0.2 V, while the sink of that time (50 um) saturated at 0.23 V at tt and 0.27 V at 85 C. That sink ran 19 mV below its saturation voltage at tt and 62 mV below at ss_hot (headroom bench).

The inverter gates are coupled separately from FS. The NMOS gate NG is self-biased from LO through 20 kohm of rppd, which closes the feedback loop judged by the stability row. The PMOS gate PG is held through 20 kohm at PB, the gate of a one-finger replica of the output PMOS that carries 20 uA mirrored from VBN. The output PMOS has 13 such fingers, so the inverter current is set by the reference current at every corner, and the NMOS self-bias then places LO near mid-rail.

The split bias replaces a single self-biased inverter. With one gate node, the trip point at 1.08 V and -40 C leaves both devices in weak inversion. Such an inverter (20 um NMOS, 30 um PMOS) carried about 20 uA at ss_cold and gave 0.35 V peak-to-peak at LO, below the 0.4 V of the specification.

When EN is low, VBN is pulled to VSS by bias_mirror, so the follower and the replica carry no current. A PMOS switch pulls PB, and with it PG, to VDD, which turns the output PMOS off. An NMOS switch driven by a local EN inverter holds LO low, and NG follows LO to ground through its resistor. No branch of the block draws current in this state.

.. list-table:: Ports
   :header-rows: 1
   :widths: 10 12 60

   * - Port
     - Direction
     - Description
   * - IN
     - input
     - oscillator drain node XD, AC-coupled
   * - EN
     - input
     - enable, high is on
   * - VBN
     - bias
     - gate of the 20 uA NMOS reference diode (w=16u l=2u ng=8) in bias_mirror
   * - VBS
     - bias
     - follower gate bias from bias_mirror, 0.90 to 1.06 V
   * - LO
     - output
     - drive into 100 fF of mixer gates, low when EN is low
   * - VDD, VSS
     - supply
     - 1.08 to 1.32 V

Sizes
-----

All transistors are sg13_lv at the lengths given, all capacitors cap_cmim and all resistors rppd 0.5 um wide.

.. list-table::
   :header-rows: 1
   :widths: 10 22 50

   * - Device
     - Size
     - Reason
   * - xcin
     - 6 x 6 um, 54 fF
     - passes 83% of the XD swing to FG. Larger values pass more but add more supply-dependent load to XD. The bottom plate is on IN, so its parasitic lands on the large drain node.
   * - xrfg
     - 40 um, 20 kohm
     - high-pass corner near 120 MHz with the gate load
   * - xmf
     - 12 um, l=0.13 um, 6 fingers
     - about 250 uA, near the current density of the VBS diode
   * - xms
     - 200 um, l=2 um, 100 fingers
     - 12.5 times the reference diode, same fingers and length
   * - xmr
     - 16 um, l=2 um, 8 fingers
     - 20 uA into the PMOS replica
   * - xmpd
     - 2 um, l=0.13 um, 1 finger
     - one finger of the output PMOS
   * - xrpb
     - 40 um, 20 kohm
     - keeps the coupled swing off the replica
   * - xcp, xcn
     - 16 x 16 um and 14 x 14 um
     - each passes about 90% of the FS swing to its gate at 1.94 GHz
   * - xmp
     - 26 um, l=0.13 um, 13 fingers
     - 13 replica fingers, 210 to 320 uA over the corners
   * - xmn
     - 16 um, l=0.13 um, 8 fingers
     - places LO near mid-rail at that current
   * - xrfb
     - 40 um, 20 kohm
     - self-bias loop crossing 150 to 220 MHz, far below the LO frequency
   * - xmpu, xmoff
     - 0.5 um and 1 um
     - hold PB at VDD and LO at VSS while EN is low

Operating point
---------------

Operating point with EN high and no input swing, from the buffer_loop testbench (schematic, a scratch operating-point run on the deck of ``signoff sim signoff/fbar_osc.toml buffer_loop`` at each corner). The buffer current is the mean current of the block's own supply.

.. list-table::
   :header-rows: 1
   :widths: 30 12 12 12 12

   * - Quantity
     - tt
     - ss_cold
     - ss_hot
     - ff_cold
   * - VBS (V)
     - 0.97
     - 0.91
     - 0.90
     - 1.05
   * - FS (V)
     - 0.35
     - 0.22
     - 0.26
     - 0.43
   * - PB (V)
     - 0.62
     - 0.41
     - 0.46
     - 0.77
   * - LO and NG (V)
     - 0.59
     - 0.65
     - 0.60
     - 0.58
   * - follower current (uA)
     - 252
     - 227
     - 240
     - 265
   * - inverter current (uA)
     - 294
     - 220
     - 250
     - 348
   * - buffer current (mA)
     - 0.57
     - 0.47
     - 0.51
     - 0.64

At tt the follower has a gm of 2.3 mS, and the inverter devices 3.0 mS (NMOS) and 2.7 mS (PMOS). With the earlier 52 fF load the small-signal gain from FS to LO at 1.94 GHz was 3.7 at tt, and the follower passes about half of the FG swing to FS.

The two current-setting devices of the block sit above their saturation voltage at every corner. Each cell gives the drain-source voltage and the model's saturation voltage in volts and the margin between them in millivolts, at the operating point of the whole macro (headroom bench, schematic, ``signoff sim signoff/fbar_osc.toml headroom --corner tt,ss_cold,ss_hot,ff_cold --samples 0``). At the five crossings of the supply range the follower sink keeps at least 78 mV, the least at ss, 85 C and 1.08 V with fast passives.

.. list-table:: Headroom of the current-setting devices, vds / vdsat / margin
   :header-rows: 1
   :widths: 14 24 14 14 14 14

   * - Device
     - Role
     - tt
     - ss_cold
     - ss_hot
     - ff_cold
   * - xms
     - follower sink
     - 0.35 / 0.15 / 195
     - 0.22 / 0.12 / 97
     - 0.26 / 0.18 / 76
     - 0.43 / 0.12 / 309
   * - xmr
     - feed of the PMOS replica
     - 0.62 / 0.15 / 463
     - 0.41 / 0.12 / 290
     - 0.46 / 0.18 / 281
     - 0.77 / 0.12 / 641

Testbenches
-----------

Both testbenches hold lo_buffer and bias_mirror on their own, with IREF from the PMOS mirror on the tester's own supply of the common drive file, EN through 200 ohm, and LO loaded by the mixer-gate inverters of the common drive file, fed from their own supply. The buffer has its own supply source so that its current is read alone.

The XD node is modelled by 500 ohm from a source into 0.7 pF to ground, around 0.62 V. The 0.7 pF is C2 near mid code. The 500 ohm is of the order of the output resistance of M1 and its load, so the node is mostly capacitive at 1.94 GHz (pole near 450 MHz), as it is in the oscillator, and the buffer input capacitance lowers the swing in proportion to its share of the node capacitance. The source amplitude is scaled so that the unloaded node swings 0.3 V zero-to-peak, the low end of the drain swing.

buffer_loop opens the self-bias loop in Bode's sense at its feedback resistor. The AC current injected across xrfb gives the closed-loop impedance z across it. A twin rppd held at the same DC level gives its admittance y, and the return ratio is T = yz/(1 - yz), which keeps the operating point of the closed loop. The phase margin is 180 deg plus the phase of T where its magnitude falls through 1. A run of the same loop opened by 1 kH in series and 1 F to an AC source, on a copy of the cell, gave 81.8, 95.3, 93.4 and 92.1 deg at tt, ss_cold, ss_hot and ff_cold, 1.0 to 2.2 deg above the figures below. The testbench also prints the input capacitance at IN at 1.94 GHz and its change from 1.08 to 1.32 V, with every supply of the testbench moved together.

buffer_start drives IN from the modelled XD node with a 1.94 GHz sine from t = 0 and raises EN at 10 ns with a 100 ps edge. The transient runs for 160 ns with the trapezoidal method and a 5 ps maximum step, and saves EN, LO and the buffer supply current. The final swing out_pp_buffer_v and current idd_buffer_ma are taken over the last 20 ns. t_settle_ns runs from the EN edge to the later of the first times at which LO, after reaching mid-rail, comes within 5% of the final swing of its final maximum and of its final minimum. Because the swing grows monotonically, the swing is then within 10% of final. Against a per-period envelope taken from the saved waveform, this measure read 0.7 to 3.9 ns later at every corner. Most of the settling time is taken by bias_mirror, since LO stays near ground for 25 to 45 ns after the EN edge.

Results
-------

Schematic figures of lo_buffer and bias_mirror, from the buffer_loop and buffer_start benches in the clean-clone CI run of 4dd98d8, the version that mended the bias sinks. The worst figures, 66.7 deg at tt and 81.8 ns at ss_hot, are the buffer_loop_stability and buffer_startup rows of that run.

.. list-table::
   :header-rows: 1
   :widths: 30 16 12 12 12 12

   * - Figure
     - Limit
     - tt
     - ss_cold
     - ss_hot
     - ff_cold
   * - phase_margin_deg
     - at least 45
     - 66.7
     - 91.4
     - 89.7
     - 84.3
   * - loop_ugf_mhz
     -
     - 134
     - 157
     - 145
     - 213
   * - cin_buffer_ff
     -
     - 9.77
     - 10.25
     - 10.02
     - 9.99
   * - cin_supply_ff
     -
     - -0.12
     - -0.52
     - -0.31
     - +0.07
   * - t_settle_ns
     - at most 200
     - 71.5
     - 81.3
     - 81.8
     - 61.2
   * - out_pp_buffer_v
     - 0.6 at ss_hot (plan)
     - 0.78
     - 0.68
     - 0.64
     - 0.89
   * - idd_buffer_ma
     -
     - 0.62
     - 0.50
     - 0.54
     - 0.70

The table is for the mixer-gate load of 100 fF over the swing (120 fC from 0 to 1.2 V at tt). The paragraphs below, the operating-point gains above and the crossing runs were taken with an earlier load of 52 fF that the drive file then held, and overstate the swing. The same testbenches were run once at the crossings of the supply range. At ff_cold moved to 85 C and 1.08 V, LO swings 0.80 V, t_settle_ns is 53.0 and the phase margin 88.6 deg. At 1.32 V, ss_cold gives 1.20 V, 60.2 ns and 71.9 deg, and ss_hot 1.00 V, 68.9 ns and 88.8 deg.

With 0.45 V at XD, the high end of the drain swing, LO swings 1.15 V at tt and 1.26 V at ff_cold, and the buffer draws 0.54 and 0.60 mA.

Limits and open points
----------------------

The input capacitance changes by up to 0.98 fF over the supply range at ss_cold (cin_supply_ff above), against the 1 fF that the pushing budget allows the buffer on the XD side. Most of it comes back from the load. The gate capacitance of the mixer inverters changes with their own supply, which moves the inverter gain and, through the inverter and follower capacitances, the capacitance seen at IN. With the original 8 x 8 um xcin and a 20 um follower, moving the load supply alone changed the input capacitance by 0.85 fF at ss_cold, the buffer supply alone by 0.18 fF and the bias supply by 0.04 fF.

In steady operation at ff_cold with 0.45 V at XD, no pair of terminals of any device sees more than 1.34 V. In a buffer_start run with 0.45 V at XD, the drain node swings from the start while VBS is still near ground, so FG swings below ground and the follower sees up to 1.58 V from gate to drain at ff_cold, until about 28 ns (18 ns after the EN edge). In the macro the oscillator does not swing before its bias is up, but when EN falls the resonator rings down while VBS collapses, so the same stress can occur briefly at disable. No testbench covers the disable transition yet.
