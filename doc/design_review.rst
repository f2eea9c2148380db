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
     - trim, negres and pushing benches; the model evaluates Zc on the same network, and model_agreement holds it within 1.71 ppm of the transistors in the CI run (doc/model.rst)
   * - 3
     - The largest trim step exceeds 30 ppm at cap wcs, and an MSB carry error of -1.5% gives a reversal at the 63 to 64 step in most mismatch samples.
     - breaks trim_step and trim_monotonic
     - one two-finger switch per unit capacitor (2^k copies per bit), and the unit sized against the drawn bank (1.28 x 1.28 um). The largest carry error of the drawn bank is +0.12 LSB, at 3 to 4, where plates of different bits lie side by side in the middle rows with 0.29 to 0.38 fF per unit of extracted coupling between them.
     - trim bench at every corner without mismatch, and in 16 mismatch samples at tt for trim_monotonic (trim_step is not sampled); the project rows trim_step_ss_cold and trim_monotonic_ss_cold run the trim bench's 16 samples at ss_cold; planted MSB fault on trim_step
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
     - sar_bench with early verdicts on every clock of each wait, late and doubled verdicts and the 256-clock check, and the planted short-wait fault on controller_bench, which test the controller's wait on the model, not the macro's recovery. The recovery was simulated on transistors in one code_change run only, code 0 to 64 at tt without mismatch: the oscillation did not stop, and the frequency settled within 1 ppm 562 ns after the change, 11% of the wait (doc/code_change.rst). The model's steps at a code change are fitted to that run and scaled for the others. Not covered: the other corners (ss_hot has the slowest bias, ff_cold the largest swing), the other changes of the search (63 to 64, 64 to 32, a falling MSB) and mismatch.
   * - 7
     - The amplitude is limited by headroom, not by the current, and off switches with plates at VDD see more than 1.5 V at ff_cold.
     - reliability
     - amplitude taken as headroom-limited; plates at VBB (about 0.7 V in this circuit)
     - disable bench at code 0, where every switch is off with its plate at VBB and the swing is largest, at every corner and at the crossings: enable_device_voltage over enable and steady oscillation and disable_device_voltage over the ring-down, with the plates of bits 0 and 6 on both sides against VSS, their weak gates and VBB in the list. The osc bench's vmax_lv_v (device_voltage) runs at code 127, where every switch is on, so it does not exercise off switches. Not covered: the plates of bits 1 to 5, codes between 0 and 127, the code change itself (the code_change run measures no device voltage), mismatch, and the spread between the plates of a bit, which the reduced bank joins into one.
   * - 8
     - The CPU table had no line for the planted faults, and a fault caught by an osc row reruns four long transients.
     - misses the CI time aim
     - circuit faults are aimed at the AC benches, never at osc
     - CI wall time recorded in the README
   * - 9
     - The tester counts LO for 1 ms per trim step, but LO is the macro's only signal output and is sized for 100 fF of on-die mixer gates. A probe and pad of about 1 pF (82 ohm at 1.94 GHz) cannot be driven to a usable swing, and probing XG or XD pulls the frequency by about 5.5 ppm per fF (XD at code 0, two-port split of the first circuit on the schematic at tt).
     - makes the trim procedure impossible on a real die
     - the receiver provides a divider on LO within the 100 fF load, with its output on a test pin, and the tester counts that output; stated in the port table of the README
     - doc/trim_procedure.rst, and the divide-by-64 test pin of sar_bench

Second round
------------

The first circuit was read as built, and its operating-point frequencies were split into two-port parts at 1.08 and 1.32 V. A reviewer who had only the specification, the plan and the circuits read the running-frequency question, lo_buffer's split bias, the trim budget, the disable mode and the trim procedure. Finding 9 above came from the same reading.

