fbar_osc datasheet
==================

fbar_osc is a 1.94 GHz Pierce oscillator macro in IHP SG13G2 for a thin-film bulk acoustic resonator (FBAR) bonded to two pads of the die. It is the local oscillator of a duty-cycled sensor-node receiver, with no PLL or crystal, and drives 100 fF of mixer gates. A 7-bit capacitor bank, split equally between the gate and drain nodes, pulls the frequency over about 2500 ppm. The code is found once on the tester by the trim controller trim_sar and fused (doc/trim_procedure.rst). The macro runs from 1.08 to 1.32 V over -40 to 85 C and draws 1.41 mA at 1.2 V, the IREF pin included.

::

                VDD
                 |
     IREF --> bias_mirror --VBP,VCP--> pierce_amp <-+- XG (pad) --bondwire--+
     EN   -->      |    <------RD------- |  |        |                       |
                   VBN,VBS,VBB       XD XG    trim_bank <-- CODE[6:0]      FBAR
                   |                 |            |                        |
                   +--> lo_buffer <--+-- XD (pad) --bondwire---------------+
                           |
                           LO --> 100 fF of mixer gates, receiver's divider to its test pin

Ports
-----

.. list-table::
   :header-rows: 1
   :widths: 14 12 60

   * - Port
     - Direction
     - Description
   * - VDD, VSS
     - supply
     - 1.08 to 1.32 V
   * - EN
     - input
     - enable, CMOS level; low holds the macro off with no bias current and LO low
   * - CODE6 to CODE0
     - input
     - trim code from the fuse latch or trim_sar; code 0 is the least capacitance and the highest frequency
   * - IREF
     - input
     - 20 uA reference current sunk by the macro
   * - XG, XD
     - analog
     - resonator terminals on the amplifier's gate and drain, one bond pad each
   * - LO
     - output
     - LO drive into 100 fF of mixer gates, the receiver's test-pin divider included

Operating conditions
--------------------

.. list-table::
   :header-rows: 1
   :widths: 34 30 30

   * - Quantity
     - Range
     - Note
   * - supply VDD
     - 1.08 to 1.32 V
     -
   * - temperature
     - -40 to 85 C
     -
   * - reference current IREF
     - 20 uA
     - from a source that stays below VDD when the macro is off
   * - resonator
     - Lx 187 nH, Cx 37 fF, Rs 1.87 ohm, C0 0.7 pF
     - series resonance 1913.37 MHz, Q 1200, spread within 500 ppm
   * - bond wires
     - 0.5 nH and 0.2 ohm each
     - Q 30 at 1.94 GHz
   * - pad capacitance
     - 50 fF each
     - bench estimate, the kit's bond pad has none
   * - LO load
     - 100 fF of mixer gates
     -
   * - trim
     - once, at 25 C and 1.2 V
     - doc/trim_procedure.rst

Characteristics
---------------

Each table of rows names the run that gave it. The other figures of this section come from the ``.ci/run`` on a clean clone of commit 4dd98d8, the version that mended the bias sinks, which ran ``signoff run`` on every configuration in signoff/, unless they name another run. The corners are tt (1.2 V, 25 C), ss_cold and ss_hot (1.08 V, -40 and 85 C, capacitors and resistors wcs) and ff_cold (1.32 V, -40 C, bcs). Each row's worst value is given over its corners and mismatch samples. A row with mismatch samples runs them at tt unless it names its corners, so trim_monotonic holds 16 samples at tt, negative_resistance 16 at each of ss_cold and ss_hot, and trim_step is not sampled. The project rows trim_step_ss_cold and trim_monotonic_ss_cold run the trim bench's 16 samples at ss_cold. Frequencies are taken from the small-signal admittance at the DC operating point, as the specification defines them.

The rows come from these circuits, named by the bench of each row in the tables:

