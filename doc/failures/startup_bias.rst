Start-up after enable
=====================

Seen
----
At code 127 the osc bench starts in 1.26 us at ss_hot, 1.11 us at ss_cold, 1.01 us at tt and 0.85 us at ff_cold. In the same runs EN pulls XG - XD about 0.4 V off its rest, and the feedback transmission gate (xm3 and xm4 of pierce_amp) brings it back over about 0.5 us at the slow corners. On a linear scale the oscillation appears only after that, which made the slow recovery of the gate look like the cause of the slow start.

Runs
----
All figures below come from ``signoff sim`` with a scratch configuration that includes the project's own and adds copies of the osc bench. The copies run the macro on the reduced extraction of pierce_amp and trim_bank and the schematics of bias_mirror and lo_buffer, as the osc bench does. Three zero-volt sources in the copy of the amplifier read the current of M1, of the load and of the feedback gate, and the copies save VBP, VCP, RD, NL and the bank plates.

.. list-table::
   :header-rows: 1

   * - run
     - what it is
     - corners
   * - probe
     - the osc bench with the inner nodes saved, trapezoidal, 5 ps largest step, 1.7 us
     - ss_hot, ss_cold, tt
   * - dc
     - the same macro with the motional arm left out, 0.1 ns step, 1 us, for the bias and the deviation alone
     - all four
   * - quasi-static
     - the negres bench at code 127 with XG held through a 1 H choke and XD free, XG stepped by 25 mV
     - ss_hot, ss_cold
   * - switch
     - operating point of a transmission gate alone, 20 mV across it, at three levels of XG
     - ss_hot, ss_cold, ff_cold

The prototype ran in copies of the same benches, and trim, spur and negres ran in copies pointed at it, with no mismatch. The probe runs give t_start_us = 1.254 at ss_hot, 1.110 at ss_cold and 1.013 at tt, against the 1.26, 1.11 and 1.01 us of the 2.5 us bench quoted above, which was not run again. All of these runs used the bias of the version before the bias sinks were mended (doc/failures/bias_sink_headroom.rst). On the mended bias the osc bench gives 1.302 us at ss_hot, 1.131 us at ss_cold, 1.036 us at tt and 0.856 us at ff_cold (clean-clone CI run of 4dd98d8), and the prototype was not run on it.

Cause
-----
The amplifier is not held back for 0.5 us. The envelope of XG - XD, taken cycle by cycle, grows from about 80 ns after EN, and it reaches four fifths of its full rate by 150 ns and nine tenths by 200 ns at both slow corners. It only looks idle because it starts near 3 uV and needs about 12 e-folds to reach its final 0.63 V.

.. list-table:: Growth rate of the envelope over the 20 ns from each time, and XG - XD in the middle of them, probe runs
   :header-rows: 1

   * - after EN
     - ss_hot growth (1/us)
     - ss_hot XG - XD mean (V)
     - ss_cold growth (1/us)
     - ss_cold XG - XD mean (V)
   * - 70 ns
     - -7.3
     - -0.383
     - -1.1
     - -0.385
   * - 100 ns
     - 6.1
     - -0.320
     - 8.0
     - -0.304
   * - 150 ns
     - 10.3
     - -0.211
     - 12.9
     - -0.208
   * - 200 ns
     - 11.7
     - -0.134
     - 14.5
     - -0.146
   * - 300 ns
     - 12.3
     - -0.048
     - 15.3
     - -0.072
   * - 500 ns
     - 12.4
     - -0.005
     - 15.6
     - -0.014

The bias itself is quick. In the probe runs VBP reaches its final value by 100 ns and undershoots it by less than 1 mV, and M1 carries 94% of its final current at 100 ns and 99% at 150 ns at ss_hot, and 93% and 98% at ss_cold. M1 is starved only until about 80 ns, while the load turns on. Between 50 and 75 ns the load charges XD from 0.12 to 0.85 V at ss_hot (0.18 to 0.97 V at ss_cold), and XG, pulled along through C0 and the feedback gate, follows only to 0.47 V (0.57 V). Once M1 conducts, almost all of the deviation sits on XD. At 150 ns XG is only 14 mV (ss_hot) and 10 mV (ss_cold) below its rest, but XD is 0.22 V above it, with NL 0.15 V below VDD and the cascode near its linear region. The deviation then decays with the feedback gate's resistance across the capacitance between XG and XD (C0 and wiring), 95 ns at ss_hot and 120 ns at ss_cold in the dc runs. The loop gain does not shorten this, because the charge to be moved is on C0 and XD carries the deviation.

