Transient time of the osc bench
===============================

Seen
----
With one switch instance per unit (354 transistors in the bank), the osc transient at tt had not finished after 15 minutes. A 20 ns slice took 15.4 s, about 38 minutes for the whole 3 us.

Cause
-----
The step is held at 5 ps, so the run takes 600,000 points, and the time per point grows with the number of transistors that the model evaluates.

Fix
---
The unit switches of a bit are one instance with the kit device's m, and one driver per bit serves both sides, so the bank has 72 transistors. The same slice then takes 4.5 s.

The whole transient still takes about 14 minutes of one thread in the CI run, where eight benches run at once, against the plan's 10 minutes. This stays open in signoff/pending.

Drawn blocks
------------

The same cost returned with the layouts. Magic extracts every finger as a device of its own, 95 MOS in pierce_amp against 7 in its schematic and 1091 in trim_bank, where each of the 254 units has its own plate, switch and weak hold. With the amplifier extracted, the osc transient passed CI's 30-minute time-out at every corner (three runs), and the extracted bank ran 40 ns in 115 s of one thread, about 140 minutes for the whole run.

tools/reduce_netlist.py (``make pex``) now reduces both extractions before the macro simulates them. It joins the plates of the units of a bit, whose devices are alike, and then joins parallel fingers of one size into one instance of the kit device with m. The amplifier keeps 9 instances and the bank 81, with every capacitor and wiring capacitance of the extraction, and the figures agree with the full extractions to within 2 ppm of frequency and 0.08 ppm of the largest trim step (see doc/trim_bank.rst and doc/pierce_amp.rst). A 150 ns slice of the osc bench then takes 44 to 50 s of one thread on both the reduced extraction and the schematic, 61,000 Newton iterations over 30,000 points, nine tenths of it in the model evaluation (ngspice's rusage). The whole 3 us transient took 22.5 minutes of one thread alone at tt and 23 minutes at each of the four corners run four at once beside four other runs.

The run was then shortened to 2.5 us, 0.5 us past the start-up limit, which leaves the measurement at least that long to see the envelope settled; the slowest start-up is 1.26 us at ss_hot. In the CI run the 2.5 us transient took about 19 minutes of one thread at each corner, with eight benches at once, and the whole of ``.ci/run`` 26.8 minutes. The plan's budget of 10 minutes per corner is still not met, and osc_runtime stays in signoff/pending.

In the clean-clone CI run of the version that added the running-frequency check, the osc transient took 42 to 44 minutes at each corner, with the CI run's benches sharing the machine with five osc runs at the crossings and twelve lower-priority transients of the running-frequency check. The bench's time-out of 45 minutes left almost no margin, so it is now 90 minutes, twice the run. A run of two osc transients at the crossings at 1.32 V on the same loaded machine did not finish within 45 minutes. Run again with the 90-minute time-out, beside model bench runs on the other cores, they took 37 and 38 minutes. In the clean-clone CI run of the version with the model's swing table, on an otherwise idle machine with eight benches at once, the osc transient took 30 to 32 minutes at each corner. In the clean-clone CI run of 4dd98d8, the version that mended the bias sinks, it took 36 to 38 minutes at each corner, on a machine shared with a ``make plots`` run. The runtime stays open until the step and length are set by a comparison run.