.. list-table::
   :header-rows: 1
   :widths: 26 60

   * - Benches
     - Circuit
   * - osc, negres, spur, trim, pushing, drift, headroom, disable
     - the whole macro, with pierce_amp and trim_bank extracted from their layouts and reduced, bias_mirror and lo_buffer as schematics, and estimated wire loads at the top level. signoff labels these rows schematic, because two of the four blocks have no layout.
   * - buffer_loop, buffer_start
     - lo_buffer alone on its schematic (buffer_loop_stability, buffer_startup), biased by the schematic of bias_mirror and driven from a model of the drain node
   * - bias_loop
     - bias_mirror's schematic with the extracted and reduced pierce_amp
   * - model
     - the real-number model, characterised by simulations of the blocks at the corner (after_trim, model_agreement, phase_noise). model_agreement sets its frequency against the whole macro on transistors at codes 0, 64 and 127, and the phase noise is an estimate from .noise and the loaded Q.
   * - sar_bench, sar_reset
     - the controller's RTL in Icarus, against the model in sar_bench, at no corner (listed at tt)
   * - sar_flow
     - the controller as routed by the stock OpenROAD flow, timed by the flow script at its slow and fast corners with a 5% derate (listed at tt)

.. results: fbar_osc/spec

Written by tools/results.py from the signoff tables of the clean-clone .ci/run of 4dd98d8, kept in doc/results/fbar_osc.csv.

.. list-table::
   :header-rows: 1
   :widths: 24 16 14 24 12 14

   * - Row
     - Limit
     - Worst
     - Where
     - Bench
     - Status
   * - function_typical
     - at least 0.4 V
     - 0.9072 V
     - tt
     - osc
     - met
   * - startup_time
     - at most 2 us
     - 1.302 us
     - ss_hot
     - osc
     - met
   * - amplitude_resonator
     - at least 0.1 V
     - 0.3167 V
     - ss_hot
     - osc
     - met
   * - amplitude_output
     - at least 0.4 V
     - 0.7014 V
     - ss_hot
     - osc
     - met
   * - supply_current
     - at most 2.4 mA
     - 1.462 mA
     - tt
     - osc
     - met
   * - negative_resistance
     - at least 3
     - 3.389
     - ss_hot, sample 16 of 16
     - negres
     - met
   * - spurious_mode_margin
     - at least 0 ohm
     - 1.11 ohm
     - ff_cold
     - spur
     - met
   * - trim_range
     - at least 2400 ppm
     - 2510 ppm
     - ff_cold
     - trim
     - met
   * - trim_step
     - at most 30 ppm
     - 28.52 ppm
     - ss_cold
     - trim
     - met
   * - trim_monotonic
     - at most 0
     - 0
     - tt, 16 samples
     - trim
     - met
   * - after_trim
     - at most 30 ppm
     - 12.72 ppm
     - ss_hot at 25 C and 1.2 V
     - model
     - met
   * - supply_pushing
     - at most 50 ppm
     - 16.17 ppm
     - ss_cold
     - pushing
     - met
   * - buffer_loop_stability
     - at least 45 deg
     - 66.66 deg
     - tt
     - buffer_loop
     - met
   * - buffer_startup
     - at most 200 ns
     - 81.84 ns
     - ss_hot
     - buffer_start
     - met
   * - model_agreement
     - at most 15 ppm
     - 0.4712 ppm
     - ss_hot
     - model
     - met
   * - controller_bench
     - at most 0
     - 0
     - tt
     - sar_bench
     - met
   * - controller_reset
     - at most 0
     - 0
     - tt
     - sar_reset
     - met
   * - controller_setup_slack
     - at least 0 ns
     - 14.55 ns
     - tt
     - sar_flow
     - met
   * - controller_hold_slack
     - at least 0 ns
     - 0.129 ns
     - tt
     - sar_flow
     - met
   * - controller_routing
     - at most 0
     - 0
     - tt
     - sar_flow
     - met
   * - phase_noise
     - at most -120 dBc/Hz
     - -130.6 dBc/Hz
     - ss_hot
     - model
     - met (stretch)
   * - circuit_drift
     - at most 50 ppm
     - 159.1 ppm
     - ff_cold
     - drift
     - unmet (stretch)

.. end results

In the clean-clone CI run of 4dd98d8, signoff/fbar_osc.toml ends in SIGNOFF PASS. circuit_drift is unmet there, but it is a stretch row, which is printed and gates nothing, so it does not stop SIGNOFF PASS.

