Real-number model
=================

model/fbar_osc.sv is a timed real-number SystemVerilog model of the macro with its ports. It holds the network of the benches around the amplifier: the two pads, both bondwires, C0 and the motional arm of the bonded resonator, the top level's estimated wire loads, the two-port of pierce_amp, the two-port of trim_bank at the present code and the input of lo_buffer. Every parameter of the blocks comes from simulations of the blocks themselves at the corner being judged, which tools/model_bench.py runs and writes to a parameter file. The resonator and wire values come from the bench and top-level netlists, scaled by the kit's own wire-load elements at the corner. model/rf.sv holds the complex and two-port arithmetic. The model runs in Icarus.

Ports
-----

.. list-table::
   :header-rows: 1
   :widths: 12 14 60

   * - Port
     - Type
     - Description
   * - VDD, VSS
     - input real
     - supply, volts
   * - EN
     - input logic
     - enable; low holds XG, XD and LO at 0
   * - CODE[6:0]
     - input logic
     - trim code
   * - IREF
     - input real
     - reference current, carried for the port list only
   * - XG, XD
     - output real
     - mean voltage of each node: its operating point, with the step and recovery after a code change
   * - LO
     - output real
     - a square wave about VDD/2 at the running frequency with the estimated swing, growing with the start-up envelope

.. list-table:: Parameters
   :header-rows: 1
   :widths: 22 14 60

   * - Parameter
     - Default
     - Meaning
   * - PARAMS
     - model.params
     - parameter file written by tools/model_bench.py
   * - RESONATOR_PPM
     - 0
     - offset of the resonator's series resonance, taken on Lx
   * - KICK_V
     - 1 mV
     - amplitude left by the enable edge, the start of the growth
   * - BIAS_DELAY
     - 140 ns
     - enable to the start of growth, set from the bias_startup figure at ss_hot of an earlier run (141 ns in the CI run of d889d1d)
   * - STEP_XG, STEP_XD, STEP_FREQUENCY_PPM
     - -26.8 mV, +18.7 mV, -18.86 ppm
     - steps after setting the MSB from code 0, fitted in the code_change run at tt (doc/code_change.rst); other changes scale with their share of that capacitance change
   * - SETTLE_XG, SETTLE_XD
     - 41.6 ns, 41.8 ns
     - recovery time constants of the mean voltages, same run
   * - SETTLE_FREQUENCY
     - 191 ns
     - the single exponential that reaches 1 ppm at the run's 562 ns
   * - OFFSET
     - 100 kHz
     - offset of the phase-noise estimate

Equations
---------

Each block's admittance is characterised at f_ref = 1.945 GHz and carried as y = g + jwC, with g and C taken from that point. The frequencies lie within 0.2% of f_ref, where this is exact to well under a ppm for the bank and the buffer.

The die admittance at the pads is built outward from the bank. The bank's two-port Y_B at the code, with the top level's wire capacitance at its nodes, sits behind the bank wires r_bank. The buffer's input admittance with its wire capacitance sits behind r_buffer on the drain side. The amplifier's two-port, the bank, the buffer and the wire capacitance from XG to XD add in parallel, all behind the pad wires r_pad, and the pad capacitance (the top level's wire and the bench's 50 fF pad) is added at XG and XD. With Z = Y_die^-1, the bondwire impedance Zw = Rw + jwLw and C0 across the arm's nodes, the loop seen by the arm is

   Zc = (2 Zw + Z11 + Z22 - Z12 - Z21) || 1/(jwC0)

The operating-point frequency f_op is the root of Im Zc + w Lx - 1/(w Cx) = 0, with Lx taken as Lx / (1 + RESONATOR_PPM 10^-6)^2, solved by secant steps to 0.1 mHz. This is the frequency that the rows define, and it is the one compared with the transistors.

The running frequency f_run is an estimate. In steady oscillation the swing has grown until the amplifier's fundamental currents make -Re Zc equal to Rs. The model takes the amplifier at swing A on XD as its large-signal admittance

   y11(A), y12, y21(A), y22

