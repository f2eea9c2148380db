Trim controller
===============

trim_sar (rtl/trim_sar.sv) finds the trim code of the macro on the tester by successive approximation. It is synthesisable SystemVerilog, clocked by the tester at 50 MHz, and drives CODE6 to CODE0 directly. For each bit from the MSB down it sets the bit, waits a fixed settling time, asks the tester for one verdict and keeps the bit when the oscillator still counts fast. Code 0 is the least capacitance and the highest frequency, so a fast verdict means that the added capacitance may stay. After the LSB the code is latched for fusing and done is raised.

The tester compares its count against the target less half a nominal step, so the final code is rounded rather than truncated. The controller knows nothing of the threshold and takes the verdict as given.

Ports
-----

.. list-table::
   :header-rows: 1
   :widths: 12 10 60

   * - Port
     - Direction
     - Description
   * - clk
     - input
     - tester clock, 50 MHz (20 ns)
   * - rst_n
     - input
     - reset from the tester, active low, asserted asynchronously and released through two flip-flops
   * - start
     - input
     - level, begins a trim when the controller is idle
   * - reply
     - input
     - one-clock strobe, the tester's verdict is on fast in this cycle
   * - fast
     - input
     - verdict, high when the oscillator counted faster than the threshold
   * - code[6:0]
     - output
     - trim code to CODE6..CODE0 of the macro
   * - ask
     - output
     - high while a verdict is wanted
   * - done
     - output
     - high once the final code is latched for fusing

Operation
---------

After reset the controller is idle with code, ask and done low. start is sampled on every rising edge of clk. On the edge that finds it high, code becomes 1000000 and the settling count begins. On the 256th edge after the edge that changed the code, ask rises, and it stays high until the tester answers. A reply is taken only in a cycle in which ask is high, and ask falls on the edge that takes it. On that edge the bit under trial is kept when fast is high and cleared otherwise, and the next lower bit is set. Both happen on one edge, so each bit costs exactly one code change, and the settling count starts again from it.

A reply while ask is low is ignored, whether it comes early, unasked or as a second strobe after the first was taken. The tester may answer at any time after ask rises. fast is read only in the cycle of a reply that is taken.

The verdict on the LSB ends the trim. On the edge that takes it, the LSB is kept or cleared, done rises and ask stays low. The code then holds until the next reset, and start is ignored.

.. list-table:: Registers
   :header-rows: 1
   :widths: 14 8 60

   * - Register
     - Bits
     - Contents
   * - state
     - 2
     - IDLE, SETTLE, ASK, DONE (ask and done are decoded from it)
   * - code
     - 7
     - the bits kept so far and the bit under trial
   * - trial
     - 7
     - one-hot mask of the bit under trial
   * - settle
     - 8
     - settling count, loaded with WAIT - 1 at each code change and counted down to zero
   * - reset_sync
     - 2
     - release synchroniser of rst_n

Timing
------

The settling wait is the parameter WAIT, 256 clocks or 5.12 us at 50 MHz. A code change moves the plates of the switched bit between VSS and VBB and steps XG and XD, and a count taken before the oscillator has recovered is wrong. The wait is set to cover that recovery.

Let v be the number of clocks from the edge on which ask rises to the edge that takes the reply (at least 1). A trim then lasts 7 (256 + v) clocks from the edge that samples start to the edge that raises done, at least 1799 clocks (35.98 us). The tester's own verdict time dominates. With a 1 ms counting gate for each verdict the trim takes about 7.04 ms.

Reset
-----

rst_n clears the two synchroniser flip-flops at once, and their output clears every other register, so code, ask and done are low as soon as rst_n is low, with or without a clock. The release is synchronised. The registers leave reset on the second rising edge after rst_n rises, and start is first sampled on the third. start is a level, so a tester that raises it with the release of reset must hold it until ask rises.

In simulation, rst_n must go low through an assignment in the testbench (from x, or after time 0). A variable declared with the value 0 has no negative edge, and the outputs then stay unknown until the first rising edge of clk.

Verification
------------