The project's own rows hold the devices, the disabled state and the bias loop. The device-voltage rows hold the largest voltage across any sg13_lv terminal pair against the kit's 1.5 V, from enable through steady oscillation at code 127 (osc) and at code 0 (disable), and through the ring-down after EN falls.

.. results: fbar_osc/project

Written by tools/results.py from the signoff tables of the clean-clone .ci/run of 4dd98d8, kept in doc/results/fbar_osc.csv.

.. list-table::
   :header-rows: 1
   :widths: 24 16 14 24 12 14

   * - Row
     - Limit
     - Worst
     - Where
     - Bench
     - Status
   * - sink_headroom
     - at least 50 mV
     - 67.11 mV
     - ss_hot
     - headroom
     - met
   * - supply_pushing_esd
     - at most 50 ppm
     - 28.36 ppm
     - ss_cold
     - pushing
     - met
   * - bias_loop_stability
     - at least 45 deg
     - 72.51 deg
     - ff_cold
     - bias_loop
     - met
   * - bias_startup
     - at most 200 ns
     - 143.9 ns
     - ss_hot
     - bias_loop
     - met
   * - trim_step_ss_cold
     - at most 30 ppm
     - 29.28 ppm
     - ss_cold, sample 2 of 16
     - trim
     - met
   * - trim_monotonic_ss_cold
     - at most 0
     - 0
     - ss_cold, 16 samples
     - trim
     - met
   * - device_voltage
     - at most 1.5 V
     - 1.404 V
     - ff_cold
     - osc
     - met
   * - enable_device_voltage
     - at most 1.5 V
     - 1.422 V
     - ff_cold
     - disable
     - met
   * - disable_device_voltage
     - at most 1.5 V
     - 1.4 V
     - ff_cold
     - disable
     - met
   * - disable_lo_low
     - at most 10 ns
     - 2.297 ns
     - ss_hot
     - disable
     - met
   * - disable_current
     - at most 2 uA
     - 0.07125 uA
     - ss_hot
     - disable
     - met

.. end results

Frequency
---------

.. list-table:: Frequency at the operating point, MHz (trim bench)
   :header-rows: 1
   :widths: 14 16 16 16 16

   * - Corner
     - code 0
     - code 64
     - code 127
     - range
   * - tt
     - 1948.127
     - 1945.367
     - 1943.049
     - 2613 ppm
   * - ss_cold
     - 1947.749
     - 1944.803
     - 1942.358
     - 2776 ppm
   * - ss_hot
     - 1947.460
     - 1944.591
     - 1942.205
     - 2706 ppm
   * - ff_cold
     - 1948.868
     - 1946.231
     - 1943.989
     - 2510 ppm

The oscillator runs below these frequencies, because in steady state the swing has compressed M1's fundamental transconductance and turned its phase. The model estimates the running frequency with the amplifier's large-signal admittance at the running swing, from driven transients of pierce_amp: 1946.67 MHz at code 0 and 1942.26 MHz at code 127 at tt, 651 to 888 ppm below the operating point at code 0 and 342 to 512 ppm below at code 127 over the corners, with a running range of 2133 ppm at ff_cold (model bench, doc/model.rst, section Figures). The estimate is stated to within 50 ppm. The transient check of the running frequency (``make running``, schematic of bias_mirror and lo_buffer, extracted pierce_amp and trim_bank) ran on the version before the bias sinks were mended. It gave 1946.70 MHz at code 0 and 1942.31 MHz at code 127 at tt, 25 C and 1.2 V, -21.5 to +46.2 ppm from that version's estimate at tt, ss and ff (doc/model.rst, section Running frequency on transistors), and was not repeated. The receiver's target, 1944.60 MHz, is a running frequency. By the model on the mended bias every resonator within ±500 ppm of nominal reaches it at tt, ss_hot and ff_cold at 25 C, with 311 ppm of margin at the code 127 end and 322 ppm at the code 0 end, and by the earlier transistor figures with 294 and 362 ppm.

.. figure:: freq_vs_code.png

   Frequency against code at the four corners, trim bench, ``make plots``.

Over the supply range at a fixed code the frequency moves by at most 16.2 ppm (ss_cold, pushing bench), and over -40 to 85 C, with the resonator held constant, by 138 to 159 ppm at code 0, 104 to 126 ppm at code 64 and 77 to 97 ppm at code 127 (drift bench). Both come from ``signoff sim`` of those benches at the four corners on this version's circuits. The plot of frequency against temperature is in section Integration.