.. list-table::
   :header-rows: 1
   :widths: 4 28 12 26 30

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 10
     - A plain count of the divided LO in a 1 ms gate resolves 0.51 N ppm, 33 ppm for a divide-by-64 test pin, which is more than a trim step.
     - breaks after_trim in production
     - the tester times the first and last divided edges inside the gate (reciprocal counting, 0.1 ppm at 100 ps)
     - doc/trim_procedure.rst; sar_bench and the model bench's after_trim count the divided pin by reciprocal timing with a quantization of 0.1 ppm and a timebase off by 1 ppm
   * - 11
     - The rows' frequency, from the admittance at the DC operating point where M1 has its full gm, is not the running frequency. A describing-function solve puts the running frequency 507 to 1147 ppm lower, and no bank gives 2400 ppm of running range with a step under 30 ppm at the operating point.
     - the running range must still cover the resonator spread
     - the rows keep the specification's definition; the model is to compute both and show the running range covering the spread at every corner
     - the model bench prints both frequencies; after_trim trims on the running frequency at tt, ss_hot and ff_cold, and every resonator of the spread is reached with about 310 ppm to spare
   * - 12
     - The running estimate leaves out the headroom-limited swing (M1 in triode for part of the cycle), which moves it by 51 to 113 ppm at code 0.
     - accuracy of the estimate only
     - the estimate is to be labelled with this uncertainty
     - doc/model.rst and doc/datasheet.rst label the running frequency as an estimate with this uncertainty
   * - 13
     - Supply pushing has two causes of equal size at code 0: gm of M1 (31 to 52 ppm) and the capacitance at XD that follows VDD (47 to 62 ppm).
     - breaks supply_pushing
     - the load current is set by a replica loop and the load is a cascoded stack with a ground-referred cascode gate (see the failure note on supply pushing)
     - pushing bench at codes 0, 64 and 127 at every corner: 17.0 to 24.5 ppm in the CI run with every block as schematic, 18.3 to 25.4 ppm with pierce_amp and trim_bank extracted; bias_loop bench for the new loop's phase margin and start-up
   * - 14
     - The disable bench's ideal 20 uA IREF source with 10 Mohm would drive the pin toward 200 V with EN low.
     - voids the disable bench
     - IREF comes from a PMOS mirror on the tester's own supply in every bench; this also showed that the series enable switch needed 0.97 V on the pin at ss_cold, now fixed (see the failure note on IREF compliance)
     - disable bench at every corner; disable_device_voltage and disable_current rows

Third round, the supply-pushing fix
-----------------------------------

The new amplifier load and its bias loop were read by a reviewer who had no part in them and had only the specification, the plan, the earlier rounds and the circuits. The reviewer ran the benches on a fixed copy of the design and showed three faults.

