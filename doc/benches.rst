Benches
=======

Every bench is a plain ngspice deck in bench/ that includes the top level circuit/fbar_osc.spice and is run through signoff, which supplies the kit's models, the corner and the cells. bench/resonator.inc holds the bench's resonator: the motional arm (Lx 187 nH, Cx 37 fF, Rs 1.87 ohm), C0 of 0.7 pF, two bondwires of 0.5 nH and 0.2 ohm (Q 30 at 1.94 GHz) and a 50 fF cparasitic on each pad. bench/drive.inc holds the supply, IREF as 20 uA with 10 Mohm in parallel, and 100 fF of sg13_lv inverter gates on LO, fed from a supply of their own so that their current stays out of the macro's. EN and the code bits come through 200 ohm and 1 kohm from their sources.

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
     - all 128 codes in one run
     - range_ppm, step_max_ppm, reversals
   * - pushing
     - codes 0, 64 and 127 at 1.08 and 1.32 V, with the supply, the load's supply, EN and the code levels all moved
     - ppm, the worst code
   * - drift
     - code 64 at -40, 25 and 85 C, resonator held constant
     - ppm
   * - buffer_loop
     - lo_buffer alone: return ratio of the rppd feedback resistor, phase margin at its unity gain
     - phase_margin_deg

Transient benches
-----------------

osc runs the whole macro at code 127 (the most capacitance, the highest gm_crit) for 3 us from an EN edge at 10 ns, with the trapezoidal method and a 5 ps largest step, saving only the nodes that it measures. It prints idd_ma (mean supply current from 2.5 to 3 us, IREF included, the LO load excluded) and vmax_lv_v (the largest voltage across the sg13_lv terminal pairs on the saved swinging nodes), and writes osc.raw. tools/oscmeas.py then reads osc.raw and prints:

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
   * - lo_cycles
     - rising crossings of LO through the middle of its range in the last 100 ns; about 194 for the FBAR mode

The program exits non-zero for a missing, truncated or garbled file, a missing trace, a run shorter than 200 ns after EN and non-finite values. Its tests (``make test``) feed it synthetic waveforms with known answers and one file written by ngspice from tests/cases/ngspice_startup.sp.

buffer_start drives lo_buffer alone from a 1.94 GHz sine behind 500 ohm and 0.7 pF, the drain node's impedance, and prints t_settle_ns from EN to a LO swing within 10% of its final value, measured by meas.

Block benches
-------------

amp_gm belongs to signoff/pierce_amp.toml and holds pierce_amp alone, drawn and extracted. The macro sets VBP with bias_mirror's replica loop, which the block configuration can't simulate, so a bench servo stands in for its error amplifier. RD is sunk by 20 uA, and a controlled source of gain 10^4 behind 1 Mohm and 1 uF drives VBP until RD sits at the level of an NMOS diode of 2.8 um on two fingers at 20 uA, which is M1's current density. VCP comes from a copy of bias_mirror's generator. XG and XD keep their own DC level behind 1 F each, XD is held at AC ground, and XG is driven. The bench prints gm_ms, the real part of the current into XD over the voltage on XG at 100 MHz, and gm_1g94_ms, the same at 1.94 GHz for the record, with the DC levels of XD, RD, VBP and VCP and the block's supply current (idd_ma).