.. figure:: pushing.png

   Frequency against supply at codes 0, 64 and 127 at tt, pushing_sweep bench, ``make plots``.

Start-up and LO
---------------

.. figure:: startup.png

   Start-up envelope at tt, code 127, osc bench, ``make plots``.

.. figure:: lo_waveform.png

   LO and XD at the end of the osc run at tt, ``make plots``. The duty cycle and swing in its title come from this run, to three decimals, and the function_typical row of the clean-clone CI run of 4dd98d8 reads the same 0.9072 V.

LO's duty cycle, the share of each period above VDD/2 over the last 100 ns of the osc run at code 127, is 46.6% at tt, 56.4% at ss_cold, 52.6% at ss_hot and 43.3% at ff_cold (lo_duty_pct of the osc bench in the clean-clone CI run of 4dd98d8, and the same at tt in ``make plots``). No row bounds it. A receiver that needs a 50% duty cycle divides LO by two.

Area
----

.. list-table::
   :header-rows: 1
   :widths: 24 18 44

   * - Block
     - Area
     - Note
   * - trim_bank
     - 57715 um^2
     - drawn, doc/trim_bank.rst
   * - pierce_amp
     - 3264 um^2
     - drawn, doc/pierce_amp.rst
   * - bias_mirror, lo_buffer
     - not drawn
     - schematic only
   * - trim_sar
     - 15656 um^2 die, 2593 um^2 of cells
     - routed by the stock flow, doc/trim_controller.rst

.. figure:: trim_bank_layout.png

   trim_bank as drawn by layout/trim_bank.py.

.. figure:: pierce_amp_layout.png

   pierce_amp as drawn by layout/pierce_amp.py.

Integration
-----------

The XG and XD bond pads, their ESD devices and the bondwires belong to the receiver. The resonator is bonded inside the package, so XG and XD see assembly ESD only, and the macro puts no ESD device of its own on them. The rows are judged with 50 fF on each pad and no ESD device.

Figures in this section come from these runs, all with pierce_amp and trim_bank extracted and reduced, bias_mirror and lo_buffer as schematics, and without mismatch samples:

- the integration run, ``make integration JOBS=2`` (bench/integration.toml, summary by tools/integration.py in build/integration/summary.txt);
- the osc and disable benches at the four corners in the clean-clone CI run of 4dd98d8, the version that mended the bias sinks;
- the disable bench at the crossing fast_hot_high (ff, 85 C, 1.32 V), ``signoff sim bench/crossings.toml disable`` (doc/crossings.rst, section Mended bias);
- one-off trim runs at tt and ff_cold with the kit's ESD diodes added to the trim deck's pads, and one-off AC runs of the diodes alone at the pads' DC level.

Pad and ESD capacitance
~~~~~~~~~~~~~~~~~~~~~~~

Each AC row holds up to a capacitance per pin, counting the pad, the ESD devices and the receiver's wiring to the pad. The trim range at ff_cold binds first.

.. list-table:: Capacitance per pin over which each row holds (integration run, four corners)
   :header-rows: 1
   :widths: 26 20 40

   * - Row
     - Holds up to
     - First miss
   * - trim_range
     - 95 fF
     - 2393 ppm at 100 fF, ff_cold; 2400 ppm is crossed near 97 fF
   * - negative_resistance
     - 275 fF
     - 2.95 at 300 fF, ss_hot
   * - trim_step
     - 100 fF, the end of the sweep
     - none, 26.9 ppm at worst (ss_cold)
   * - supply_pushing
     - 500 fF, the end of the sweep
     - none, 8.5 ppm at worst (ss_cold)
   * - spurious_mode_margin
     - 500 fF, the end of the sweep
     - none, 0.26 ohm at worst (ff_cold)

ESD capacitance that is biased from VDD follows the supply, so the pushing bench runs the macro a second time with the kit's diodevdd_2kv and diodevss_2kv on XG and XD, biased from the bench's VDD, and a third time with diodevss_2kv alone. The first is the project row supply_pushing_esd. At the pads' DC level the pair adds about 49 fF to each pin and diodevss_2kv alone about 27 fF.