The sar_reset testbench (bench/sar_reset.sv, run by ``make sar_reset`` through bench/sar_reset.sh) runs trim_sar in Icarus. It asserts rst_n between clock edges before the first edge, with the clock running, during the settling wait, while ask is high and after done, and releases it between edges. The inputs are idle during reset. It checks the nine output bits at every falling edge of clk and within 1 ns of each assertion. It prints unknown_outputs, the number of output bits found X or Z over all checks, and fails the run when an output is known but away from its reset value or when the trim does not end at the expected code. The script fails when the bench does not compile, does not finish, or does not print the figure exactly once. Its tests in tests/test_sar_reset.py compile it against copies of trim_sar with the reset of code left out (203 unknown bits, seven in each of the 29 checks before the first start) and with a reset taken on the clock only (9 unknown bits, all of them before the first clock edge), and against a controller that never raises ask.

The self-checking sar_bench (bench/sar_bench.sv) runs the controller against the real-number model over the resonator spread, with the testers and sequence checks described in Real-number model, section Controller bench. It also judges the outcome of every lane. After the trim, the lane solves the model's running frequency at every code for its own resonator, with the model's own operating-point and running-frequency solves, and takes two codes from that table. The reference code is the largest code whose running frequency is above the threshold T (1 - s/2) of the production trim, and the best code is the one nearest the target. The threshold of the reference is written apart from the tester's comparison, so a tester that compares against the wrong threshold ends off the reference. The lane also checks that the frequency the model settled at after the final code is the table's frequency at that code.

The final code may differ from the reference only where the tester cannot tell the two apart. The tester's resolution in the bench is the sum of the terms below, 1.2 ppm.

.. list-table::
   :header-rows: 1
   :widths: 50 14

   * - Term
     - Value
   * - timebase error
     - 1 ppm
   * - one 0.5 ps time-stamp step at each end of the count, over the 5 us gate
     - 0.2 ppm
   * - the model's LO edges, each placed on the simulator's 1 fs grid, at both ends over the gate
     - 0.0004 ppm

.. list-table:: Final code against the reference
   :header-rows: 1
   :widths: 20 60

   * - Final code
     - Accepted when
   * - the reference
     - always
   * - the reference + 1
     - the threshold lies at most the resolution above the running frequency at that code
   * - the reference - 1
     - the running frequency at the reference lies at most the resolution above the threshold
   * - any other
     - never

A code that is not accepted fails the lane with a check failed line and counts in its failures. Every lane prints its resonator, its tester's behaviour, and the final, reference and best codes, each with its error from the target. The lane is marked miss when it trims more than 30 ppm from the target and wrong code when its code is not accepted. The bench then prints:

.. list-table::
   :header-rows: 1
   :widths: 20 60

   * - Figure
     - Contents
   * - failures
     - every failed check of every lane, the code rule and the 30 ppm limit included (the controller_bench row)
   * - misses
     - lanes trimmed more than 30 ppm from the target
   * - wrong_codes
     - lanes whose final code is not accepted
   * - off_reference
     - lanes whose final code is not the reference, accepted or not
   * - trim_error_ppm
     - the largest trimmed error over the lanes

Three planted faults are aimed at this bench. tests/faults/sar_short_wait.patch changes the end of the settling count from zero to one, so ask rises 255 clocks after each code change. Codes and verdicts are unchanged, so only a bench that times ask against the code change can catch it. tests/faults/sar_offset_reversed.patch puts the tester's threshold at T (1 + s/2), a whole nominal step above the rule's, and tests/faults/sar_offset_missing.patch puts it at T. The controller is unchanged in both, and in the runs below the trimmed error stays within the 30 ppm limit, so only the code rule catches them.

The figures below are from sar_bench at tt (``signoff sim signoff/fbar_osc.toml sar_bench --corner tt``), with the model characterised at tt from the schematics of bias_mirror and lo_buffer and the reduced extractions of pierce_amp and trim_bank. Each fault was applied to its own copy of the sources and run the same way.

.. list-table::
   :header-rows: 1
   :widths: 22 12 12 14 10 16

   * - Run
     - failures
     - wrong_codes
     - off_reference
     - misses
     - trim_error_ppm
   * - as designed
     - 0
     - 0
     - 5
     - 0
     - 10.522
   * - sar_offset_reversed
     - 35
     - 35
     - 38
     - 0
     - 27.026
   * - sar_offset_missing
     - 17
     - 17
     - 20
     - 0
     - 21.833
   * - sar_short_wait
     - 287
     - 0
     - 1
     - 0
     - 11.602

