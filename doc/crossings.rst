Crossings
=========

The sign-off corners pair slow transistors with slow passives and low supply, and fast with fast and high supply. Each block's shortest testbench was also run once at the crossings that the specification's ranges allow, outside CI, on the schematic of this version with estimated wire loads:

.. list-table::
   :header-rows: 1
   :widths: 22 12 10 8 10 10

   * - Crossing
     - Process
     - Passives
     - VDD (V)
     - Temperature (C)
     - Kind
   * - slow_cold
     - ss
     - typical
     - 1.08
     - -40
     - slow and cold
   * - slow_cold_high
     - ss
     - typical
     - 1.32
     - -40
     - slow and cold
   * - fast_hot_low
     - ff
     - typical
     - 1.08
     - 85
     - fast and hot at low supply
   * - slow_passives_fast
     - ss
     - bcs
     - 1.08
     - 85
     - passives against transistors
   * - fast_passives_slow
     - ff
     - wcs
     - 1.32
     - -40
     - passives against transistors

slow_cold differs from the sign-off corner ss_cold only in its typical passives. The corners are defined in bench/crossings.toml, which includes the sign-off configuration, so the rows and their limits are the same. The run was:

.. code-block:: sh

   make crossings JOBS=2

which is ``signoff sim bench/crossings.toml negres spur pushing trim buffer_loop buffer_start disable --corner slow_cold,slow_cold_high,fast_hot_low,slow_passives_fast,fast_passives_slow --samples 0 -j 2``. It took 8.3 minutes on two cores. negres runs without mismatch there, so its figure is judged below by hand against the negative_resistance row.

Results
-------

.. list-table::
   :header-rows: 1
   :widths: 14 22 10 10 10 10 10 10

   * - Bench
     - Figure (row, limit)
     - slow_cold
     - slow_cold_high
     - fast_hot_low
     - slow_passives_fast
     - fast_passives_slow
   * - negres
     - ratio (negative_resistance, at least 3.0)
     - 3.42
     - 4.53
     - 3.89
     - 4.04
     - 4.17
   * - spur
     - margin_ohm (spurious_mode_margin, at least 0)
     - 2.50
     - 1.43
     - 2.26
     - 1.95
     - 1.77
   * - trim
     - range_ppm (trim_range, at least 2400)
     - 2623
     - 2807
     - 2726
     - 2535
     - 2956
   * - trim
     - step_max_ppm (trim_step, at most 30)
     - 24.1
     - 25.7
     - 25.0
     - 23.0
     - 27.4
   * - trim
     - reversals (trim_monotonic, 0)
     - 0
     - 0
     - 0
     - 0
     - 0
   * - pushing
     - ppm (supply_pushing, at most 50)
     - 446, missed
     - 380, missed
     - 71.8, missed
     - 133, missed
     - 71.8, missed
   * - buffer_loop
     - phase_margin_deg (buffer_loop_stability, at least 45)
     - 89.9
     - 62.5
     - 83.2
     - 85.0
     - 87.5
   * - buffer_start
     - t_settle_ns (buffer_startup, at most 200)
     - 63.3
     - 53.2
     - 53.0
     - 54.0
     - 58.6
   * - buffer_start
     - out_pp_buffer_v (no row; 0.6 planned at ss_hot)
     - 0.51
     - 0.90
     - 0.63
     - 0.49
     - 0.99
   * - disable
     - t_lo_low_ns (disable_lo_low, at most 10)
     - 0.63
     - 0.56
     - 1.06
     - 1.48
     - 0.60
   * - disable
     - vmax_enable_v (enable_device_voltage, at most 1.5)
     - 1.18
     - 1.40
     - 1.21
     - 1.17
     - 1.39
   * - disable
     - vmax_disable_v (disable_device_voltage, at most 1.5)
     - 1.13
     - 1.37
     - 1.14
     - 1.17
     - 1.37
   * - disable
     - idd_off_ua (disable_current, at most 0.2)
     - 0.0004
     - 0.0013
     - 0.92, missed
     - 0.036
     - 0.022

Every row is met at every crossing except two. supply_pushing is missed everywhere, as it is at the sign-off corners. At the slow crossings it is made far worse by the IREF pin, which needs about 0.97 V at ss and 1.08 V, above what the tester's mirror can give, so the reference current follows VDD (see the failure note on IREF compliance). disable_current is missed at fast_hot_low, where the disabled macro leaks 0.92 uA against 0.2 uA. The leaking devices have not been identified yet. The buffer alone swings 0.49 and 0.51 V at the slow crossings with typical or fast passives, below the 0.6 V that the plan allows at ss_hot but above the 0.4 V of the amplitude_output row, which is judged on the whole macro.