The quasi-static runs show what that deviation costs. The growth rate, (-Re Z - Rs) / 2 Lx with the bondwire loss included, is near its peak only while XG lies between about 15 mV below and 35 mV above its rest. Below that XD rises against the load stack, and above it XD falls out of M1's saturation.

.. list-table:: Growth rate against XG, XD free, quasi-static runs
   :header-rows: 1

   * - ss_hot, XG from rest
     - growth (1/us)
     - ss_cold, XG from rest
     - growth (1/us)
   * - -63 mV
     - -7.6
     - -51 mV
     - -7.1
   * - -38 mV
     - -1.9
     - -26 mV
     - 0.6
   * - -13 mV
     - 10.1
     - -1 mV
     - 15.6
   * - +12 mV
     - 12.6
     - +24 mV
     - 15.5
   * - +37 mV
     - 9.6
     - +49 mV
     - -0.5
   * - +62 mV
     - -4.7
     -
     -

Rest is 0.538 V at ss_hot and 0.601 V at ss_cold. The transient passes through the same states. At 150 ns XG is 14 mV below rest at ss_hot and the rate is 10.3 per us against 10.1 here.

The start-up time therefore splits into three parts. At ss_hot the envelope is 3.0 uV at 67 ns. Its steady growth of 12.4 per us (80 ns an e-fold), extrapolated back, reaches 3.0 uV at 116 ns, so the slow recovery of the gate costs the equivalent of about 50 ns. The 12.2 e-folds from there to nine tenths of the final envelope take 0.98 us, and the limiting of the last e-folds takes about 0.16 us more. At ss_cold the envelope starts from 2.1 uV at 81 ns, the line starts at 126 ns, and 12.6 e-folds at 15.6 per us take 0.81 us. At tt the line starts at 46 ns, before the envelope's lowest point, so there the recovery costs nothing.

The 3 uV seed is what the EN edge leaves on the resonator in a transient without noise. Thermal noise leaves kT/2 in the motional inductance, about 0.16 uA rms of motional current at 85 C, or about 11 uV across XG and XD. That is an estimate from the resonator's values, not a run. A real part would therefore start about 1.3 e-folds, 0.1 us, sooner than the bench.

Prototype
---------
The prototype closes a switch across XG and XD for the first tens of nanoseconds, so that M1 is diode-connected while the load turns on. pierce_amp has no EN, so a one-shot inside it takes its start from VBP, which bias_mirror holds at VDD while off. No port changes. It was added to a copy of the reduced extraction of pierce_amp as schematic devices, without wiring.

.. list-table:: Added devices
   :header-rows: 1

   * - devices
     - size
     - role
   * - PMOS on VBP, NMOS to VSS with its gate at VDD
     - 20/1 um, 0.15/20 um
     - detector, A rises once the load carries about a tenth of its current
   * - inverter on A, NMOS in series with its gate at RD, MIM on its output ND
     - 0.3/0.13 um each, 0.3/2 um, 8 x 8 um
     - delay, ND falls over 25 to 60 ns at M1's current density
   * - NAND of A and ND, inverter
     - 0.6/0.13 um each, then 0.6/0.13 and 0.3/0.13 um
     - switch gates GP and GN
   * - transmission gate from XD to XG
     - 2/0.5 um each
     - the switch, 5.7 kohm at ss_hot (0.54 V) and 11 kohm at ss_cold (0.60 V)

A switch of minimum length is no use here. At 1.08 V and ss_hot, a transmission gate at 0.54 V has 113 kohm for 0.3/0.13 um, as much as the present feedback gate of 0.3/2 um (108 kohm), and 46 kohm for 0.6/0.13 um, against 5.7 kohm for 2/0.5 um. Near mid-supply both halves conduct weakly, and the short devices have the higher threshold.

.. list-table:: Bias and deviation, dc runs
   :header-rows: 1

   * - corner
     - switch on (ns after EN)
     - M1 within 1%, before / after (ns)
     - XG - XD within 10 mV, before / after (ns)
     - peak XG - XD, before / after (V)
   * - ss_hot
     - 64 to 120
     - 140 / 100
     - 440 / 88
     - 0.397 / 0.198
   * - ss_cold
     - 59 to 94
     - 163 / 85
     - 534 / 95
     - 0.429 / 0.260
   * - tt
     - 57 to 96
     - 105 / 97
     - 210 / 65
     - 0.363 / 0.218
   * - ff_cold
     - 47 to 72
     - 80 / 73
     - 112 / 50
     - 0.273 / 0.237