.. list-table::
   :header-rows: 1
   :widths: 4 28 12 26 30

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 15
     - With EN low, VCP was pulled to VDD, which forward-biased the drain of xmcr into its well on NS and drew 4.7 uA at ff_cold through xrcp and xmdr.
     - breaks disable_current at ff_cold
     - VCP is pulled to VSS when off (xmcpd)
     - disable bench: 0.019 uA at tt, 0.022 uA at ff_cold in the CI run of d889d1d (0.018 and 0.023 uA in the reviewer's run)
   * - 16
     - At disable the 1.1 V step of VCP coupled through the cascode's gate onto the floating NL, which rose to 1.53 V at ff_cold while XD rang down.
     - breaks disable_device_voltage at ff_cold
     - the same fix: VCP falls instead of rising
     - disable bench: 1.40 V at ff_cold in the CI run of d889d1d (1.39 V in the reviewer's run); the pair XD and NL is in its list
   * - 17
     - The pushing bench stored each frequency with six digits, which quantized the figure in 5.1 ppm steps (24.7 ppm at full precision where the bench printed 20.5).
     - the figure of a row was wrong by up to 4.2 ppm
     - the bench refines each crossing by a secant step as the trim bench does and keeps the frequency as its offset from 1.9 GHz
     - pushing bench

The reviewer also ran 16 mismatch samples of pushing at ss_cold and ff_cold (worst 28.9 ppm), negres at ss_cold and ss_hot (worst 3.40), the crossing corners and one osc run at ss_cold (start-up 1.09 us, 0.329 V at the resonator), all on the schematic, and found no fault there.

Fourth round, the extracted blocks in the macro
-----------------------------------------------

The reduction of the two extracted blocks (tools/reduce_netlist.py) and the bank sized against its extraction were read by a reviewer who had no part in them. The reviewer compared the reduced netlists with signoff's full extractions in scratch runs, at tt and ss_cold without mismatch, and showed three faults, all of low severity.

.. list-table::
   :header-rows: 1
   :widths: 4 28 12 26 30

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 18
     - Joining the bank's unit plates is not exact, because their own wiring differs. The capacitance from XG to XD rises by 0.106 fF at code 0, so the reduced netlist reads the code 0 frequency 2.1 ppm low and the largest step 0.08 ppm low (28.43 against 28.51 ppm at ss_cold).
     - understates trim_step by 0.08 ppm; 2 ppm of frequency for the model
     - the error is stated with the reduction in the bank's reference section, and comparisons of a reduction use the trim bench rather than C1 alone; the step keeps 1.5 ppm of margin
     - trim bench on both netlists at tt and ss_cold, in the reference section of trim_bank
   * - 19
     - The reducer accepted a continuation line after a comment (losing w and l), an inline comment, parameters on a wiring capacitor and a fractional m, each with exit 0 and a different circuit.
     - latent; no present extraction holds these forms
     - continuation lines join the last line that is not a comment, as in ngspice; the other forms fail
     - tests/test_reduce_netlist.py
   * - 20
     - A merged instance draws its threshold once, so under mismatch 16 weak-hold fingers in weak inversion carry about 8% less mean current than separate fingers.
     - none found on a row
     - the equivalence is claimed only without mismatch and for the first-order spread
     - the reference sections of pierce_amp and trim_bank

The reviewer also checked the 14 plate names that the reducer takes from the schematic, reran the reducer to the same bytes, ran negres at ss_hot on both netlists (3.4025 and 3.4024) and found no fault there. The reviewer did not run the transients, the other AC benches or mismatch samples; the runs of the fix itself are in the failure note on the capacitance of the drawn bank.

Changes after the review
------------------------

lo_buffer biases its inverter's two gates apart. The PMOS gate is held at a replica that carries a copy of IREF, and only the NMOS gate is self-biased from LO through rppd. A single self-biased inverter gave 0.35 V peak-to-peak at ss_cold, because at 1.08 V and -40 C both devices sit in weak inversion at the trip point. The second round read this change and found that it holds. By hand the self-bias loop has about 79 degrees of phase margin (67.8 to 91.4 degrees over the four corners in the buffer_loop bench on lo_buffer's schematic, doc/lo_buffer.rst, and 62.6 degrees at the slow_cold_high crossing), the output PMOS stays saturated at ss_cold, no device sees more than 1.34 V at ff_cold in steady state, and the start-up has no stuck state. The same reading puts LO's duty cycle against half the supply at about 43% at ff_cold and 60% at ss_cold. The osc bench on the extracted blocks has since measured 43.8% at ff_cold and 57.0% at ss_cold (lo_duty_pct, doc/datasheet.rst).

Fifth round, the model and the controller bench
-----------------------------------------------

The real-number model, its characterisation and the controller's self-checking bench were read by a reviewer who had no part in them. Five of the eight faults found were fixed in the version that the CI run of d889d1d signed off, and three are open.

.. list-table::
   :header-rows: 1
   :widths: 4 28 12 26 30

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 21
     - The early-verdict lanes sent one unasked verdict 100 clocks after each code change, so a controller that took a verdict in any other clock of the wait passed.
     - a controller fault could pass controller_bench
     - unasked, opposite verdicts on every clock of each wait
     - sar_bench, early lanes
   * - 22
     - No lane checked that done rises on the edge that takes the seventh verdict.
     - a late done could pass controller_bench
     - every lane checks it
     - sar_bench
   * - 23
     - The model's parameter reader took a bank row given twice, so a repeated code could stand in for a missing one.
     - a wrong bank could pass unnoticed
     - a repeated bank row stops the model
     - the model's reader; no test feeds it a repeated row
   * - 24
     - The amplifier's ports sat behind 1 F in the characterisation, which rounded its admittance.
     - model_agreement read up to 2.0 ppm high
     - 1 uF
     - model_agreement, 0.68 to 1.71 ppm in the CI run of d889d1d
   * - 25
     - Several sentences of the model's and the controller's sections described an earlier bench.
     - documents claimed more than was run
     - rewritten to the bench as built
     - doc/model.rst and doc/trim_controller.rst
   * - 26
     - The typical spread reaches only codes 28 to 84 in sar_bench (28 to 83 at the target of 1944.60 MHz), so a controller fault confined to higher codes passes.
     - latent
     - *open*
     - signoff/pending, controller_bench_codes
   * - 27
     - The model's closed-form tests have no bondwires, pads or wire resistance and no Leeson case.
     - slips there are caught only by model_agreement or not at all
     - *open*
     - signoff/pending, model_tests_network
   * - 28
     - tools/model_bench.py accepts an extra block on the pads, a second trim_bank or a second capacitor on the same nets.
     - latent; model_agreement would catch the frequency error
     - *open*
     - signoff/pending, model_wiring_guard

Sixth round, the trim where it matters
--------------------------------------

The signed-off version was read again as a designer, a verification engineer and an integrator would read it, with the figures that the reading re-ran. No binding row failed. The findings below were fixed or are open as stated, and each names the run that covers it.

.. list-table::
   :header-rows: 1
   :widths: 4 28 12 26 30

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 29
     - sar_bench judged the final error against 30 ppm and the code against the tester's own verdicts only. With the tester's half-step offset reversed, 40 of 41 lanes ended off the best code (worst 28.0 ppm), and with no offset 23 of 41, and the bench reported no failure either way.
     - a wrong trim threshold on the tester could pass controller_bench
     - each lane solves the model's running frequency at every code and fails when its final code differs from the code of the trim rule by more than the tester's 1.2 ppm resolution allows; every lane prints its final, reference and best codes with their errors
     - controller_bench, and the planted faults sar_offset_reversed (36 failures) and sar_offset_missing (19 failures) in the clean-clone CI run of 807f4ff
   * - 30
     - The model bench kept the list of missed lanes in the run folder's log only.
     - a miss at one corner was hard to see
     - the model bench prints trim_missed_lanes and trim_wrong_codes beside trim_error_ppm at every corner
     - model bench; the final-code check gates at tt only (signoff/pending, controller_bench_codes)
   * - 31
     - after_trim trims on the model's running frequency, which no transistor run checked. At ff, 25 C and 1.2 V and code 127 the operating point gives 1943.87 MHz, and at that frequency resonators above about +272 ppm could not reach the target.
     - the trim coverage rested on an estimate
     - ``make running``, the whole macro in transient at codes 0 and 127 at tt, ss and ff at 25 C and 1.2 V, the arm started through Lx's current, two steps extrapolated to zero step, checked on a linear LC of the same Q (tests/test_runfreq.py). It found the transistors 143 to 154 ppm above the estimate at code 0 and 80 to 120 ppm at code 127, beyond its stated uncertainty. The model's running solve now takes the amplifier's large-signal y11 and y21 from driven transients of pierce_amp at nine swings (bench/model_swing.sp) and solves the frequency and the swing together (doc/failures/running_estimate.rst). The target moved from 1944.40 to 1944.60 MHz, the middle of the model's range.
     - the table of doc/model.rst, section Running frequency on transistors: with the swing table the transistors lie -21.5 to +46.2 ppm from the estimate, within the 50 ppm now stated for it; the whole spread reaches 1944.60 MHz with 294 ppm of margin at the code 127 end and 362 ppm at the code 0 end by the transistors; the transient runs were not repeated, since only the model changed
   * - 32
     - The supply_current row counts the IREF branch, but the osc bench averaged the VDD current alone.
     - the row read about 20 uA low
     - the osc bench measures the IREF pin through an ammeter source and adds it to idd_ma
     - supply_current, 1.414 mA at tt in the clean-clone CI run of 807f4ff (1.39 mA without the pin)
   * - 33
     - A row with samples and no corners runs its samples at tt only, so trim_monotonic was sampled at tt and trim_step not at all, while the largest step (28.4 ppm) is at ss_cold. Several documents said 16 samples at each corner.
     - a step or reversal under mismatch at ss_cold could pass
     - project rows trim_step_ss_cold and trim_monotonic_ss_cold with 16 samples at ss_cold; the documents corrected
     - 28.75 ppm worst step and 0 reversals in the clean-clone CI run of 807f4ff
   * - 34
     - Ten figures disagreed between documents (the XG amplitude at tt, the off current at fast_hot_low, the supply current, LO low after disable, the buffer phase margin, the LO duty cycle, the recovery after a code change, the early-verdict lanes, the crossings command and the LO swing at tt), and the sources of the rows were not stated.
     - documents claimed more than was run
     - each figure taken from its latest run and named with it; the row tables of the README and the datasheet written by tools/results.py from the signoff tables of one run, kept in doc/results/; a table of the circuit behind each row
     - tests/test_results.py; README and datasheet
   * - 35
     - Findings 6 and 7 named covering runs that do not cover them, since the osc bench runs at code 127 with every switch on and the code-change run is one change at tt.
     - coverage overstated
     - their cells now say what those runs cover and what stays uncovered
     - this table
   * - 36
     - The crossings were said to hold every row, but the osc bench and the model never ran there.
     - coverage overstated
     - the osc bench run at the five crossings
     - doc/crossings.rst: every osc row held at all five crossings; the two at 1.32 V, which first did not finish within 45 minutes on a loaded machine, were run again with the 90-minute time-out and took 37 and 38 minutes
   * - 37
     - The README's tool list left out Icarus 13 or later, Yosys, OpenROAD, Magic and Netgen, and nothing stopped on Icarus 12, which fails ``make test``.
     - a fresh machine could fail without a clear cause
     - the tool list completed; .ci/run stops with a message on a missing tool or an Icarus older than 13
     - .ci/run
   * - 38
     - The osc bench's time-out of 30 minutes was less than twice its run in CI, and in the clean-clone CI run of 807f4ff on a loaded machine the run took 42 to 44 minutes.
     - a CI run on a busy machine could fail on time alone
     - the time-out is 90 minutes; the runtime itself stays open
     - signoff/pending, osc_runtime

Seventh round, margins and integration
--------------------------------------

The signed-off version was read once more for margins thinner than a design review accepts and for what an integrator needs to place and size the macro. No binding row failed.

.. list-table::
   :header-rows: 1
   :widths: 4 28 12 26 30

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 39
     - At the operating point the error amplifier's tail, the VCP sink and the follower sink of lo_buffer sat at or below the model's saturation voltage, by as much as 86 mV at ss_hot (the tail carried 53 uA of its 60 uA at tt), and the cascode of the amplifier's current sink lacked 89 mV at ff, 85 C and 1.08 V. doc/lo_buffer.rst said that the follower's sink was kept in saturation.
     - currents that follow the process and the supply
     - a four times lower density for the reference diode and its copies, a wide error pair, the cascode's gate on VT, the VCP sink and VBS from rppd (doc/failures/bias_sink_headroom.rst); the lo_buffer reference corrected. A PMOS error pair was considered and dropped, since at ss_cold and 1.08 V only 0.47 V lies between VDD and RD.
     - the project row sink_headroom (headroom bench, at least 50 mV for every current-setting device, every corner in CI) and the headroom bench at the five crossings (doc/crossings.rst); operating-point tables in doc/pierce_amp.rst and doc/lo_buffer.rst
   * - 40
     - The feedback gate of pierce_amp was documented as 60 to 140 kohm. It is 21.6 kohm at ff_cold and 138 kohm at ss_cold.
     - a document claimed a range that the circuit does not have
     - the true range stated with its loss against the negative resistance: 0.34 of 9.14 ohm at code 0 at ff_cold, 0.05 of 6.61 ohm at code 127 at ss_hot, where the ratio is least. The gate is drawn and was not lengthened.
     - doc/pierce_amp.rst, one-off operating-point and negres runs at the four corners
   * - 41
     - The drift bench ran code 64 alone, and code 0 drifts most (145.8 against 110.0 ppm at tt).
     - the stretch row reported a figure below the worst
     - the drift bench runs codes 0, 64 and 127 at seven temperatures and prints the worst; a split of the drift into the bank and the amplifier's two-port finds the amplifier's transconductance, which falls 9% from -40 to 85 C at constant current, behind nearly all of it
     - circuit_drift (stretch, unmet) in CI; doc/failures/circuit_drift.rst with bench/drift_split.sp
   * - 42
     - ESD to VDD on the pads follows the supply. The kit's 30 fF diode to VDD loses about 2 fF per pin over 1.08 to 1.32 V, and no bench had the receiver's ESD on XG and XD.
     - pushing could double in the receiver
     - the pushing bench also runs the macro with the kit's diodevdd_2kv and diodevss_2kv on XG and XD, biased from the bench's VDD, and with diodevss_2kv alone
     - the project row supply_pushing_esd (at most 50 ppm, every corner in CI), 24.1 to 28.4 ppm over the corners with the pair and 9.9 to 15.5 ppm with the diode to VSS alone (pushing bench at the four corners, ``signoff sim``). The pair adds about 49 fF to each pin, and a one-off trim run with it on a 50 fF pad gave 2383 ppm at ff_cold, below the 2400 ppm of trim_range, against 2440 ppm with the diode to VSS alone. The datasheet, section Integration, therefore asks the receiver for at most 95 fF of pad, ESD and wiring per pin and no kit pair of 2 kV diodes on a 50 fF pad.
   * - 43
     - The datasheet gave an integrator no range of pad and ESD capacitance, supply current at the corners, disabled current at the hottest fast point, IREF pin voltage and range, input capacitance, LO levels, or time to a usable frequency.
     - an integrator could not size the receiver around the macro
     - ``make integration`` (bench/integration.toml, tools/integration.py with its tests) sweeps the pad capacitance through negres, trim, pushing and spur and IREF through negres and pushing, measures the pins' capacitance, and runs the disable bench at ff, 85 C and 1.32 V; the osc measurement gives t_10ppm_us, start_energy_pj and the LO levels
     - the datasheet, section Integration, each figure with its run
   * - 44
     - EN leaves XG - XD about 0.4 V off its rest, and the gate recovers over about 0.5 us at the slow corners, which looked like a start-up held back by a starved M1.
     - start-up energy of every wake-up
     - found that the envelope grows from about 80 ns after EN at nine tenths of its full rate by 150 ns, so the recovery costs about 50 ns; a prototype one-shot switch across XG and XD in a copy of pierce_amp's extraction settles the bias within about 100 ns and cuts the start-up at ss_hot from 1.25 to 0.97 us, mostly through the ring of the closing switch
     - doc/failures/startup_bias.rst; not built, since it needs pierce_amp redrawn (signoff/pending, startup_settled_bias)
   * - 45
     - A probe on XG or XD was given 9 ppm per fF; the trim's dependence on IREF went unstated.
     - misleads the integrator
     - the per-pin figure of finding 9; run on the trimmed reference
     - README; Production trim; datasheet, Integration
