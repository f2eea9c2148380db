Code change while running
=========================

The trim controller sets each bit of CODE while the macro oscillates, then waits 256 clocks of 50 MHz (5.12 us) before it asks the tester for a verdict. Setting a bit grounds the bottom plates of its units, which were held at VBB, so the charge on them steps XG and XD and moves the frequency until the amplifier's bias and the resonator have settled. The code_change testbench records that settling in the whole macro for the controller's first step, code 0 to 64, and sets it against the wait.

The run is outside CI. It takes about 37 minutes of one thread at tt, too long beside the sign-off benches, and no row of the specification is taken from it.

Testbench
---------

bench/code_change.sp holds the macro, the resonator and the drive of the osc bench (bench/resonator.inc, bench/drive.inc), with EN rising at 10 ns through 200 ohm. The code bits come from their own sources through 1 kohm each, as in bench/code.inc. CODE5 to CODE0 stay at VSS, and CODE6 rises from VSS to VDD in 100 ps at 2.0 us, once the oscillation at code 0 has settled (start-up takes about 1.0 us at tt). The transient runs to 5.5 us with the trapezoidal method and a 5 ps largest step, saves v(en), v(xg), v(xd), v(lo) and v(c6), and writes code_change.raw in binary form.

bench/code_change.toml includes signoff/fbar_osc.toml and adds the bench, with tools/settle.py as its post script and a 60 minute limit. signoff/fbar_osc.toml does not list it, so CI never runs it. ``make code_change`` runs it at tt without mismatch into build/code_change.

Measurement
-----------

tools/settle.py reads code_change.raw with the reader of tools/oscmeas.py and prints the figures below. The change is the 50% crossing of v(c6) between its first and last values. Cycles run between rising crossings of XD through its mean over one carrier period, with a hysteresis of 10% of its amplitude over the last 500 ns. Each crossing is located by a cubic through the two samples on either side, because a straight line between samples beats against the 5 ps step and moves the frequency of a 64-cycle window by about 0.5 ppm. Crossings within one period of either end of the record are dropped, since the moving mean is not centred there.

A cycle after the change whose length differs from the final period by more than 0.5% is taken as displaced by the switching itself. That is twice the whole trim range, so no change of frequency can give it. The switching stretch runs from the change to the end of the last displaced cycle. Final values are means over the last 500 ns, and values before the change are means over the 500 ns before it.

.. list-table::
   :header-rows: 1
   :widths: 22 78

   * - Figure
     - Definition
   * - t_switch_ns, displaced_cycles
     - the switching stretch and the number of displaced cycles in it; 0 when no cycle is displaced
   * - xg_step_v, xd_step_v
     - the largest excursion, with its sign, of the cycle mean from its final value, over every cycle that begins after the change. The cycle mean is the exact integral of the piecewise-linear trace between two crossings over the cycle's length.
   * - t_xg_settle_ns, t_xd_settle_ns
     - from the change to the last time that the cycle mean is more than 5 mV from its final value, interpolated between the midpoints of that cycle and the next
   * - tau_xg_ns, xg_fit_step_v (and xd)
     - an exponential fitted by least squares to the log of the error of the cycle mean, over the cycles after the switching stretch, from the last one at or above half the largest error to the first one within 5 mV. The step is the fit extrapolated back to the change, with the sign of the error.
   * - xg_overshoot_v, xd_overshoot_v
     - the largest error after the switching stretch whose sign is opposite to the fitted step; 0 when there is none
   * - f_before_mhz, f_after_mhz, f_step_ppm
     - cycles counted over the time from the first to the last crossing in the 500 ns before the change and in the last 500 ns, and the relative change between them
   * - f_error_max_ppm
     - the frequency of 64 consecutive cycles, one window starting at each crossing from the end of the switching stretch on and stamped at the window's centre, relative to f_after_mhz: its largest error with its sign
   * - t_freq_settle_ns
     - from the change to the last window centre more than 1 ppm from f_after_mhz, interpolated as for the means
   * - tau_freq_ns, f_fit_step_ppm, f_overshoot_ppm
     - the fit and the overshoot of the windows, as for the means, fitted down to 1 ppm
   * - lo_missing_cycles
     - f_after_mhz times t_freq_settle_ns, less the LO cycles counted from the change to the end of that settle. LO cycles are rising crossings of the middle of its range over the last 500 ns, with 10% hysteresis and the fractions at both ends interpolated. A positive figure means cycles lost.
   * - t_settle_ns, wait_margin_ns
     - the longest of the three settling times, and 5120 ns less it