where y11(A) and y21(A) are the port currents of a driven transient less the small-signal y12 and y22 parts, over the drive at XG (section Characterisation), linear in A between the small-signal point at A = 0 and the rows of the swing table. This carries the compressed transconductance, its phase, the drain-side loss of the swing that enters triode and the load's drop-out, the amplitude-dependent capacitances and the fall of the DC level under the swing, all as the drain current sees them. The model solves Re Zc + Rs = 0 and Im Zc + w Lx - 1/(w Cx) = 0 for f and A together by Newton steps. The root lies between A = 0, where the loop starts up, and the largest swing of the table, and each step that would leave that interval is halved instead. A loop that still grows at the largest swing stops the model. At A = 0 the solve gives f_op again. The printed compression is abs(y21(A) - y12) / abs(y21 - y12).

The growth time constant is 2 Lx / (R_neg - Rs), with R_neg = -Re Zc at the operating point. The envelope grows logistically from KICK_V after BIAS_DELAY to the limiting amplitude.

The amplitude is the running solve's A, the zero-to-peak swing at XD. The network at the running point carries it to XG and to the arm current. LO's swing is twice the swing at XD times the small-signal gain of lo_buffer into 100 fF of mixer gates, clipped at the supply.

The phase noise is Leeson's estimate at OFFSET, from white noise only. The amplifier characterisation gives the short-circuit noise current of each port from .noise. Each current is carried to the open-circuit voltage across the arm through the die network with the external path (both bondwires and C0) across it, and the thermal noise of Rs and both bondwire resistors is added. With e_n^2 that voltage's density and I the arm current,

   L(df) = e_n^2 / (I 4 pi Lx df)^2

which is the form (2 F k T / Ps) (f / 2 Q df)^2 with the loaded Q of Lx. The two port currents are taken as uncorrelated. The rppd damping resistors of pierce_amp make noise in that .noise (about 85% of the XG port's noise power at tt and 2% of the XD port's, printed as rppd_noise_xg_pct and rppd_noise_xd_pct), and the bench fails if they make none. It is an estimate from .noise and the loaded Q, not a periodic noise analysis.

Timed behaviour
---------------

A change of EN or CODE re-solves the network at the new code in zero time. LO toggles at the present frequency, with every edge placed on an absolute time that accumulates the half periods, so the rounding of each delay to 1 fs does not accumulate. At a code change the frequency jumps to the new running frequency less STEP_FREQUENCY_PPM and recovers with SETTLE_FREQUENCY, and XG and XD step by STEP_XG and STEP_XD and recover with their time constants, each scaled by the change of the bank's capacitance over that of the MSB from code 0. With EN low, XG, XD and LO are 0.

Characterisation
----------------

tools/model_bench.py is the command of the model bench. It writes each deck below into signoff's run folder behind $SIGNOFF_HEADER and $SIGNOFF_NETLIST, so the blocks are the ones signoff gives the run (pierce_amp and trim_bank from their reduced extractions), and runs each on one thread.

.. list-table::
   :header-rows: 1
   :widths: 18 26 50

   * - Deck
     - Blocks
     - Gives
   * - model_wiring
     - the kit's cparasitic and Rparasitic
     - their scale at the corner, applied to every wire load and pad
   * - model_amp
     - bias_mirror, pierce_amp
     - DC levels of XG, XD and VBB, the two-port at f_ref and the port noise currents
   * - model_swing
     - nine copies of bias_mirror and pierce_amp
     - the swing table: y11(A) and y21(A) at nine swings on XD
   * - model_bank
     - bias_mirror, pierce_amp, two copies of trim_bank
     - the bank's two-port at every code, plates at the amplifier's DC levels, VBB from bias_mirror
   * - model_buffer
     - bias_mirror, pierce_amp, lo_buffer
     - input admittance and gain at the drain's DC level, into the bench's mixer gates
   * - model_macro
     - the whole macro
     - f_op on transistors at codes 0, 64 and 127, by the method of the trim bench