.. list-table:: The receiver's ESD on XG and XD, each on a 50 fF pad
   :header-rows: 1
   :widths: 30 14 22 22

   * - ESD on each pin
     - Pin total
     - Supply pushing, worst corner
     - Trim range at ff_cold
   * - none (the rows)
     - 50 fF
     - 16.2 ppm (ss_cold)
     - 2510 ppm
   * - diodevdd_2kv and diodevss_2kv, to VDD and VSS
     - 99 fF
     - 28.4 ppm (ss_cold)
     - 2383 ppm, below 2400
   * - diodevss_2kv to VSS alone
     - 77 fF
     - 15.5 ppm (ss_cold)
     - 2440 ppm

The receiver must therefore keep the pad, its ESD and its wiring within 95 fF per pin, and must not use the kit's pair of 2 kV diodes on a 50 fF pad. A diode to VSS alone, or diodes to VSS and to a ground-referred ESD rail whose capacitance and wiring stay within 45 fF on a 50 fF pad, keeps both the trim range and the pushing. A diode to VDD costs 12 to 15 ppm of pushing at code 0 even where the capacitance fits.

Supply and reference
~~~~~~~~~~~~~~~~~~~~

.. list-table:: Supply current, EN high, code 127, IREF pin included (osc bench, mean of the last 0.5 us)
   :header-rows: 1
   :widths: 20 16 16 16 16

   * - Figure
     - tt
     - ss_cold
     - ss_hot
     - ff_cold
   * - supply current
     - 1.462 mA
     - 1.293 mA
     - 1.378 mA
     - 1.551 mA

With EN low the macro draws 1.52 uA at ff, 85 C and 1.32 V, the hottest fast point of the ranges (disable bench at fast_hot_high), and at most 0.071 uA at the four corners (ss_hot). LO is held low.

IREF is sunk into an NMOS diode through the enable switch. The pin sits at 0.342 V at tt, 0.411 V at ss_cold, 0.362 V at ss_hot and 0.324 V at ff_cold with 20 uA and EN high (integration run, operating point), so a PMOS source from VDD keeps at least 0.67 V across itself at ss_cold and 1.08 V. The negative-resistance ratio holds for IREF from 17 uA (2.94 at 16 uA, ss_hot) to at least 28 uA, and supply pushing holds over the whole sweep from 12 to 28 uA, so the reference must stay within 17 to 28 uA. The frequency follows the amplifier's gm, which IREF sets (about 19 ppm per percent of gm at code 0, from the two-port split of the first circuit on the schematic at tt, pierce_amp and bias_mirror), so the part must run from the reference that it was trimmed on, and that reference must hold its value over the supply range.

Inputs and LO
~~~~~~~~~~~~~

.. list-table:: Input capacitance at tt, 1 MHz (integration run, pin_cap bench)
   :header-rows: 1
   :widths: 30 20

   * - Pin
     - Capacitance
   * - EN, macro enabled
     - 44.1 fF
   * - EN, macro disabled
     - 28.6 fF
   * - CODE6, low or high
     - 53.9 fF
   * - CODE0, low or high
     - 71.3 fF

CODE0 carries most of the bank's wiring to its inverter and to VDD. Every CODE input drives one inverter of the bank.

LO swings between 0.970 V and 0.269 V at worst at ss_hot, 1.033 V and 0.295 V at ss_cold, 1.056 V and 0.149 V at tt and 1.123 V and 0.076 V at ff_cold (lo_high_v and lo_low_v of the osc bench: the lowest high and the highest low of any cycle of the last 100 ns at code 127). The 100 fF load counts the gates of the mixer's switches, the input of the receiver's divider and the wiring from LO to both. Wiring of the lower metals adds roughly 0.1 to 0.2 fF per um, so a long route to the mixer must come out of the 100 fF.

Wake-up
~~~~~~~

A duty-cycled receiver can use LO once its frequency is within 10 ppm of its final value. The osc bench gives that time as t_10ppm_us, taken from the frequency of each 20 ns window of XG - XD against the frequency of the run's last 100 ns, so that the trapezoidal method's offset of several hundred ppm cancels. It is measured relative to the run's own end, not to the oscillator's true frequency. The start-up energy is the supply voltage times the current into VDD and the IREF pin, integrated from EN to t_start.

