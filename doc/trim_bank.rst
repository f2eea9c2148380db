trim_bank
=========

trim_bank is the 7-bit binary-weighted capacitor bank that pulls the oscillator onto its target frequency. Every bit is split equally between the gate node XG and the drain node XD, so C1 and C2 stay equal at every code and the loop stays at the minimum of its critical transconductance. A fixed cap_cmim on each side makes up the rest of C1 and C2. Code 0 switches no unit in and gives the least capacitance and the highest frequency.

The generator tools/gen_trim_bank.py writes the bank in two forms from one table, and neither is edited by hand. The per-unit form, build/trim_bank_units.spice (``python3 tools/gen_trim_bank.py --units``), gives every unit three instances on a plate net of its own (P, side, bit, unit): its capacitor, its switch and its weak hold. The layout is drawn from the per-unit form and matched against it in signoff/trim_bank.toml. circuit/trim_bank.spice puts the units of a bit on one plate net per side, with one switch of 2^k two-finger units and one weak hold of 2^k fingers, and carries no wiring.

The macro's benches simulate the drawn bank. ``make pex`` takes signoff's extraction of it and reduces it with tools/reduce_netlist.py, which joins the plates of the units of a bit, whose devices are the same, and then joins parallel fingers of one size into one instance of the kit device with m. Every unit capacitor and every wiring capacitance stays. The reduced netlist matches circuit/trim_bank.spice, which signoff checks before it simulates it, and has 81 MOS instances in place of 1091 extracted fingers.

The join is close but not exact, because the plates of a bit differ in their own wiring (0.67 to 0.95 fF to their top plate), so at code 0 the 64 plates of bit 6 on XG swing at 0.623 to 0.658 of v(xg) and the joined plate at their mean, 0.648. The table compares the two netlists. The figures come from scratch configurations that name either the full per-unit extraction or the reduced one, run with ``signoff sim`` at tt and ss_cold without mismatch, partly in the fourth review round (doc/design_review.rst).

.. list-table::
   :header-rows: 1
   :widths: 44 18 18

   * - Figure
     - Full extraction
     - Reduced
   * - C1 at code 0, bank alone, tt
     - 338.871 fF
     - 338.877 fF
   * - largest difference of C1 or C2 over the 128 codes, bank alone, tt
     - reference
     - 0.012 fF
   * - capacitance from XG to XD through the bank, code 0, tt
     - 7.793 fF
     - 7.899 fF
   * - trim range and largest step in the macro, tt
     - 2604.0 ppm, 26.676 ppm
     - 2601.9 ppm, 26.591 ppm
   * - the same, ss_cold
     - 2768.5 ppm, 28.510 ppm
     - 2766.5 ppm, 28.428 ppm
   * - frequency at code 0 in the macro, reduced less full, tt
     - reference
     - -2.1 ppm
   * - negres ratio, tt
     - 3.3295
     - 3.3295

The reduced netlist therefore reads the largest step 0.08 ppm low and the code 0 frequency about 2 ppm low, falling to zero at code 127. The merged switches and weak holds carry the fingers' currents exactly without mismatch. Under mismatch each instance draws its threshold once, which gives the first-order spread of the total current, but the weak holds, in weak inversion, then carry about 8% less mean current than 16 separate draws would give (a comparison of the two forms on kit devices, 2 samples of 40 copies each). No row depends on the hold current alone.

Structure
---------

Bit k holds 2^k units on each side. A unit is a 1.28 x 1.28 um cap_cmim with its top plate on XG or XD and its bottom plate on the bit's plate node, and a unit NMOS switch from the plate to VSS. With the bit on, the switches ground the plate and the unit adds its full capacitance. With the bit off, the plate floats behind the switch's drain capacitance and the unit adds only that series residue.