model_swing drives its nine copies at swings on XD of 0.15, 0.2, 0.25, 0.28, 0.31, 0.34, 0.37, 0.40 and 0.44 times the supply, closest where the running swing lies over the corners. Each copy's XG and XD ride on one node through sine sources at f_ref. The node has 100 pF to ground and no other DC path, so its level settles where the copy's mean current balances, as the feedback bias lets it in the oscillator. XG is driven at 0.966 times the swing at XD and -166.5 deg from it, between the network's ratios of XG to XD at tt (0.960 at -165.6 deg for code 0 and 0.972 at -167.4 deg for code 127, at the running point of the model before the swing table). The deck runs 180 ns at 5 ps and records the last 60 ns; at ss_cold y21 has settled to 0.1% by 120 ns. For each copy the script takes the fundamentals over the whole periods of each half of the record and stops when y21 differs between the halves by more than 0.5%, when a swing at XD misses its drive by more than 5%, or when the swings at XD do not rise copy by copy.

The blocks that hold bias_mirror also carry the top level's bias-line capacitances. The script reads the top level's wire loads by the nets they join, and stops when an element sits where the model does not place one, when the two sides differ, or when a block is on other nets. It then compiles the model with bench/model_tb.sv and bench/sar_bench.sv and prints:

.. list-table::
   :header-rows: 1
   :widths: 22 60

   * - Figure
     - Definition
   * - agree_ppm
     - largest of abs(f_op model / f_op transistors - 1) over codes 0, 64 and 127
   * - trim_error_ppm
     - largest abs(f_run at the trimmed code / target - 1) over the 41 resonators of sar_bench, trimmed by rtl/trim_sar.sv on the model's running frequency
   * - phase_noise_dbc
     - the highest of the three codes' estimates at 100 kHz
   * - f_op, f_run, transistors at each code
     - the frequencies behind agree_ppm, and the running estimate
   * - running_range_ppm
     - f_run at code 0 over f_run at code 127
   * - trim_misses, trim_check_failures, trim_wrong_codes
     - resonators trimmed more than 30 ppm from the target, every failed check of the controller bench, and resonators whose final code breaks the trim rule
   * - trim_missed_lanes
     - the resonators, in ppm, that missed the limit or broke the trim rule, or none; printed as a list after trim_error_ppm rather than as a figure

Its tests (tests/test_model.py) run the model on networks with closed-form answers: a capacitive loop whose frequency is the pulling of the series pair and C0 with the series pair's negative resistance, a network with C1 four times C2, and the running point of a pure transconductance that falls linearly with the swing, whose frequency, compression and swing they check. They also check that an amplifier of the wrong sign stops the model, that a swing table ending where the loop still grows stops it, that a missing, repeated or short entry of the parameter file, a swing table of one row and one out of order stop it, and the reading of the top level, the decks' figures and the bank's rows, and the worst-code choice of agree_ppm in both orders. The fundamental is tested on a wave of known phasor with an offset and a second harmonic, sampled unevenly over a fraction of a period more than 20, to 10^-4 in amplitude and phase; a record of unequal length, one shorter than a period and one with time running backwards stop it. The swing table is tested on port waves made from a known y11 and y21, which it recovers to 10^-4, and on records with a current missing, with y21 drifting 2% over the record, with the copies' swings falling, with the swings 10% off their drives and without time, each of which stops it. A further test runs the drive of model_swing in ngspice on a linear two-port of resistors, capacitors and a transconductance (tests/cases/swing_linear.sp) and recovers its y11 and y21 within 10^-3; the error seen was 3 10^-4, the trapezoidal method's (w h)^2 / 12 at 5 ps.

Figures
-------

From the model bench in the clean-clone CI run of 4dd98d8, the version that mended the bias sinks, pierce_amp and trim_bank extracted and reduced, bias_mirror and lo_buffer schematic, each corner at its own temperature and supply. Frequencies in MHz. The transistor column is the whole macro at the operating point; the model's f_op is compared with it.