As designed, the lanes end on codes 29 to 84. Five lanes end one code from the reference, each accepted, because the code they end on runs within the tester's resolution of the threshold. The worst of them is the lane at +125 ppm, which ends on code 63 at -9.60 ppm where the reference, code 62, gives +7.08 ppm. The worst trimmed error over the lanes is 10.52 ppm. The figures of this row come from sar_bench in the clean-clone CI run of 4dd98d8, on the mended bias. The fault rows come from the runs of the version before it, when the lanes ended on codes 28 to 83, one lane ended beside the reference and the worst error was 11.60 ppm. In the faults of the CI run of 4dd98d8, sar_offset_reversed failed 37 lanes, sar_offset_missing 20 and sar_short_wait 287 checks.

With the offset reversed, 40 lanes end off the best code. Of the 38 that end off the reference, three are accepted, because the reference runs within the resolution above the threshold (0.29 to 1.13 ppm), and 35 fail. None ends two codes from the reference. The worst error is 27.03 ppm, inside the 30 ppm limit, so the limit alone would pass this tester. With the offset missing, the search ends on the last code above the target, 22 lanes end off the best code and 20 off the reference. The same three are accepted and 17 fail, with a worst error of 21.83 ppm. With the short wait, every ask of every lane fails the wait check, and the codes are those of the design.

Implementation
--------------

flow/run.sh takes trim_sar through the stock OpenROAD flow of the kit (platform ihp-sg13g2), with the design configuration flow/config.mk and the constraints flow/trim_sar.sdc. Synthesis reads the RTL with read_slang. The flow repairs at the slow and fast corners together with a hold margin of 0.1 ns, builds the clock tree with clusters of 8 and a buffer distance of 100 um, uses tracks at 0.48 um in x and 0.42 um in y on Metal1 to Metal5 and a global-route layer adjustment of 0.3, and fills with sg13g2_fill_1 and sg13g2_fill_2 only. The run uses 2 threads and a fixed detailed-route seed.

.. list-table:: Constraints
   :header-rows: 1
   :widths: 28 50

   * - Item
     - Value
   * - clock clk
     - 20 ns, uncertainty 0.2 ns for setup and 0.05 ns for hold
   * - inputs, rst_n included
     - driven by sg13g2_buf_4, input delay 4 ns maximum and 1 ns minimum
   * - outputs
     - 10 fF load, output delay 4 ns maximum and 0 minimum
   * - derate
     - 0.95 early and 1.05 late, on cell and net delays

flow/timing.tcl then times the routed database with one corner loaded at a time. It reads the Liberty of that corner, the committed constraints and the flow's OpenRCX extraction, propagates the clock, and stops with an error when any endpoint is unconstrained or any driver lacks parasitics. tools/flow_figures.py reads the detailed router's final violation count and the two corners' slacks, prints the worst of each, and fails on a missing or unreadable figure. Setup slack includes recovery checks and hold slack includes removal checks.

Results
-------

From the routed layout, with the sar_flow bench run by ``signoff sim`` at tt through a configuration that includes signoff/fbar_osc.toml and adds the sar_reset and sar_flow benches (``command = "make -s sar_flow"``), on this version of the sources. The run took 58 s.

.. list-table::
   :header-rows: 1
   :widths: 24 16 14 14

   * - Figure
     - Limit
     - slow
     - fast
   * - setup_slack_ns
     - at least 0
     - 14.546
     - 15.290
   * - hold_slack_ns
     - at least 0
     - 0.374
     - 0.129
   * - route_violations
     - at most 0
     - 0
     - 0

The worst setup path runs from reply to the settling count at the slow corner. The worst hold path runs from trial[3] to trial[2] at the fast corner. The routed block holds 164 standard cells with 28 flip-flops, 2593 um^2 of cells in a die of 15656 um^2, and the router reported no antenna violation. The sar_reset bench, run the same way, printed unknown_outputs = 0 over 2697 checks.

Not run
-------

The following were not run: the routed netlist in a gate-level simulation, the controller in an ngspice transient of the whole macro, the KLayout DRC and LVS of the controller's GDS, and the timing at the typical corner. Both corners use the one nominal OpenRCX rule set of the platform rather than separate maximum and minimum RC. Metal density fill is left out of the flow.