An off plate is held at VBB (about 0.7 V from bias_mirror, independent of VDD) by a weak PMOS, one minimum finger per unit. The finger runs in weak inversion, where its resistance is 3.3 to 5.5 Mohm over the corners and its drain capacitance 0.1 fF. This is at least 50 times the 61 kohm reactance of the unit plate at 1.94 GHz, so the hold adds next to no loss and little capacitance. Its gate GW is set one weak-inversion source-gate voltage below VBB by a diode-connected replica of 32 fingers, fed by a long NMOS sink whose gate is on VBB. The sink draws 0.3 to 0.4 uA from VBB over the corners, and each finger can source about 10 nA. With the bit on, a select pair takes the weak gate to VDD, so the finger is off and VBB carries no current into the grounded plate.

Each bit has one driver for both sides. The first inverter is minimum size. The second drives the switch gates and grows with the bit, so that every switch gate is held at AC ground equally well.

Every part of a bit scales with its number of units, which keeps the bits binary. A bit's switch is made of unit switches rather than one device of 2^k fingers, because the kit's model gives a device less drain capacitance per finger as ng grows (0.90 fF per 1.4 um finger at ng = 2 against 0.76 fF at ng = 64, almost all of the difference in the gate-drain overlap term). A first cut with one switch device and one driver size for every bit gave the small bits more residue per unit than the large ones, and the 63 to 64 step came out 1.4 LSB too large (54 ppm at tt against 23 ppm for its neighbours). Scaling the second driver stage alone brought this to 0.5 LSB, because the large switch gates had been grounded less well than the small ones. Separate unit switches removed the rest. Once drawn, a plate shared by the units of a bit carried wiring that did not scale with the bit (doc/failures/bank_layout_wiring.rst), so each unit now has a plate of its own with its own switch and weak hold finger, and no plate wiring is shared. The bank has 552 transistors, 508 of them in the units.

.. list-table:: Ports
   :header-rows: 1
   :widths: 16 12 60

   * - Port
     - Direction
     - Description
   * - XG, XD
     - analog
     - top plates of the gate-side and drain-side halves
   * - CODE6 to CODE0
     - input
     - trim code, CMOS level, high switches the bit in
   * - VBB
     - bias
     - off-state plate bias from bias_mirror, about 0.7 V
   * - VDD, VSS
     - supply
     - 1.08 to 1.32 V

Sizes
-----

All transistors are sg13_lv with l = 0.13 um unless stated, and all capacitors cap_cmim.

.. list-table::
   :header-rows: 1
   :widths: 16 26 50

   * - Device
     - Size
     - Reason
   * - unit capacitor
     - 1.28 x 1.28 um
     - 2.25 fF switched per unit in the drawn bank at tt, its Metal4 coupling to the top plate included, which keeps the largest step below 30 ppm at every corner
   * - unit switch
     - NMOS 1.7 um on 2 fingers, one per unit
     - the switched unit has a Q of at least 35 at ss_hot. A wider switch raises Q but adds residue and costs range.
   * - weak hold
     - PMOS 0.15 um, one per unit
     - minimum drain capacitance, weak inversion for megohms at about 10 nA
   * - replica, sink
     - PMOS 4.8 um on 32 fingers, NMOS 0.15 um with l = 20 um
     - about 10 nA per weak finger from 0.32 uA at tt
   * - GW capacitor
     - 5 x 5 um between GW and VBB
     - keeps the weak fingers' source-gate voltage while weak gates switch
   * - driver
     - first stage 0.6 / 0.3 um, second stage 0.8 / 0.4 um per unit switch driven
     - one driver per bit serves both sides, and the second stage scales with the bit
   * - fixed capacitors
     - 6.9 x 6.9 um on XG, 5.65 x 5.65 um on XD
     - with the drawn bank's own wiring of about 150 fF a side, C1 = C2 within 3 fF at tt, the rest of the macro putting about 25 fF more on XD than on XG
   * - wiring
     - none in the schematic
     - the drawn block's extracted netlist carries the real wiring (see Layout)

The fixed capacitors depend on pierce_amp and on the bank's own layout. When either changes, C1 and C2 must be measured again and the two sizes in the generator set for equal values. doc/failures/bank_extracted_load.rst records how the present sizes were set against the extracted bank.

Capacitance
-----------

C1 and C2 below are the shunt capacitances of XG and XD of the extracted bank alone at 1.94 GHz, from ``signoff sim signoff/trim_bank.toml bank_cap --corner tt,ss_cold,ss_hot,ff_cold --samples 0`` (bench bank_cap, see Checks and figures). The rest of the macro and the pads add to them.