The bias now settles within about 100 ns at every corner. At ss_cold the switch opens at 94 ns, a nanosecond before XG - XD comes within 10 mV, and at ff_cold it is on for only 25 ns, so the delay has little margin. While it is on, the envelope still grows at 9 to 10 per us against 12.4 at ss_hot, so a longer pulse would cost little.

.. list-table:: Whole macro from EN, osc bench copies
   :header-rows: 1

   * - corner
     - t_start before / after (us)
     - steady growth line at 200 ns, before / after (uV)
     - start-up energy before / after (nJ)
     - vmax_lv_v after
   * - ss_hot
     - 1.254 / 0.967
     - 8.4 / 350
     - 1.66 / 1.27
     - 1.184
   * - ss_cold
     - 1.110 / 0.799
     - 6.5 / 922
     - 1.41 / 1.00
     - 1.149
   * - tt
     - 1.013 / 0.757
     - 27 / 1287
     - 1.56 / 1.15
     - 1.305
   * - ff_cold
     - 0.85 / 0.619
     - not run / 3986
     - not run / 1.08
     - 1.426

The ff_cold figure before is the 2.5 us bench's, quoted above, and no run before was made there. Start-up energy is the VDD pin's current integrated from the 50% point of EN to t_start, times VDD. The IREF pin adds about 0.02 nJ. The same bench's idd_ma moves from 1.3378 to 1.3385 mA at ss_hot, 0.7 uA for the detector's pull-down.

Most of the gain is not the settled bias. Closing the switch at about 60 ns collapses XG - XD within a few nanoseconds, and that step rings the resonator. At ss_hot the envelope jumps from 4 uV to 80 uV at that moment, 3.0 e-folds, worth about 0.24 us, and at ss_cold from 2.6 uV to 106 uV, 3.7 e-folds, also about 0.24 us. At tt it jumps to 204 uV and at ff_cold to 400 uV. The settled bias itself is worth about 0.05 us at the slow corners, the 50 ns found above, and nothing at tt. That seed depends on how fast the switch closes against the carrier period and on the deviation at that moment, so it will vary with the corner and the drawn wiring. It is also larger than the noise that a real part starts from, so it would still count there.

Cost
----
The change stays inside pierce_amp, which gains 13 transistors and a MIM capacitor of 8 x 8 um. pierce_amp would be redrawn and extracted again, and the fixed capacitors of trim_bank, sized for C1 = C2 on the present amplifier, would be measured again (trim_bank, section Sizes).

.. list-table:: Cost, prototype against the present amplifier
   :header-rows: 1

   * - figure
     - before
     - after
     - run
   * - trim range at ff_cold (ppm)
     - 2498.6
     - 2490.0
     - trim, ff_cold, no mismatch
   * - frequency at code 0, ff_cold (MHz)
     - 1948.81
     - 1948.74
     - trim, ff_cold
   * - trim range at tt (ppm)
     - 2601.9
     - 2592.7
     - trim, tt
   * - largest step at ff_cold (ppm)
     - 25.39
     - 25.30
     - trim, ff_cold
   * - spur margin, worst corner (ohm)
     - 1.169 (ff_cold)
     - 1.157 (ff_cold)
     - spur, four corners
   * - negative-resistance ratio, ss_hot
     - 3.403
     - 3.394
     - negres, ss_hot, no mismatch
   * - supply current with EN low, ff_cold models at 85 C and 1.08 V (uA)
     - 0.594
     - 0.608
     - operating point, EN held low, code 127
   * - same at 1.32 V (uA)
     - 0.763
     - 0.793
     - operating point, EN held low, code 127

The frequency at code 0 falls by 36 ppm, about 4 fF of switch junction and overlap on XG and XD at 9 ppm per fF, and the range loses about 9 ppm. A drawn switch adds its wiring to that. Off, GN sits at VSS and GP at VDD, and the switch stays off through the full swing, with res_amp_v at 0.3092 V before and 0.3094 V after at ss_hot. The new nodes stay within 40 mV of the rails, so the largest voltage across a pair of the new devices is 1.12 V at ss_hot and 1.35 V at ff_cold. The osc bench's vmax_lv_v does not see the new nodes, so the bench would need them added.

Not run
-------
The prototype was not drawn, so none of its figures includes wiring. It was not run with mismatch, and negres, trim and spur ran without samples. The osc bench copies ran for 1.7 us rather than 2.5 us, and the present amplifier ran in them at ss_hot, ss_cold and tt only. The prototype was not run through a disable and a quick re-enable, where the detector's weak pull-down (about 0.3 uA) must first discharge A before the one-shot can fire again, nor with a supply ramp under EN. Before the one-shot is drawn, its delay needs margin at ss_cold and ff_cold, and the seed from the closing switch needs a check on the drawn layout.
