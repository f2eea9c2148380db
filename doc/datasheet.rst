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

Each table of rows names the run that gave it. The other figures of this section come from the ``.ci/run`` on a clean clone of commit d889d1d, the version that gave each layout drawing its own temporary folder, which ran ``signoff run`` on every configuration in signoff/. The corners are tt (1.2 V, 25 C), ss_cold and ss_hot (1.08 V, -40 and 85 C, capacitors and resistors wcs) and ff_cold (1.32 V, -40 C, bcs). Each row's worst value is given over its corners and mismatch samples. A row with mismatch samples runs them at tt unless it names its corners, so trim_monotonic holds 16 samples at tt, negative_resistance 16 at each of ss_cold and ss_hot, and trim_step is not sampled. The project rows trim_step_ss_cold and trim_monotonic_ss_cold run the trim bench's 16 samples at ss_cold. Frequencies are taken from the small-signal admittance at the DC operating point, as the specification defines them.

The rows come from these circuits, named by the bench of each row in the tables:

.. list-table::
   :header-rows: 1
   :widths: 26 60

   * - Benches
     - Circuit
   * - osc, negres, spur, trim, pushing, drift, disable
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

Written by tools/results.py from the signoff tables of the clean-clone .ci/run of 0d72102, kept in doc/results/fbar_osc.csv.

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
     - 0.8755 V
     - tt
     - osc
     - met
   * - startup_time
     - at most 2 us
     - 1.256 us
     - ss_hot
     - osc
     - met
   * - amplitude_resonator
     - at least 0.1 V
     - 0.3098 V
     - ss_hot
     - osc
     - met
   * - amplitude_output
     - at least 0.4 V
     - 0.6542 V
     - ss_hot
     - osc
     - met
   * - supply_current
     - at most 2.4 mA
     - 1.414 mA
     - tt
     - osc
     - met
   * - negative_resistance
     - at least 3
     - 3.323
     - ss_hot, sample 8 of 16
     - negres
     - met
   * - spurious_mode_margin
     - at least 0 ohm
     - 1.169 ohm
     - ff_cold
     - spur
     - met
   * - trim_range
     - at least 2400 ppm
     - 2499 ppm
     - ff_cold
     - trim
     - met
   * - trim_step
     - at most 30 ppm
     - 28.43 ppm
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
     - 11.6 ppm
     - tt at 25 C and 1.2 V
     - model
     - met
   * - supply_pushing
     - at most 50 ppm
     - 25.41 ppm
     - ss_cold
     - pushing
     - met
   * - buffer_loop_stability
     - at least 45 deg
     - 67.75 deg
     - tt
     - buffer_loop
     - met
   * - buffer_startup
     - at most 200 ns
     - 68.67 ns
     - ss_hot
     - buffer_start
     - met
   * - model_agreement
     - at most 15 ppm
     - 1.713 ppm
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
     - -130.5 dBc/Hz
     - ss_hot
     - model
     - met (stretch)
   * - circuit_drift
     - at most 50 ppm
     - 129 ppm
     - ff_cold
     - drift
     - unmet (stretch)

.. end results

In the clean-clone CI run of 0d72102, signoff/fbar_osc.toml ends in SIGNOFF PASS. circuit_drift is unmet there, but it is a stretch row, which is printed and gates nothing, so it does not stop SIGNOFF PASS.

The project's own rows hold the devices, the disabled state and the bias loop. The device-voltage rows hold the largest voltage across any sg13_lv terminal pair against the kit's 1.5 V, from enable through steady oscillation at code 127 (osc) and at code 0 (disable), and through the ring-down after EN falls.

.. results: fbar_osc/project

Written by tools/results.py from the signoff tables of the clean-clone .ci/run of 0d72102, kept in doc/results/fbar_osc.csv.

.. list-table::
   :header-rows: 1
   :widths: 24 16 14 24 12 14

   * - Row
     - Limit
     - Worst
     - Where
     - Bench
     - Status
   * - bias_loop_stability
     - at least 45 deg
     - 76.06 deg
     - ff_cold
     - bias_loop
     - met
   * - bias_startup
     - at most 200 ns
     - 141.2 ns
     - ss_hot
     - bias_loop
     - met
   * - trim_step_ss_cold
     - at most 30 ppm
     - 28.75 ppm
     - ss_cold, sample 15 of 16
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
     - 1.426 V
     - ff_cold
     - osc
     - met
   * - enable_device_voltage
     - at most 1.5 V
     - 1.426 V
     - ff_cold
     - disable
     - met
   * - disable_device_voltage
     - at most 1.5 V
     - 1.397 V
     - ff_cold
     - disable
     - met
   * - disable_lo_low
     - at most 10 ns
     - 1.273 ns
     - ss_hot
     - disable
     - met
   * - disable_current
     - at most 2 uA
     - 0.04321 uA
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
     - 1948.074
     - 1945.326
     - 1943.019
     - 2602 ppm
   * - ss_cold
     - 1947.706
     - 1944.770
     - 1942.333
     - 2767 ppm
   * - ss_hot
     - 1947.400
     - 1944.545
     - 1942.170
     - 2693 ppm
   * - ff_cold
     - 1948.813
     - 1946.187
     - 1943.956
     - 2499 ppm