.. list-table::
   :header-rows: 1
   :widths: 14 16 16 16 16 22

   * - Corner
     - C1 at code 0
     - C1 at code 127
     - C2 at code 0
     - C2 at code 127
     - steps, least and largest
   * - tt
     - 338.9 fF
     - 624.7 fF
     - 314.9 fF
     - 600.7 fF
     - 1.68 and 2.53 fF
   * - ss_cold
     - 350.8 fF
     - 662.7 fF
     - 324.4 fF
     - 636.4 fF
     - 1.87 and 2.74 fF
   * - ss_hot
     - 351.3 fF
     - 662.8 fF
     - 325.0 fF
     - 636.4 fF
     - 1.86 and 2.74 fF
   * - ff_cold
     - 326.4 fF
     - 586.3 fF
     - 304.8 fF
     - 564.7 fF
     - 1.50 and 2.32 fF

Each side switches 285.8 fF at tt, 2.25 fF per unit. The units of bits 0 to 2, which share the two middle rows, switch about 6% more than those of bits 4 to 6 (2.41 against 2.26 fF per unit at tt), so the step from code 3 to 4 is the largest and the step from 95 to 96 the least.

Off-state residue
-----------------

The residue of one unit is its capacitor in series with everything on the off plate. The figures of this section are for the 1.4 um unit of the schematic bank that was simulated before the bank was drawn. The plate capacitance was worked out by hand from the kit's PSP parameters at tt with the plate at VBB = 0.715 V. The model computes the drain area and perimeter of the switch from w and ng (ad = 0.323 um², pd = 2.46 um, of which 1.7 um is gate edge). The junction then gives 0.253 fF of bottom, 0.016 fF of isolation edge and 0.043 fF of gate edge. The gate-drain overlap (lov = 29.4 nm over toxovo = 2.24 nm) adds 0.771 fF, the weak finger 0.102 fF (0.035 fF of it junction) and a wire estimate of 0.15 fF, which the schematic carried at the time and has since lost to the layout.

.. list-table::
   :header-rows: 1
   :widths: 40 20 20

   * - Per unit at tt
     - Hand figure
     - Simulation
   * - switch drain capacitance, off
     - 1.084 fF
     - 1.097 fF
   * - residue seen at XG, bit off
     - 0.939 fF
     - 0.938 fF
   * - capacitance switched by the bit
     - 2.225 fF
     - 2.224 fF

The simulated switch figure is the AC capacitance of one switch alone. The simulated residue is the capacitance at XG of the bank alone at code 0, less the fixed capacitor and the bus estimate, over 127 units.

Bank figures
------------

These figures come from characterization runs of the schematic bank alone with the 1.4 um unit, before the bank was drawn, not from a bench of the project. They have not been repeated on the drawn bank. The bank is driven at XG with VBB at the value that the macro's operating point gives at each corner.

.. list-table::
   :header-rows: 1
   :widths: 44 22 20

   * - Figure
     - Value
     - Corner
   * - Q of the switched unit (added susceptance over added conductance)
     - 35.4 to 37.5
     - ss_hot
   * - the same
     - 42 to 46, 63 to 71, 122 to 144
     - ss_cold, tt, ff_cold
   * - switched capacitance per unit, bits 1 to 6
     - 2.220 to 2.226 fF
     - tt
   * - switched capacitance per unit, bit 0
     - 2.200 fF
     - tt
   * - systematic carry error at 63 to 64, bank alone
     - +0.08 LSB
     - tt
   * - plate within 10 mV of VBB after code 127 to 0
     - 0.60 us, 0.81 us
     - tt, ss_cold
   * - largest voltage across any lv terminal pair, 0.45 V swing on XG and XD at code 85
     - 1.33 V
     - ff_cold

At full swing the weak fingers rectify on the positive peaks, so an off plate settles about 0.15 V below VBB (0.18 to 0.84 V at ff_cold). The largest voltage in the table includes this. The weak fingers conduct briefly near the positive peaks and carry no net current, and an off switch stays off over the whole cycle.

