Crossings
=========

The sign-off corners pair slow transistors with slow passives and low supply, and fast with fast and high supply. Each block's shortest testbench was also run once at the crossings that the specification's ranges allow, outside CI, with ``make crossings JOBS=4`` (``signoff sim bench/crossings.toml`` with the negres, spur, pushing, trim, bias_loop, buffer_loop, buffer_start and disable benches, ``--samples 0``). The run used the drawn pierce_amp and trim_bank, extracted and reduced as in the sign-off runs, and the schematics of bias_mirror and lo_buffer, on the version that introduced the extracted blocks into the macro.

.. list-table:: Crossings (bench/crossings.toml)
   :header-rows: 1
   :widths: 22 12 10 8 24

   * - Name
     - MOS
     - VDD
     - Temperature
     - Resistors and capacitors
   * - slow_cold
     - ss
     - 1.08 V
     - -40 C
     - typical
   * - slow_cold_high
     - ss
     - 1.32 V
     - -40 C
     - typical
   * - fast_hot_low
     - ff
     - 1.08 V
     - 85 C
     - typical
   * - slow_passives_fast
     - ss
     - 1.08 V
     - 85 C
     - bcs
   * - fast_passives_slow
     - ff
     - 1.32 V
     - -40 C
     - wcs

Results
-------

Every figure of these benches is within its row's limit at every crossing. The osc bench ran later at the crossings (section Osc bench below), and every osc row held at all five. The drift bench, the model and the controller benches were not run at the crossings, so circuit_drift, after_trim, model_agreement, phase_noise and the controller rows have no crossing figure.

.. list-table::
   :header-rows: 1
   :widths: 30 14 10 10 10 10 10

   * - Figure
     - Limit
     - slow_cold
     - slow_cold_high
     - fast_hot_low
     - slow_passives_fast
     - fast_passives_slow
   * - negres ratio, no mismatch
     - at least 3.0
     - 4.28
     - 4.35
     - 3.57
     - 3.88
     - 3.93
   * - spur margin (ohm)
     - at least 0
     - 1.46
     - 1.44
     - 2.35
     - 1.81
     - 1.91
   * - trim range (ppm)
     - at least 2400
     - 2630
     - 2650
     - 2567
     - 2416
     - 2786
   * - trim step (ppm)
     - at most 30
     - 26.9
     - 27.1
     - 26.2
     - 24.5
     - 28.7
   * - trim reversals
     - 0
     - 0
     - 0
     - 0
     - 0
     - 0
   * - supply pushing (ppm)
     - at most 50
     - 25.6
     - 24.5
     - 15.2
     - 18.6
     - 16.7
   * - bias loop phase margin (deg)
     - at least 45
     - 78.8
     - 75.0
     - 78.5
     - 81.3
     - 72.6
   * - bias start-up (ns)
     - at most 200
     - 121
     - 79
     - 98
     - 146
     - 56
   * - buffer loop phase margin (deg)
     - at least 45
     - 90.3
     - 62.6
     - 83.3
     - 85.6
     - 87.5
   * - buffer start-up (ns)
     - at most 200
     - 58.9
     - 55.8
     - 57.6
     - 54.5
     - 61.2
   * - buffer swing alone (V)
     - none (plan 0.6)
     - 0.70
     - 0.90
     - 0.62
     - 0.50
     - 0.99
   * - enable device voltage (V)
     - at most 1.5
     - 1.23
     - 1.40
     - 1.22
     - 1.23
     - 1.43
   * - disable device voltage (V)
     - at most 1.5
     - 1.20
     - 1.41
     - 1.17
     - 1.15
     - 1.39
   * - LO low after disable (ns)
     - at most 10
     - 1.15
     - 0.67
     - 1.19
     - 1.65
     - 0.67
   * - disabled current (uA)
     - at most 2
     - 0.0004
     - 0.0013
     - 0.97
     - 0.043
     - 0.022

The negres ratio has no mismatch samples at the crossings, so it was read against the row's 3.0 from the printed figure. The trim range at slow_passives_fast, 2416 ppm, is the closest figure to its limit, since cap bcs gives the smallest unit capacitors there. The sign-off corner ff_cold, with cap bcs too, gives 2499 ppm. lo_buffer alone swings 0.50 V at slow_passives_fast, under the plan's 0.6 V budget but above the 0.4 V of the amplitude_output row, which is judged on the whole macro in the osc bench.

Osc bench
---------

The osc bench ran once at the five crossings without mismatch (``signoff sim bench/crossings.toml osc --corner`` with the five crossings ``--samples 0 -j 5``), on the same extracted blocks, on the version whose osc bench counts the IREF pin in idd_ma. The runs shared the machine with a CI run and other transients, and the two crossings at 1.32 V, slow_cold_high and fast_passives_slow, did not finish within the bench's 45-minute limit of that time. An earlier attempt of all five with ``make crossings`` ended at the 30-minute limit before that. The two were run again later, on the same circuits and osc bench (``signoff sim bench/crossings.toml osc --corner slow_cold_high,fast_passives_slow --samples 0 -j 2``, bench time-out 90 minutes), beside model bench runs on the other cores, and took 37 and 38 minutes. At every crossing each figure holds its row's limit, and the LO count of 194 cycles shows the FBAR mode. The device voltage comes closest at fast_passives_slow, 1.426 V against 1.5 V, at 1.32 V and -40 C.

