Crossings
=========

The sign-off corners pair slow transistors with slow passives and low supply, and fast with fast and high supply. Each block's shortest testbench was also run once at the crossings that the specification's ranges allow, outside CI, with ``make crossings JOBS=3`` (``signoff sim bench/crossings.toml`` with every bench below, ``--samples 0``). The run used the drawn and extracted pierce_amp and the schematics of the other blocks, on the version that introduced the cascoded load and its bias loop.

.. list-table::
   :header-rows: 1
   :widths: 22 12 10 8 10 10

Results
-------

Every row is met at every crossing. The trim reversals come from the same run's trim bench.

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
     - 4.35
     - 4.41
     - 3.63
     - 4.01
     - 3.94
   * - spur margin (ohm)
     - at least 0
     - 1.53
     - 1.51
     - 2.43
     - 1.95
     - 1.92
   * - trim range (ppm)
     - at least 2400
     - 2680
     - 2698
     - 2604
     - 2459
     - 2820
   * - trim step (ppm)
     - at most 30
     - 24.5
     - 24.7
     - 23.8
     - 22.2
     - 26.1
   * - trim reversals
     - 0
     - 0
     - 0
     - 0
     - 0
     - 0
   * - supply pushing (ppm)
     - at most 50
     - 24.5
     - 23.4
     - 13.8
     - 17.0
     - 15.6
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
     - 1.41
     - 1.26
     - 1.25
     - 1.43
   * - disable device voltage (V)
     - at most 1.5
     - 1.20
     - 1.35
     - 1.12
     - 1.13
     - 1.35
   * - LO low after disable (ns)
     - at most 10
     - 1.15
     - 0.65
     - 1.17
     - 1.59
     - 0.67
   * - disabled current (uA)
     - at most 2
     - 0.0004
     - 0.0013
     - 0.97
     - 0.043
     - 0.023

The negres ratio has no mismatch samples at the crossings, so it was read against the row's 3.0 from the printed figure. lo_buffer alone swings 0.50 V at slow_passives_fast, under the plan's 0.6 V budget but above the 0.4 V of the amplitude_output row; the whole macro's osc bench was not run at the crossings. The osc bench itself, the model and the bank's extracted netlist were not part of this run.
