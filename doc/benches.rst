Benches
=======

Every bench is a plain ngspice deck in bench/ that includes the top level circuit/fbar_osc.spice and is run through signoff, which supplies the kit's models, the corner and the cells. bench/resonator.inc holds the bench's resonator: the motional arm (Lx 187 nH, Cx 37 fF, Rs 1.87 ohm), C0 of 0.7 pF, two bondwires of 0.5 nH and 0.2 ohm (Q 30 at 1.94 GHz) and a 50 fF cparasitic on each pad. bench/drive.inc holds the supply, IREF as 20 uA from a PMOS mirror on a tester supply of its own at the corner's VDD (so that the pin stays below VDD with the macro off), and 100 fF of sg13_lv inverter gates on LO, fed from a supply of their own so that their current stays out of the macro's. EN and the code bits come through 200 ohm and 1 kohm from their sources.

Small-signal benches
--------------------

The motional arm is removed and 1 A of AC current drives its two nodes, so v(ma) - v(mb) is Zc, the impedance that the rest of the loop presents to the arm, with pads and bondwires in place. The oscillation frequency is where Im Zc + w Lx - 1/(w Cx) crosses zero, found by meas on a 100 kHz grid (trim refines the crossing by a secant step).

.. list-table::
   :header-rows: 1
   :widths: 14 60 26

   * - Bench
     - Definition
     - Figure
   * - negres
     - at codes 0 and 127: -Re Zc with lossless bondwires, over Rs plus the bondwire loss seen by the arm, which is Re Zc with the wires' resistance less Re Zc without it; the worse code is printed
     - ratio
   * - spur
     - at codes 0 and 127, 0.2 to 20 GHz: the series loop impedance (Zc with C0 taken out, plus C0 back in series); at every frequency outside 1.8 to 2.1 GHz where its reactance rises through zero, its resistance; the least is printed
     - margin_ohm
   * - trim
     - all 128 codes in one run; the 128 frequencies also go to trim_codes.txt in the run's folder
     - range_ppm, step_max_ppm, reversals
   * - pushing
     - codes 0, 64 and 127 at 1.08 and 1.32 V, with the supply, the load's supply, EN and the code levels all moved. Two more copies of the macro in the same deck carry the receiver's ESD on XG and XD, the kit's diodevdd_2kv and diodevss_2kv (about 30 fF each) biased from the bench supply, and diodevss_2kv alone.
     - ppm, the worst code; esd_ppm with both diodes; esd_vss_ppm with the diode to VSS alone
   * - drift
     - codes 0, 64 and 127 at seven temperatures from -40 to 85 C, resonator held constant; each frequency and each code's drift is printed
     - ppm, the worst code
   * - headroom
     - operating point at code 0: |vds| less the model's saturation voltage vdss for each current-setting device of bias_mirror and lo_buffer, each printed with its current
     - margin_min_mv
   * - buffer_loop
     - lo_buffer alone: return ratio of the rppd feedback resistor, phase margin at its unity gain
     - phase_margin_deg

Transient benches
-----------------

osc runs the whole macro at code 127 (the most capacitance, the highest gm_crit) for 2.5 us from an EN edge at 10 ns, with the trapezoidal method and a 5 ps largest step, saving only the nodes that it measures. The run ends 0.5 us after the start-up limit, which leaves tools/oscmeas.py at least that long to see the envelope settled; the slowest start-up, at ss_hot, is 1.26 us. It prints idd_ma (mean current from 2.0 to 2.5 us into VDD and into the IREF pin, through an ammeter source of the bench, the LO load excluded), iref_ua (the IREF pin alone) and vmax_lv_v (the largest voltage across the sg13_lv terminal pairs on the saved swinging nodes), and writes osc.raw. tools/oscmeas.py then reads osc.raw and prints:

.. list-table::
   :header-rows: 1
   :widths: 16 70

   * - Figure
     - Definition
   * - t_start_us
     - from the 50% crossing of EN to the last time that the envelope of v(xg) - v(xd) (half the peak-to-peak of each carrier cycle) enters and then stays within 10% of its final value (the mean over the last 100 ns). A run that has not settled, or has no oscillation, prints the whole run after EN as a lower bound, with a note.
   * - res_amp_v
     - zero-to-peak amplitude over the last 100 ns, the smaller of XG and XD
   * - out_pp_v
     - peak-to-peak of LO over the last 100 ns, the smallest cycle
   * - t_10ppm_us
     - from the 50% crossing of EN to the end of the last 20 ns window whose mean frequency (whole cycles of v(xg) - v(xd) between rising crossings) lies more than 10 ppm from the mean frequency of the last 100 ns. It is relative to the run's own final frequency, so the trapezoidal method's offset cancels. A run whose frequency still moves more than 2 ppm between the two halves of the last 100 ns prints the whole run after EN as a lower bound, with a note.
   * - start_energy_pj
     - the supply voltage times the current into VDD and the IREF pin, integrated from the 50% crossing of EN to t_start; a lower bound, with a note, where t_start is one
   * - lo_cycles
     - rising crossings of LO through the middle of its range in the last 100 ns; about 194 for the FBAR mode
   * - lo_high_v, lo_low_v
     - the lowest maximum and the highest minimum of LO over the whole cycles of the last 100 ns
   * - lo_duty_pct
     - share of each LO period spent above half the supply, from one rising crossing of that level to the next, averaged over the periods of the last 100 ns. The supply is the corner's VDD (SIGNOFF_VDD), or the final level of EN when the program is run by hand. An LO that completes no period about that level prints the share of the last 100 ns above it, with a note.

The program exits non-zero for a missing, truncated or garbled file, a missing trace (the four voltages and the currents into VDD and the IREF ammeter), a run shorter than 200 ns after EN, non-finite values and a SIGNOFF_VDD that is not a positive voltage. Its tests (``make test``) feed it synthetic waveforms with known answers and one file written by ngspice from tests/cases/ngspice_startup.sp.

buffer_start drives lo_buffer alone from a 1.94 GHz sine behind 500 ohm and 0.7 pF, the drain node's impedance, and prints t_settle_ns from EN to a LO swing within 10% of its final value, measured by meas.

bias_loop holds bias_mirror and pierce_amp, the latter on a supply of its own, with 0.7 pF on XG and XD for the bank. A transient from an EN edge at 10 ns (100 ps through 200 ohm) runs for 1.5 us, and t_bias_ns runs from the 50% point of EN to the last time that the amplifier's supply current leaves 1% of its mean over the last 200 ns. The AC run then opens the load-bias loop at RD by current injection: a 0 V source joins the replica's drain (the pierce_amp side) to bias_mirror's side, and 1 A of AC current enters the bias_mirror side. The return ratio is T = -i / (1 + i), with i the current through the 0 V source toward bias_mirror, which is the loop gain because the replica's cascode output is far higher in impedance than the 5 kohm to VT on the other side. bias_margin_deg is 180 deg plus the phase of T where its magnitude falls through 1, and the bench also prints the DC loop gain and the crossover.

disable runs the whole macro at code 0 through an enable, steady oscillation and a disable. Code 0 has the least capacitance on XG and XD, so it swings more than code 127 (where the osc bench of the CI run of d889d1d gives 0.328 V zero-to-peak at tt, the smaller of XG and XD), and every off plate of the bank rides on the pads at VBB. EN rises at 5 ns and falls at 330 ns, each with a 100 ps edge through 200 ohm, and the run ends at 500 ns, with the trapezoidal method and a 5 ps largest step. The resonator starts at rest, as it does in the macro, so the enable window shows the bias coming up before XD swings. At 80 ns, with the bias settled, eight cycles of 1 V at 1.945 GHz in series with the motional arm, ended by a second source in antiphase, bring Cx to about 25 V, the steady amplitude at tt, and leave no charge on C0. The figures are:

.. list-table::
   :header-rows: 1
   :widths: 16 70

   * - Figure
     - Definition
   * - t_lo_low_ns
     - from the 50% fall of EN to the last time that LO is above 10% of VDD; zero if LO is already below at the EN edge
   * - vmax_enable_v
     - from the start to the 50% fall of EN: the largest voltage against VSS and VDD of XG, XD, LO, the IREF pin, VBP, VBN, VBS, VBB, the bank plates of bits 0 and 6 on both sides and the lo_buffer nodes FG, FS, PG and NG, and across the pairs XD and XG, XD and VBP, each plate and its weak gate, plate and VBB, FG and FS, PG and LO, and NG and LO
   * - vmax_disable_v
     - the same from the 50% fall of EN to the end of the run
   * - idd_off_ua
     - mean VDD current from 1 to 2 us of a second transient with EN held low and no burst, run after the first one (1 ns step)

The first transient's EN, XG, XD, LO, VBP and VBN go to disable.raw for the datasheet's enable plot.
   * - cx_amp_v
     - half the peak-to-peak voltage across Cx over the 20 ns before EN falls, to compare with the 25 V given

The off current comes from the second run because the ring-down carries about 100 uA of carrier current through VDD, and its mean over the last 80 ns of the first run moves by about 0.5 uA either way, which hides the leakage.

The limit of disable_lo_low is 10 ns, the lower end of the 10 to 30 ns that the design review estimated. LO is pulled down by lo_buffer's own xmoff one gate delay after EN falls, in 0.64 to 2.30 ns over the corners (the CI run below) and 0.74 to 2.65 ns over the crossings (doc/crossings.rst, section Mended bias), so a loss of that pull-down, which leaves LO to drift down with the collapsing bias over some tens of nanoseconds, fails the row. The limit of disable_current is 2 uA. The disabled macro draws only junction and channel leakage, 71 nA at ss_hot in the CI run below and 1.52 uA at ff, 85 C and 1.32 V (the fast_hot_high crossing) in the crossing run, so the limit holds at the hottest fast point of the ranges (doc/failures/disabled_leakage.rst). It is about 0.1% of the 1.46 mA drawn while on at tt (supply_current in the same CI run, IREF included), and a bias branch left on (20 uA or more) fails it tenfold.

Figures of the disable bench, from the clean-clone CI run of 4dd98d8, the version that mended the bias sinks and held VBS low while off (bias_mirror and lo_buffer schematic, pierce_amp and trim_bank extracted and reduced):

.. list-table::
   :header-rows: 1
   :widths: 30 16 12 12 12 12

   * - Figure
     - Limit
     - tt
     - ss_cold
     - ss_hot
     - ff_cold
   * - t_lo_low_ns
     - at most 10
     - 1.21
     - 1.77
     - 2.30
     - 0.64
   * - vmax_enable_v
     - at most 1.5
     - 1.33
     - 1.27
     - 1.25
     - 1.42
   * - vmax_disable_v
     - at most 1.5
     - 1.30
     - 1.25
     - 1.23
     - 1.40
   * - idd_off_ua
     - at most 2
     - 0.029
     - 0.0006
     - 0.071
     - 0.031

Block benches
-------------

amp_gm belongs to signoff/pierce_amp.toml and holds pierce_amp alone, drawn and extracted. The macro sets VBP with bias_mirror's replica loop, which the block configuration can't simulate, so a bench servo stands in for its error amplifier. RD is sunk by 20 uA, and a controlled source of gain 10^4 behind 1 Mohm and 1 uF drives VBP until RD sits at the level of an NMOS diode of 2.8 um on two fingers at 20 uA, which is M1's current density. VCP comes from a copy of bias_mirror's generator. XG and XD keep their own DC level behind 1 F each, XD is held at AC ground, and XG is driven. The bench prints gm_ms, the real part of the current into XD over the voltage on XG at 100 MHz, and gm_1g94_ms, the same at 1.94 GHz for the record, with the DC levels of XD, RD, VBP and VCP and the block's supply current (idd_ma).

Command benches
---------------