Trim bench
----------

The trim bench runs the whole macro with the motional arm removed and 1 A of AC current between its two nodes, so v(ma) - v(mb) is the loop impedance Zc with pads and bondwires. EN is held high through 200 ohm and each code bit comes from a DC source through 1 kohm. For each of the 128 codes one ngspice run takes the operating point and an AC sweep of 1.93 to 1.96 GHz, and finds the frequency where Im Zc + w Lx - 1/(w Cx) crosses zero. The crossing is refined by one secant step on its residual, because meas returns only seven digits (0.5 ppm).

The figures below are from the whole macro with pierce_amp and trim_bank extracted and reduced (bias_mirror and lo_buffer schematic), run with ``signoff sim signoff/fbar_osc.toml trim --corner CORNER`` without and with 16 mismatch samples at that corner. The sign-off run of ``.ci/run`` gives the same figures at the four corners without mismatch. In sign-off, trim_monotonic runs its 16 samples at tt only and trim_step is not sampled, and the project rows trim_step_ss_cold and trim_monotonic_ss_cold run the trim bench's 16 samples at ss_cold.

.. list-table::
   :header-rows: 1
   :widths: 14 14 16 12 14 14 14

   * - Corner
     - range_ppm
     - step_max_ppm
     - reversals
     - f at code 0
     - f at code 64
     - f at code 127
   * - tt
     - 2602
     - 26.6
     - 0
     - 1948.1 MHz
     - 1945.3 MHz
     - 1943.0 MHz
   * - ss_cold
     - 2767
     - 28.4
     - 0
     - 1947.7 MHz
     - 1944.8 MHz
     - 1942.3 MHz
   * - ss_hot
     - 2693
     - 27.6
     - 0
     - 1947.4 MHz
     - 1944.5 MHz
     - 1942.2 MHz
   * - ff_cold
     - 2499
     - 25.4
     - 0
     - 1948.8 MHz
     - 1946.2 MHz
     - 1944.0 MHz

In the 16 mismatch samples of those ``signoff sim`` runs the range is 2747 to 2790 ppm at ss_cold, 2681 to 2709 ppm at ss_hot and 2479 to 2522 ppm at ff_cold, the largest step 28.1 to 28.8 ppm at ss_cold, and no sample has a reversal. The largest step lies at the lowest codes, where the pulling is strongest, and the carry from code 3 to 4 is the largest of them (see Capacitance).

One run takes about 27 s of CPU at tt and 20 to 40 s at the other corners and in mismatch samples. The bench sets noopiter because Newton from scratch fails at most codes and falls back on gmin stepping, and going there directly saves a third of the run. The figures are the same with and without it.


Layout
------

The layout is drawn by ``layout/trim_bank.py`` (``make layout``) into build/gds/trim_bank.gds, and ``make snapshots`` writes doc/trim_bank_layout.png from it. The script reads build/trim_bank_units.spice and takes from it the number of units of each bit and side, the unit, switch, weak-hold, driver and bias sizes and the fixed capacitors, so a change of the generator is drawn too. It places the kit's PCells one at a time and wires them itself.

The array has two halves of 16 rows and 8 columns of sites, XG on the left and XD on the right, which mirror each other about the vertical centre line. A ring of dummy units surrounds the array, one column on each side and one row at the top and bottom. Sites lie 3.4 um apart across a row. Every row is drawn for four bits, the most that any row holds, so that all rows are alike and 10.31 um high.

.. list-table:: Rows of each half, pairs mirrored about the horizontal centre line
   :header-rows: 1
   :widths: 30 20 50

   * - Rows (from the bottom)
     - Bit
     - Sites
   * - 1, 2, 4, 6, 11, 13, 15, 16
     - 6
     - all eight
   * - 3, 5, 12, 14
     - 5
     - all eight
   * - 7, 10
     - 4
     - all eight
   * - 8 and 9
     - 3, 2, 1, 0, spare
     - bit 3 in columns 1, 2, 7, 8 of both rows, bit 2 in columns 3 and 6, bit 1 in column 4 of row 8 and column 5 of row 9, bit 0 in column 5 of row 8, the spare site in column 4 of row 9