.. list-table:: Wake-up at code 127 (osc bench)
   :header-rows: 1
   :widths: 30 16 16 16 16

   * - Figure
     - tt
     - ss_cold
     - ss_hot
     - ff_cold
   * - t_start, envelope within 10%
     - 1.036 us
     - 1.131 us
     - 1.302 us
     - 0.856 us
   * - t_10ppm, frequency within 10 ppm of the run's end
     - 1.139 us
     - 1.232 us
     - 1.407 us
     - 0.970 us
   * - start-up energy
     - 1.66 nJ
     - 1.45 nJ
     - 1.80 nJ
     - 1.59 nJ

.. figure:: enable_disable.png

   EN, XG, XD, LO, VBP and VBN through the disable bench at tt, code 0, ``make plots``. The resonator is charged by a burst at 80 ns to skip the start-up.

The bias settles within 150 ns of EN. The oscillation grows from about 80 ns after EN, and its growth, not the bias, sets the start-up (doc/failures/startup_bias.rst).

Temperature
~~~~~~~~~~~

.. figure:: drift.png

   Frequency against temperature at codes 0, 64 and 127 at tt, resonator held constant, drift bench, ``make plots``.

Trim integration
~~~~~~~~~~~~~~~~

The receiver supplies three parts around the macro for trim, none of them part of fbar_osc and none simulated here:

- A 7-bit 2:1 multiplexer ahead of CODE6 to CODE0, passing code[6:0] of trim_sar in test mode and the fuse latch otherwise. The select must change only while EN is low, or be followed by the controller's settling wait of 5.12 us, because every change of CODE steps XG and XD.
- trim_sar (rtl/trim_sar.sv) with its tester pins: clk (50 MHz), rst_n, start, reply and fast from the tester, and ask and done to it. Its code output goes to the multiplexer and to the fuse programming logic.
- The receiver's divider from LO to a test pin, which the tester counts by reciprocal timing (doc/trim_procedure.rst).

The fused code is read back through the receiver's own access to the fuse latch, and is then checked on the tester. With the multiplexer on the fuse latch, the divided LO is counted over a 1 ms gate and must fall within the final acceptance window of 25 ppm around the target. A part whose fused count misses the window is rejected.

Known limitations
-----------------

- bias_mirror and lo_buffer are not drawn, so every macro figure is on their schematics with estimated wire loads.
- Circuit drift is 138 to 159 ppm over -40 to 85 C at code 0, the worst code, against the stretch goal of 50 ppm. Nearly all of it is the amplifier's transconductance, which falls 9% over the range at constant current (doc/failures/circuit_drift.rst).
- The kit's pair of 2 kV ESD diodes on a 50 fF pad puts the trim range at ff_cold below 2400 ppm (section Integration).
- Start-up from a settled bias exists only as a prototype (doc/failures/startup_bias.rst).
- The running frequency is a model estimate, stated to within 50 ppm. A transient check on the whole macro at 25 C and 1.2 V (``make running``, doc/model.rst) finds the transistors -21.5 to +46.2 ppm from it at tt, ss and ff. The target of 1944.60 MHz is reached by every resonator of the ±500 ppm spread there, with 294 ppm of margin at the code 127 end.
- The phase noise is an estimate by Leeson's formula from white .noise and the loaded Q, not a periodic noise analysis, and leaves out flicker noise. Its arm current comes from the running solve's swing, 0.353 V at XD at tt and code 127 (model bench at tt, doc/model.rst, section Figures) against 0.345 V in the osc transient of ``make plots`` (schematic of bias_mirror and lo_buffer, extracted pierce_amp and trim_bank).
- EN rising while the resonator still rings from an earlier enable was not simulated.
- In the macro's runs each bit's unit switches and weak holds share one mismatch draw. Per-unit mismatch is simulated only on the bank alone.
- The 3 to 4 carry of the bank is 0.12 LSB large, from plate-to-plate coupling in the middle rows.
- The macro has a single-ended resonator. A differential version for better supply rejection is later work.