.. list-table::
   :header-rows: 1
   :widths: 10 8 16 16 14 12

   * - Corner
     - Code
     - transistors
     - model f_op
     - model f_run (estimate)
     - agreement
   * - tt
     - 0
     - 1948.127263
     - 1948.127247
     - 1946.674658
     - -0.01 ppm
   * - tt
     - 64
     - 1945.367141
     - 1945.367398
     - 1944.304048
     - +0.13 ppm
   * - tt
     - 127
     - 1943.049481
     - 1943.050172
     - 1942.256240
     - +0.36 ppm
   * - ss_cold
     - 0
     - 1947.749314
     - 1947.749265
     - 1946.147857
     - -0.03 ppm
   * - ss_cold
     - 127
     - 1942.357909
     - 1942.358722
     - 1941.498042
     - +0.42 ppm
   * - ss_hot
     - 0
     - 1947.460157
     - 1947.460206
     - 1946.193710
     - +0.03 ppm
   * - ss_hot
     - 127
     - 1942.205001
     - 1942.205916
     - 1941.541311
     - +0.47 ppm
   * - ff_cold
     - 0
     - 1948.868025
     - 1948.867684
     - 1947.138276
     - -0.17 ppm
   * - ff_cold
     - 127
     - 1943.989220
     - 1943.989544
     - 1942.994631
     - +0.17 ppm

The model lies within -0.17 to +0.47 ppm of the transistors at every code and corner in these runs (agree_ppm 0.17 to 0.47). Its running estimate lies 651 to 888 ppm below the operating point at code 0 and 342 to 512 ppm below at code 127, and its running range is 2275 ppm at tt, 2395 ppm at ss_cold, 2396 ppm at ss_hot and 2133 ppm at ff_cold. The phase-noise estimate is -130.6 to -132.3 dBc/Hz at 100 kHz over the corners. after_trim, at tt, ss_hot and ff_cold at 25 C and 1.2 V, gives 10.522, 12.716 and 9.936 ppm. Before the bias sinks were mended, the same bench gave agreement within 0.56 to 1.71 ppm and after_trim of 11.602, 9.998 and 9.064 ppm.

The running estimate is stated to within 50 ppm, from the transient check of section Running frequency on transistors, where the transistors lie -21.5 to +46.2 ppm from it. The model leaves out the bank and the buffer under the swing: they are taken at the small-signal point and at the DC levels without the swing, which lowers XG and XD by about 0.1 V. It drives every copy of model_swing at one ratio of XG to XD, where the network's ratio differs by code and corner. Two prototype runs of the swing drive at tt, one at the ratio of code 0 and one at that of code 127, moved the estimate at code 127 by 8 ppm.

The amplitude is the running solve's swing at XD: 0.359 V at tt and code 127 against 0.350 V in the osc transient of ``make plots`` on the same version, and 0.395 V at code 0. The headroom of the drain's DC sweep, which set it before the swing table, read about 25% high. lo_buffer's small-signal gain leaves the model's LO swing (0.39 V at tt) below the osc bench's 0.907 V at tt. The model's LO serves the divider of sar_bench only, and the datasheet takes amplitudes from the transistors.

Running frequency on transistors
--------------------------------

``make running`` checks the running estimate on the whole macro in transient, outside CI and outside the rows (bench/running.toml, bench/running.sp). It runs codes 0 and 127 at tt, ss and ff at 25 C and 1.2 V, with the passives of the after_trim corners (wcs with ss, bcs with ff), so six cases, each at largest steps of 5 and 2.5 ps, twelve runs of 2.5 us in parallel. The arm is started near its amplitude through the current of Lx. A bench current source across Lx carries 0.7 of the arm-current estimate of the first model, which took the swing from the headroom, in the DC solution and steps to zero between 1 and 2 ps, so the pins swing about their operating point from the start. An initial condition on Cx cannot serve, because ngspice ignores it without uic and drops the whole operating point with it.

tools/runfreq.py takes the period from interpolated zero crossings of XG - XD, rising and falling edges averaged so that a slowly moving offset cancels, in consecutive 50 ns windows. The run counts as settled from the first window after which every two consecutive windows agree within 0.5 ppm, and the figure is the frequency over the last two windows. It fails when the last two windows disagree. The trapezoidal method lowers the frequency by about (w h)^2 / 12, 312 ppm at 5 ps, so the two steps are extrapolated to zero step (Richardson, on an error in h^2). Its tests (tests/test_runfreq.py) include a series RLC of the resonator's Q in ngspice, started the same way, whose extrapolated frequency matches the analytic damped frequency within 2 ppm.

