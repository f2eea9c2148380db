Design review
=============

The plan of the macro was reviewed before any circuit existed, from the specification and the plan alone, by working concrete cases through it at the worst corner. A second reading of the plan and the specification added the production-trim case at the end of the table. Each finding below names the run or test that covers it now. A finding marked *open* has no covering run yet.

.. list-table::
   :header-rows: 1
   :widths: 4 28 12 26 30

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - With the motional arm open, the loop of pads, bondwires, C0 and the series pair C1, C2 resonates near 11 GHz, where M1 still presents about -4 ohm against 0.8 ohm of loss, so the loop can oscillate there instead of at the FBAR mode.
     - breaks spurious_mode_margin, risks start-up
     - pierce_amp carries an rppd of about 150 ohm in series with 120 fF of cap_cmim from each of XG and XD to VSS, resistive near 11 GHz and nearly lossless at 1.94 GHz. Its cost at 1.94 GHz is paid in the gm budget.
     - spur bench at codes 0 and 127 at every corner; lo_cycles of the osc bench
   * - 2
     - The load capacitance CT and every frequency budget left out the two 0.5 nH bondwires, which raise the capacitance seen by the resonator by 4 to 7% and move every frequency by 200 to 430 ppm.
     - hides findings 3 and 4, breaks model_agreement
     - every bench evaluates Zc on the network with pads and bondwires; the model must use the same network
     - trim, negres and pushing benches; model_agreement is open (model not built)
   * - 3
     - The largest trim step exceeds 30 ppm at cap wcs, and an MSB carry error of -1.5% gives a reversal at the 63 to 64 step in most mismatch samples.
     - breaks trim_step and trim_monotonic
     - 1.4 x 1.4 um unit, one two-finger unit switch per unit capacitor (2^k copies per bit), carry error within 0.2 LSB (0.11 LSB at 63 to 64 at tt)
     - trim bench at every corner and in 16 samples; planted MSB fault on trim_step
   * - 4
     - The supply-pushing budget was set at mid-code, but code 0 pulls hardest, and off-state plates at VDD move their junction capacitance with the supply.
     - breaks supply_pushing
     - budget set at code 0 with the bondwires; off-state bottom plates held at VBB from bias_mirror, which does not follow VDD
     - pushing bench at codes 0, 64 and 127 at every corner
   * - 5
     - The gm budget counted only the resonator and bondwire loss. Output conductance, switch loss, the damping of finding 1 and mirror mismatch bring the ratio at 6 mS below 3 at ss_hot, code 127.
     - breaks negative_resistance
     - M1 sized for at least 7.0 mS at the slow corners with every loss counted
     - negres bench at codes 0 and 127 in 16 samples at ss_cold and ss_hot
   * - 6
     - A code change during trim steps XG and XD and stops M1 for about 120 ns, and a count started at once loses enough cycles to turn a fast verdict slow.
     - risks after_trim
     - the controller waits 256 clocks after each code change and ignores an unasked verdict; the model steps XG and XD at a code change
     - *open*: the controller, its bench and the model are not built
   * - 7
     - The amplitude is limited by headroom, not by the current, and off switches with plates at VDD see more than 1.5 V at ff_cold.
     - reliability
     - amplitude taken as headroom-limited; plates at VBB (about 0.7 V in this circuit)
     - osc bench prints vmax_lv_v, the largest voltage across the sg13_lv terminal pairs on the swinging nodes that it saves
   * - 8
     - The CPU table had no line for the planted faults, and a fault caught by an osc row reruns four long transients.
     - misses the CI time aim
     - circuit faults are aimed at the AC benches, never at osc
     - CI wall time recorded in the README
   * - 9
     - The tester counts LO for 1 ms per trim step, but LO is the macro's only signal output and is sized for 100 fF of on-die mixer gates. A probe and pad of about 1 pF (82 ohm at 1.94 GHz) cannot be driven to a usable swing, and probing XG or XD pulls the frequency by about 9 ppm per fF.
     - makes the trim procedure impossible on a real die
     - the receiver provides a divider on LO within the 100 fF load, with its output on a test pin, and the tester counts that output; stated in the port table of the README
     - *open*: the production trim procedure and the model are not built; the rule is carried in signoff/pending

Changes after the review
------------------------

Two changes were made while the circuits were built, and neither has had the independent review of the plan yet.

- lo_buffer biases its inverter's two gates apart. The PMOS gate is held at a replica that carries a copy of IREF, and only the NMOS gate is self-biased from LO through rppd. A single self-biased inverter gave 0.35 V peak-to-peak at ss_cold, because at 1.08 V and -40 C both devices sit in weak inversion at the trip point.
- The supply-pushing budget of the plan counted capacitance only. The small-signal frequency also follows gm of M1, because the negative resistance of the series pair is not small against the reactance of C0, so the amplifier current must hold within about 1% over the supply range. This is open (see the failure note on supply pushing).