The program exits non-zero for a missing, truncated or garbled file, a missing trace, non-finite values, a code bit that moves less than 0.1 V, less than 500 ns before the change or 1 us after it, and an XD that does not swing. It also refuses a run whose end has not settled, where a cycle mean over the last 500 ns lies more than 1 mV (a fifth of its band) from its final value or a window more than 0.2 ppm from f_after_mhz, because every settling time would then be measured against a moving target. A fit over fewer than five points, or over an error that changes sign, is left out with a note. The tests (tests/test_settle.py) feed it waveforms from tests/cases/code_change.py with known steps, time constants, frequency steps, displaced crossings and a stopped LO.

The frequencies are those of the transient. The trapezoidal method alone lowers a 1.94 GHz resonance by about 310 ppm at a 5 ps step, and the large-signal operating point moves it further, so these figures lie 0.08 to 0.1% below the small-signal frequencies of the trim bench (1948.07 and 1945.33 MHz at codes 0 and 64 at tt). Only their changes and settling are used here.

Results
-------

The figures come from one ``make code_change`` at tt (1.2 V, 25 C, no mismatch) on the version that introduced this testbench, with pierce_amp and trim_bank extracted from their layouts and reduced by tools/reduce_netlist.py, and bias_mirror and lo_buffer as schematics. They are figures of the transistors, not of the model.

.. list-table:: Code 0 to 64 at tt (code_change bench)
   :header-rows: 1
   :widths: 40 20 40

   * - Figure
     - Value
     - Note
   * - t_switch_ns
     - 3.22
     - two displaced cycles, then regular ones
   * - xg_before_v, xg_final_v
     - 0.4070, 0.3992
     - cycle means at code 0 and code 64
   * - xd_before_v, xd_final_v
     - 0.4162, 0.4074
     -
   * - xg_step_v
     - -0.0621
     - within the switching stretch
   * - xd_step_v
     - -0.0502
     - within the switching stretch
   * - xg_fit_step_v, tau_xg_ns
     - -0.0268, 41.6
     -
   * - xd_fit_step_v, tau_xd_ns
     - +0.0187, 41.8
     - XD recovers from above its final value
   * - xg_overshoot_v, xd_overshoot_v
     - +0.0033, -0.0026
     - inside the 5 mV band
   * - t_xg_settle_ns, t_xd_settle_ns
     - 69.4, 55.3
     -
   * - f_before_mhz, f_after_mhz
     - 1946.05801, 1943.77643
     - transient frequencies
   * - f_step_ppm
     - -1172.41
     -
   * - f_error_max_ppm
     - -35.6
     - first window after the switching stretch
   * - f_fit_step_ppm, tau_freq_ns
     - -18.86, 142.4
     -
   * - f_overshoot_ppm
     - +2.30
     - sets the settling time
   * - t_freq_settle_ns
     - 562.3
     -
   * - lo_missing_cycles
     - -0.001
     -
   * - t_settle_ns, wait_margin_ns
     - 562.3, 4557.7
     -

The oscillation does not stop. XD carries two displaced cycles, both within 3.22 ns of the edge at the pin, and LO loses no cycle. The cycle means dip by 62 and 50 mV during the switching stretch, about a third of the 0.2 V by which the charge of the 64 plates of a side, taken from VBB to VSS, would step a node held still. After the stretch XG lies 27 mV below its final value and XD 19 mV above it, and both return with a time constant of 42 ns, which is consistent with the feedback transmission gate recharging the gate. Each then overshoots by about 3 mV, inside the band.

The frequency reaches its new value within the switching stretch, to within 36 ppm of a step of 1172 ppm. The remaining error recovers more slowly, crosses zero and overshoots by 2.3 ppm, and that overshoot sets the settling time of 562 ns. The recovery is not a single exponential. The fit from half the largest error down to 1 ppm gives 142 ns, and the single exponential that starts from the fitted step of -18.9 ppm and reaches 1 ppm at 562 ns has a time constant of 191 ns.

Against the 256-clock wait, the slowest figure, the frequency, settles in 11% of it, which leaves 4.56 us. A count started at the change would be off by 0.001 cycles, against 1.94 million cycles in a 1 ms count, so at tt the wait is far longer than this change needs.

Not run
-------

Only tt and only code 0 to 64 were run. The other corners were not run, although ss_hot has the slowest bias and ff_cold the largest swing and the highest plate voltages. The other code changes of the search were not run either, in particular 63 to 64, where six bits fall as the MSB rises, and a step that clears one bit as it sets the next (64 to 32). Mismatch and a falling MSB were not run.