The 5 ps runs took about 46 minutes of one thread each and the 2.5 ps runs about twice that, with twelve runs sharing eight cores. The step was held at its largest value throughout (500,018 points in 2.5 us at 5 ps, 1,000,017 at 2.5 ps). Every run settled by the 0.5 ppm rule 0.25 to 0.30 us after the start, and the last four windows of each run spread by 0.01 to 0.22 ppm. The 2.5 ps figure lies 77.3 to 78.6 ppm below the extrapolated one, against 78 ppm from (w h)^2 / 12, and the 5 ps figure raised by that formula alone agrees with the extrapolation within 0.2 to 4.1 ppm. The operating-point column is the whole macro's small-signal figure from the model bench's transistor run, and the first-estimate column the running estimate of the model of that version, both from ``signoff sim bench/running.toml model`` at the same conditions. All of these runs use the schematics of bias_mirror and lo_buffer and the reduced extractions of pierce_amp and trim_bank. Frequencies are in MHz.

.. list-table:: Running frequency, transistors against the model's estimate (make running)
   :header-rows: 1
   :widths: 6 6 11 11 11 11 11 11 11 11 11

   * - Corner
     - Code
     - operating point, transistors
     - first estimate, y21 scaled
     - estimate, swing table
     - transistors at 5 ps
     - transistors at 2.5 ps
     - transistors, extrapolated
     - extrapolated against the first estimate
     - extrapolated against the estimate
     - extrapolated against the operating point
   * - tt
     - 0
     - 1948.0741
     - 1946.4002
     - 1946.6621
     - 1946.0981
     - 1946.5499
     - 1946.7006
     - +154 ppm
     - +19.8 ppm
     - -705 ppm
   * - tt
     - 127
     - 1943.0186
     - 1942.1176
     - 1942.2496
     - 1941.7016
     - 1942.1559
     - 1942.3074
     - +98 ppm
     - +29.8 ppm
     - -366 ppm
   * - ss
     - 0
     - 1947.6095
     - 1945.9768
     - 1946.1870
     - 1945.6742
     - 1946.1262
     - 1946.2769
     - +154 ppm
     - +46.2 ppm
     - -684 ppm
   * - ss
     - 127
     - 1942.2751
     - 1941.4385
     - 1941.5217
     - 1940.9914
     - 1941.4428
     - 1941.5933
     - +80 ppm
     - +36.9 ppm
     - -351 ppm
   * - ff
     - 0
     - 1948.6671
     - 1946.8346
     - 1947.1539
     - 1946.5098
     - 1946.9615
     - 1947.1120
     - +143 ppm
     - -21.5 ppm
     - -798 ppm
   * - ff
     - 127
     - 1943.8715
     - 1942.8242
     - 1943.0196
     - 1942.4461
     - 1942.9041
     - 1943.0568
     - +120 ppm
     - +19.1 ppm
     - -419 ppm

The transistor figures and the first estimate's column are those of the runs above, on the version before the swing table. The estimate column is the model with the swing table, from the runs at 25 C and 1.2 V of ``signoff sim signoff/fbar_osc.toml model --corner tt,ss_cold,ss_hot,ff_cold`` on the same circuits, where tt, ss_hot and ff_cold are taken at the conditions of the transient runs. The transient runs were not repeated, since the swing table changes the model alone.

The first estimate lay 143 to 154 ppm below the transistors at code 0 and 80 to 120 ppm below at code 127, beyond the 51 to 113 ppm that its uncertainty allowed at code 0 (doc/failures/running_estimate.rst). With the swing table the transistors lie -21.5 to +46.2 ppm from the estimate, within the 50 ppm now stated for it. They run 684 to 798 ppm below the operating point at code 0 and 351 to 419 ppm below at code 127.

The trim target and the coverage were checked against both. Across the three processes, every resonator of the ±500 ppm spread can reach running frequencies between 1944.028 MHz (ff, code 127, resonator at +500 ppm) and 1945.304 MHz (ss, code 0, resonator at -500 ppm) by the transistors, and between 1943.991 and 1945.214 MHz by the model. The target, moved with the swing table from 1944.40 to 1944.60 MHz, the middle of the model's range, lies inside both: with 294 ppm of margin at the code 127 end and 362 ppm at the code 0 end by the transistors, and 313 and 316 ppm by the model. At 1944.40 MHz the transistor margins were 191 and 465 ppm. If the part ran at the operating-point frequency instead, the code 127 end would lie at 1944.843 MHz, above the target. after_trim trims on whatever frequency the tester counts, so the offset of the estimate moves the coverage margins and not the trimmed error.