Columns count from the outer edge of each half. Every bit's units are centred on the middle of their half, bit 0 as closely as one unit allows.

A unit is a whole cell: its capacitor, its switch below it and its weak hold between the two, under the capacitor. The switch's drain rises through a via stack to the bottom plate and on Metal1 to the weak hold's drain, and the plate is nothing else, so every unit's plate is drawn the same. The switch's gate goes down to its bit's gate line (Metal2, four lines 0.5 um apart under the switches) and its sources to the row's ground bar, which carries a substrate tie in every site. The weak holds of a row stand in one n-well strip with a tie strip on VDD (Metal1) along its top. Each weak hold's source is on the row's VBB line and its gate rises on Metal1 to its bit's weak-gate line, both Metal2 across the row.

A Metal4 sheet under each half-row's plates is tied through Via4 to the bottom plate of the dummy at its outer end, which is on the half's top plate. The plate edges then see their own top plate rather than ground, which adds to the unit capacitor instead of to its off-state residue.

The top plates of each half are joined by a TopMetal1 strip over each row's capacitors and a spine over the outer dummy column, which also takes the half's fixed capacitor, drawn above the array. XG and XD are labelled on the spines. A dummy unit has both plates on its half's top plate, so LVS drops it as shorted, and an idle switch with every terminal on VSS. A 65th unit of a side takes the spare site of that half. Otherwise the spare site is a dummy.

Beside each half run a ground bus, the seven gate buses, the seven weak-gate buses and the VBB and VDD buses, 0.5 um apart, and every line of a row reaches the buses on both sides. The drivers, the weak-finger bias and the GW capacitor stand in one row below the array, each terminal on a Metal3 stub up to its Metal2 track in a channel of one track per net. CODE6 to CODE0, VBB, VDD and VSS are labelled on their tracks. The block is 260.5 x 221.6 um.

.. list-table:: Plate of one unit, extracted (signoff extract, tt), mean over the 254 units, drawn with the 1.4 um unit
   :header-rows: 1
   :widths: 50 25 25

   * - Coupling of the plate to
     - First layout, bit 6
     - Now, every bit
   * - ground, VSS
     - 0.89 fF
     - 0.32 to 0.33 fF
   * - VBB, VDD, gate and weak-gate lines
     - 0.58 fF
     - 0.29 fF
   * - own top plate, beside the capacitor
     - 0.30 fF
     - 0.79 to 0.89 fF
   * - plates of neighbouring units
     - 0.13 fF
     - 0.35 to 0.46 fF
   * - all of it, bit 0
     - 6.74 fF
     - 1.88 fF

Checks and figures
~~~~~~~~~~~~~~~~~~

``signoff run signoff/trim_bank.toml -j 2`` runs DRC (KLayout, the kit's deck, no violation), LVS (Magic and netgen, a match) and the bank_cap bench on the extracted netlist. The bench holds trim_bank alone with the code bits driven from the supply through 1 kohm, VBB at 0.7 V through 10 kohm and XG and XD held at 0.55 and 0.62 V through 100 Mohm. For each of the 128 codes it takes the 2 x 2 impedance matrix at 1.94 GHz and reports the shunt capacitance of XG (C1) and XD (C2). The row cap_monotonic counts the code steps where either does not rise, in 8 mismatch samples at tt, and cap_monotonic_corners at every corner.

The figures of the bank alone are in the Capacitance section above. The mismatch samples of cap_monotonic are in the sign-off run and in the README's results.

The planted layout fault tests/faults/xd_hold_straps_open.patch leaves out the Metal1 strap from each switch to its weak hold on the XD half, so the XD holds' drains are open, and LVS fails. tests/faults/msb_extra_unit.patch writes the unit count of bit 6 on XD one too high in the generator, so both forms and the layout get a 65th unit on the XD spare site. In a patched copy, ``make bank pex`` and the macro's trim bench at the four corners without mismatch gave largest steps of 30.4 to 33.5 ppm against 25.4 to 28.4 ppm for the unpatched bank, so trim_step catches it at every corner.