The oscillator runs below these frequencies, because in steady state the swing has compressed M1's fundamental transconductance and turned its phase. The model estimates the running frequency with the amplifier's large-signal admittance at the running swing, from driven transients of pierce_amp: 1946.66 MHz at code 0 and 1942.25 MHz at code 127 at tt, 628 to 866 ppm below the operating point at code 0 and 329 to 498 ppm below at code 127 over the corners, with a running range of 2130 ppm at ff_cold (model bench, doc/model.rst, section Figures). The estimate is stated to within 50 ppm. The transient check of the running frequency (``make running``, schematic of bias_mirror and lo_buffer, extracted pierce_amp and trim_bank) gives 1946.70 MHz at code 0 and 1942.31 MHz at code 127 at tt, 25 C and 1.2 V, and lies -21.5 to +46.2 ppm from the estimate at tt, ss and ff (doc/model.rst, section Running frequency on transistors). The receiver's target, 1944.60 MHz, is a running frequency, and by those transistor figures every resonator within ±500 ppm of nominal reaches it at tt, ss and ff at 25 C, with 294 ppm of margin at the code 127 end and 362 ppm at the code 0 end.

.. figure:: freq_vs_code.png

   Frequency against code at the four corners, trim bench, ``make plots``.

Over the supply range at a fixed code the frequency moves by at most 25.4 ppm (ss_cold), and over temperature at code 64, with the resonator held constant, by 110 to 129 ppm.

.. figure:: pushing.png

   Frequency against supply at codes 0, 64 and 127 at tt, pushing_sweep bench, ``make plots``.

Start-up and LO
---------------

.. figure:: startup.png

   Start-up envelope at tt, code 127, osc bench, ``make plots``.

.. figure:: lo_waveform.png

   LO and XD at the end of the osc run at tt, ``make plots``. The duty cycle and swing in its title come from this run, to three decimals, and the function_typical row of the clean-clone CI run of 807f4ff reads 0.8755 V.

LO's duty cycle, the share of each period above VDD/2 over the last 100 ns of the osc run at code 127, is 47.4% at tt, 57.0% at ss_cold, 53.7% at ss_hot and 43.8% at ff_cold (lo_duty_pct of the osc bench, the tt figure from ``make plots`` and the others from ``signoff sim`` of the osc bench at those corners, on the same netlists). No row bounds it. A receiver that needs a 50% duty cycle divides LO by two.

Disabled
--------

With EN low the macro draws only leakage, 0.043 uA at worst over the four corners (ss_hot, disable bench), with the LO load and the IREF source apart. At ff and 85 C, outside the four corners, the disable bench gave 0.97 uA at 1.08 V in the crossing runs (doc/crossings.rst). LO is held low.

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

Known limitations
-----------------

- bias_mirror and lo_buffer are not drawn, so every macro figure is on their schematics with estimated wire loads.
- Circuit drift is 110 to 129 ppm over -40 to 85 C against the stretch goal of 50 ppm.
- The running frequency is a model estimate, stated to within 50 ppm. A transient check on the whole macro at 25 C and 1.2 V (``make running``, doc/model.rst) finds the transistors -21.5 to +46.2 ppm from it at tt, ss and ff. The target of 1944.60 MHz is reached by every resonator of the ±500 ppm spread there, with 294 ppm of margin at the code 127 end.
- The phase noise is an estimate by Leeson's formula from white .noise and the loaded Q, not a periodic noise analysis, and leaves out flicker noise. Its arm current comes from the running solve's swing, 0.353 V at XD at tt and code 127 (model bench at tt, doc/model.rst, section Figures) against 0.345 V in the osc transient of ``make plots`` (schematic of bias_mirror and lo_buffer, extracted pierce_amp and trim_bank).
- EN rising while the resonator still rings from an earlier enable was not simulated.
- In the macro's runs each bit's unit switches and weak holds share one mismatch draw. Per-unit mismatch is simulated only on the bank alone.
- The 3 to 4 carry of the bank is 0.12 LSB large, from plate-to-plate coupling in the middle rows.
- The macro has a single-ended resonator. A differential version for better supply rejection is later work.
