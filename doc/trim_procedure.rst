Production trim
===============

Each part is trimmed once on the tester, at 25 C and 1.2 V, by the trim controller trim_sar (doc/trim_controller.rst), which the tester clocks at 50 MHz. The controller sets the seven bits of CODE from the MSB down and asks the tester for one verdict per bit. The tester counts the oscillator, answers fast or slow against a fixed threshold, and fuses the code that the controller latches. The whole trim takes about 7 ms.

The count is taken on the receiver's test pin, never on the macro. A 1 pF pad and probe is about 82 ohm at 1.94 GHz, which lo_buffer cannot drive, and a probe on XG or XD pulls the frequency by about 5.5 ppm per fF (XD at code 0, from the two-port split of the first circuit on the schematic at tt, failure note on supply pushing). The receiver therefore places a frequency divider on LO, inside LO's 100 fF of load, and brings its output to a test pin. The division N must be a power of two no greater than 64.

Constants
---------

.. list-table::
   :header-rows: 1
   :widths: 34 20 44

   * - Quantity
     - Value
     - Note
   * - target frequency T
     - 1944.60 MHz
     - the receiver's LO, running frequency
   * - nominal step s
     - 17.9 ppm
     - mean running step at tt, 2271.9 ppm over 127 steps
   * - verdict threshold
     - T (1 - s/2) = 1944.5826 MHz
     - fast above it
   * - counting gate
     - 1 ms
     - one per verdict
   * - time-stamp resolution
     - 100 ps or finer
     - 0.1 ppm over the gate
   * - timebase accuracy
     - within 1 ppm
     - adds directly to the trimmed error
   * - settling wait after a code change
     - 256 clocks, 5.12 us
     - counted by the controller
   * - final acceptance
     - within 25 ppm of T
     - 30 ppm less the timebase and a margin for the count

Steps
-----

1. Hold the part at 25 C, apply 1.2 V, take IREF from the receiver's own reference, the one that the part runs from in the field, not from a separate 20 uA source of the tester's, and raise EN. The frequency follows IREF through the amplifier's gm, so the trim holds only on the reference that it was made on, and that reference must hold its value over the supply range (datasheet, section Integration). Wait at least 5 us, against the 2 us start-up limit.
2. Start the tester's 50 MHz clock on the controller, pull rst_n low for at least two clocks and release it, then raise start and hold it until ask rises.
3. Each time ask rises, count the test pin by reciprocal timing. Open a 1 ms gate, time-stamp the first and the last rising edge of the pin inside it, and count the pin periods n between them. The counted frequency is n N / (t_last - t_first). A plain count of pin edges in the gate would resolve only 0.51 N ppm (33 ppm at N = 64), more than the step, so the two time stamps are required.
4. Answer fast when the counted frequency is above the threshold, slow otherwise, by a one-clock strobe on reply with the verdict on fast. Answer only while ask is high, and only once. The controller ignores any other strobe, but a tester that strobes early has taken its count during the settling wait.
5. After the seventh verdict the controller raises done and holds the code. Read CODE, count the pin once more over a 1 ms gate at that code, and check it against the final acceptance window.
6. Fuse the code into the receiver's fuse latch, which then drives CODE in the field. Lower EN.

The controller waits 256 clocks after every code change before it asks. Switching a bit moves its bottom plates between VSS and VBB and steps XG and XD, and the frequency takes hundreds of nanoseconds to recover (562 ns to within 1 ppm in the code_change run, code 0 to 64 at tt, where the oscillation did not stop), so a count that overlaps the recovery reads wrong (design review finding 6). The tester must not open its gate before ask rises.

Because the threshold lies half a nominal step below the target, the search ends on the last code above the threshold rather than the last code above the target. Where the local step is close to the nominal one, that is the code nearest the target, and the trimmed error is about half a step, 9.9 to 15.0 ppm in the model's runs over the corners (doc/model.rst, section Figures). Where the local step differs, that code can be one step from the nearest. In sar_bench at tt on the model (clean-clone CI run of 4dd98d8) the reference was not the nearest code for 3 of the 41 resonators, the worst at +10.90 ppm where the nearest code gives -9.15 ppm, and the resolution of the count left 5 resonators one code from the reference, with a worst trimmed error of 10.52 ppm (Trim controller, section Verification).

Parts out of range
------------------

The trim range covers resonators within about 800 ppm of nominal at every process corner at 25 C, against the specified spread of 500 ppm. A part whose resonator lies outside it ends at code 0 (still slow at the least capacitance) or code 127 (still fast at the most) and fails the final acceptance window. Such a part is rejected and binned by the sign of its error, which tells a resonator that is high from one that is low, and is never fused.

Verification
------------

sar_bench models this procedure around the real-number model with the divider at N = 64, with the gate and the time-stamp step both scaled down twenty times (5 us at 0.5 ps), which keeps the quantization of the count at 0.1 ppm, and with the timebase off by 1 ppm either way. It includes testers that answer late, early and twice. Each resonator's final code is checked against the code that this threshold gives on the model's running frequency at every code, and may differ from it only where the count cannot tell the two apart, within 1.2 ppm (Trim controller, section Verification). In the CI run it trims every one of its 41 resonators within the limit at the typical corner, and the model bench trims the same spread at tt, ss_hot and ff_cold at 25 C and 1.2 V (after_trim). In sar_bench at tt in the clean-clone CI run of 4dd98d8 every final code was accepted, and a tester with the half-step offset reversed or left out failed 37 and 20 of the 41 resonators (the planted faults of that run). The tester program itself, the fuse latch and the receiver's divider are outside this project and were not simulated.