.. list-table:: osc bench at the crossings
   :header-rows: 1
   :widths: 30 14 10 10 10 10 10

   * - Figure
     - Limit
     - slow_cold
     - slow_cold_high
     - fast_hot_low
     - slow_passives_fast
     - fast_passives_slow
   * - start-up, t_start_us (us)
     - at most 2
     - 1.040
     - 0.953
     - 1.053
     - 1.067
     - 0.970
   * - resonator amplitude, res_amp_v (V)
     - at least 0.1
     - 0.344
     - 0.351
     - 0.296
     - 0.344
     - 0.305
   * - LO swing, out_pp_v (V)
     - at least 0.4
     - 0.806
     - 1.078
     - 0.666
     - 0.638
     - 1.066
   * - supply current with IREF, idd_ma (mA)
     - none (2.4 at tt)
     - 1.288
     - 1.402
     - 1.419
     - 1.333
     - 1.496
   * - device voltage, vmax_lv_v (V)
     - at most 1.5
     - 1.148
     - 1.394
     - 1.225
     - 1.184
     - 1.426
   * - LO cycles in 100 ns, lo_cycles
     - none (about 194)
     - 194
     - 194
     - 194
     - 194
     - 194
   * - LO duty cycle, lo_duty_pct (%)
     - none
     - 57.2
     - 49.1
     - 45.1
     - 54.1
     - 43.9

Mended bias
-----------

The bias sinks were mended later (doc/failures/bias_sink_headroom.rst), and VBS was given a weak pull-down while off. On that version the short benches ran again at the five crossings and at a sixth, fast_hot_high (ff, 1.32 V, 85 C, passives typical), the hottest fast point of the ranges (``signoff sim bench/crossings.toml headroom negres spur pushing trim bias_loop buffer_loop buffer_start disable drift --corner`` with the six crossings ``--samples 0 -j 4``, pierce_amp and trim_bank extracted and reduced, bias_mirror and lo_buffer schematic; the disable bench ran again in a second run after the pull-down was added). Every figure holds its row's limit at every crossing, except circuit_drift, a stretch row that is unmet at the corners too. The osc bench was not run at the crossings on this version.

.. list-table:: Short benches at the crossings, mended bias
   :header-rows: 1
   :widths: 26 12 9 9 9 9 9 9

   * - Figure
     - Limit
     - slow_cold
     - slow_cold_high
     - fast_hot_low
     - slow_passives_fast
     - fast_passives_slow
     - fast_hot_high
   * - sink headroom (mV)
     - at least 50
     - 96.9
     - 114.1
     - 63.1
     - 76.7
     - 108.0
     - 63.2
   * - negres ratio, no mismatch
     - at least 3.0
     - 4.34
     - 4.39
     - 3.68
     - 3.98
     - 4.00
     - 3.69
   * - spur margin (ohm)
     - at least 0
     - 1.41
     - 1.42
     - 2.25
     - 1.72
     - 1.86
     - 2.27
   * - trim range (ppm)
     - at least 2400
     - 2640
     - 2656
     - 2584
     - 2429
     - 2798
     - 2594
   * - trim step (ppm)
     - at most 30
     - 27.0
     - 27.2
     - 26.4
     - 24.6
     - 28.8
     - 26.5
   * - trim reversals
     - 0
     - 0
     - 0
     - 0
     - 0
     - 0
     - 0
   * - supply pushing (ppm)
     - at most 50
     - 14.8
     - 14.9
     - 7.2
     - 9.5
     - 13.0
     - 7.2
   * - supply pushing with the kit's ESD pair (ppm)
     - at most 50
     - 27.5
     - 27.6
     - 21.6
     - 25.8
     - 24.5
     - 21.6
   * - circuit drift (ppm)
     - stretch, at most 50
     - 154.3
     - 159.9
     - 144.6
     - 160.3
     - 145.0
     - 151.8
   * - bias loop phase margin (deg)
     - at least 45
     - 74.4
     - 71.4
     - 78.8
     - 82.5
     - 68.0
     - 77.7
   * - bias start-up (ns)
     - at most 200
     - 124
     - 77
     - 89
     - 148
     - 57
     - 72
   * - buffer loop phase margin (deg)
     - at least 45
     - 90.5
     - 63.2
     - 82.6
     - 87.1
     - 86.9
     - 88.7
   * - buffer start-up (ns)
     - at most 200
     - 72.6
     - 76.2
     - 66.9
     - 67.4
     - 75.6
     - 67.4
   * - buffer swing alone (V)
     - none (plan 0.6)
     - 0.67
     - 0.86
     - 0.72
     - 0.61
     - 0.94
     - 0.80
   * - enable device voltage (V)
     - at most 1.5
     - 1.27
     - 1.44
     - 1.22
     - 1.24
     - 1.41
     - 1.44
   * - disable device voltage (V)
     - at most 1.5
     - 1.25
     - 1.42
     - 1.17
     - 1.24
     - 1.39
     - 1.41
   * - LO low after disable (ns)
     - at most 10
     - 1.72
     - 1.16
     - 2.21
     - 2.65
     - 0.74
     - 1.20
   * - disabled current (uA)
     - at most 2
     - 0.0006
     - 0.0018
     - 1.29
     - 0.071
     - 0.031
     - 1.52

The disabled current at fast_hot_high, 1.52 uA, is the largest of the ranges. Leakage of the four times wider NMOS copies of the mended bias raises it from the 0.97 uA that the earlier version gave at fast_hot_low. Without the pull-down on VBS the divider's switch leaked enough to hold the follower's gate near 0.2 V, and the macro drew 2.12 uA there (disable bench at fast_hot_high, on the version before the pull-down).