Controller bench
----------------

bench/sar_bench.sv runs 41 lanes at once, one resonator each, spread evenly over -500 to +500 ppm. A lane holds the model, rtl/trim_sar.sv, the receiver's divide-by-64 on LO (with 100 mV of hysteresis about VDD/2) and the tester. The tester enables the macro, resets the controller, waits 250 clocks and raises start. Each time ask is high it counts the divided pin by reciprocal timing: it time-stamps the first and last divided edges inside its gate on its own timebase, and the frequency is the number of periods between them times 64 over the interval. It answers fast when that frequency is above the target less half a nominal step. The gate is 5 us with a 0.5 ps timebase step rather than the trim procedure's 1 ms with 100 ps, because the 1 ms gate would take about 1.4 minutes of Icarus for each resonator, an hour for the spread. Both give the same relative quantization of about 0.1 ppm. The timebase is off by +1 ppm on even lanes and -1 ppm on odd ones.

Lanes take the tester's behaviours in turn: a reply two clocks after the gate, a reply 300 clocks late, unasked replies of the opposite verdict on every clock of each wait, and a second reply of the opposite verdict one clock after the first. Every lane checks, clock by clock, that no output is unknown after reset, that ask rises no sooner than 256 clocks after a code change, that the code never moves while a verdict is asked and not yet taken or after done, that each trial code is the kept bits plus the bit under trial, and that done comes after exactly seven verdicts with the code that those verdicts give. A lane that trims more than 30 ppm from the target is printed as a miss and counted as a failure, a lane whose final code breaks the trim rule on the model's running frequency fails (Trim controller, section Verification), and a lane that is not done after 12000 clocks fails. sar_bench prints each resonator's final, reference and best codes with their errors, every failed check, and failures, misses, wrong_codes and off_reference.

The target is 1944.60 MHz and the nominal step 17.9 ppm, the mean running step at tt (2271.9 ppm over 127 steps). The target is the middle of the running frequencies that every resonator of the spread can reach at tt, ss_hot and ff_cold at 25 C and 1.2 V, which by the model runs at those corners at 25 C and 1.2 V was 1943.991 to 1945.214 MHz, 313 and 316 ppm of margin at the two ends. On the mended bias (model bench in the clean-clone CI run of 4dd98d8) it is 1943.996 to 1945.226 MHz, 311 and 322 ppm of margin. It was 1944.40 MHz with a step of 17.4 ppm before the swing table.

Every lane also checks that done rises on the edge that takes the seventh verdict. The tests of the tester's count (tests/test_model.py) feed it a pin of known period, timebase exact and off by 2 ppm either way, and check the reading to 0.3 ppm and its sign. Further tests run the reference and best codes on tables of known answer, with the best code on either side of the target, each neighbour of the reference just inside and just outside the 1.2 ppm resolution, and a table with a code missing or garbled, which stops the bench. They also read the lane lines of a stored sar_bench run with the offset reversed for trim_missed_lanes, in both orders, and refuse a garbled, dropped or repeated lane and counts that disagree with the lanes' marks.

In the runs of section Figures, the worst trimmed error was 9.9 to 15.0 ppm over the corners, and sar_bench at tt (clean-clone CI run of 4dd98d8, characterised at tt) gave failures = 0 and misses = 0 with a worst error of 10.52 ppm. With the planted fault tests/faults/sar_short_wait.patch applied to a copy of the RTL, every ask of every lane failed the wait check.

The model bench in the clean-clone CI run of 4dd98d8 (characterised from the schematics of bias_mirror and lo_buffer and the reduced extractions of pierce_amp and trim_bank) gave trim_wrong_codes = 0 and trim_missed_lanes: none at every corner, and trim_error_ppm = 10.522, 12.716 and 9.936 at tt, ss_hot and ff_cold at 25 C and 1.2 V, the corners of after_trim.