model and sar_bench are commands of tools/model_bench.py, which simulates pierce_amp, trim_bank and lo_buffer alone with bias_mirror through signoff's header and netlist, writes the model's parameters and runs the model in Icarus (doc/model.rst). model runs at every corner and also simulates the whole macro at codes 0, 64 and 127 for agree_ppm, then trims 41 resonators with the controller for trim_error_ppm. It took 4.8 minutes at tt on this version, with the two tt points of the rows running at once. sar_bench has no corners. It characterises the blocks at tt and runs bench/sar_bench.sv, the controller's self-checking bench, printing failures, misses and wrong_codes with every resonator's final, reference and best codes and their errors. The reference and best codes take a solve of the model at all 128 codes for each resonator. In the runs of this version the bench took 5.0 to 5.5 minutes at tt with two benches at a time, against 3.4 minutes for the version before.

sar_reset (bench/sar_reset.sh) is the controller's reset test in Icarus, and sar_flow (flow/run.sh) takes the controller through the kit's stock OpenROAD flow and times it at the slow and fast corners (about a minute). Both are described in doc/trim_controller.rst.

Plot runs
---------

``make plots`` runs the benches behind the datasheet's plots, outside CI, through bench/plots.toml, which includes signoff/fbar_osc.toml and adds the plot decks bench/pushing_sweep.sp and bench/drift_split.sp. It runs trim at tt, ss_cold, ss_hot and ff_cold, and osc, pushing_sweep, drift and disable at tt, each with ``signoff sim ... --samples 0 -j 2`` into build/plots, and then tools/plots.py draws these pictures in doc/:

.. list-table::
   :header-rows: 1
   :widths: 22 64

   * - Picture
     - Contents
   * - freq_vs_code.png
     - frequency at every code at the four corners, from trim_codes.txt of the trim runs
   * - pushing.png
     - frequency against supply at codes 0, 64 and 127 at tt, from pushing_sweep
   * - startup.png
     - envelope of XG, XD and XG - XD from osc.raw at tt (half the peak-to-peak over a sliding carrier period), with the 10% band of tools/oscmeas.py and its t_start_us
   * - lo_waveform.png
     - LO and XD over the last 5 ns of the osc run at tt, with half the supply and lo_duty_pct
   * - drift.png
     - frequency against temperature at codes 0, 64 and 127 at tt, from the drift run's printed frequencies, each relative to its value at 25 C
   * - enable_disable.png
     - EN, XG, XD, LO, VBP and VBN through the disable run at tt, code 0, from disable.raw

pushing_sweep takes the frequency by the method of the pushing bench at seven supplies from 1.08 to 1.32 V in 40 mV steps, with the supply, the load's supply, EN and the code levels all moved. It writes each point to pushing_sweep.txt as its offset from 1.94 GHz and prints ppm_code0, ppm_code64 and ppm_code127, the change between the two ends. drift_split draws no picture. It splits the drift at code 0 into the bank and the rest of the die for doc/failures/circuit_drift.rst, and is run by hand with ``signoff sim bench/plots.toml drift_split --corner tt,ss_cold,ff_cold --samples 0``. Each picture names its runs and whether each block came from its reduced extraction or its schematic, which tools/plots.py finds by matching the run's cells.spice against build/pex and circuit/. The script stops with an error when a run or one of its files is missing or garbled, when a run's cells match neither, and when trim_codes.txt or pushing_sweep.txt disagrees with the figures that the same run printed.

The pictures in doc/ come from one ``make plots`` run on the version that mended the bias sinks and held VBS low while off, with pierce_amp and trim_bank extracted and reduced and bias_mirror and lo_buffer as schematics. It took 31 minutes with at most two threads, on a machine shared with a CI run, nearly all of it the osc transient on one thread (30.2 minutes), with the disable run taking 6.4 minutes beside it, each trim run under a minute, and drift and pushing_sweep 18 s each. That osc run gives lo_duty_pct = 46.64 at tt, and pushing_sweep gives 10.3, 4.4 and 0.3 ppm over the supply range at codes 0, 64 and 127.
