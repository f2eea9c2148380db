Bank wiring that does not scale with the bit
============================================

Seen
----
The first drawn trim_bank was monotonic only by a narrow margin and gave three reversals of the bank capacitance (bank_cap bench, extracted, tt). The extracted netlist held 12 fF between the plates of bits 1 and 2 and 16 fF between bits 2 and 3, and about 100 fF more on XG at code 0 than the schematic. With the macro on the extracted bank, the trim bench at tt gave a range of 2089 ppm and a largest step of 61 to 82 ppm over the drafts, against 2896 ppm and 26.7 ppm on the schematic.

Cause
-----
Every bit's plate net has a fixed part that does not grow with its units: the line from its units to the edge of the array, its bus beside the array and the stub to its weak hold. For the small bits this part is several times the unit's own plate capacitance, so their units switch less than those of the MSB, and the 63 to 64 step comes out several LSB too large. Plate lines of different bits laid side by side at minimum space also couple, so a bit's weight depends on which other bits are on. A TopMetal1 sheet over the whole half put XG over every line of the array.

Fix
---

Each unit is now a whole cell on a plate of its own, with its own switch and weak hold finger (tools/gen_trim_bank.py), so no plate wiring is shared within a bit and every unit's plate is drawn the same. This alone met the step (25.9 ppm at tt) but left the range at 2281 ppm at ff_cold, because the plate edges still coupled 0.37 fF per unit to ground. A Metal4 sheet on the half's top plate under each row's plates turns most of that into capacitance to the top plate, which adds to the unit instead of to its off residue. Rows drawn for their own number of lines then gave the small bits, in the taller middle rows, 0.06 fF more to ground per unit than bit 6, and the step rose to 31.8 ppm. Every row is now drawn for four lines. Unit cells without the dummy ring gave 30.1 ppm at tt against 25.9 ppm with it, so the ring stays.

Each row below is one run of ``signoff sim signoff/fbar_osc.toml trim --corner CORNER --samples 0`` with the amplifier and bias of main at 94a1ba8.

.. list-table:: Trim bench, trim_bank extracted, the rest schematic
   :header-rows: 1
   :widths: 40 12 16 16

   * - Layout
     - Corner
     - range_ppm
     - step_max_ppm
   * - first layout, shared plates
     - tt
     - 2050.4
     - 72.7
   * - the same
     - ff_cold
     - 1944.6
     - 71.4
   * - unit cells
     - ff_cold
     - 2280.6
     - 24.8
   * - unit cells, Metal4 sheet, rows by their own lines
     - tt
     - 2767.4
     - 31.8
   * - unit cells, Metal4 sheet, every row for four lines
     - tt
     - 2690.6
     - 28.3
   * - the same
     - ff_cold
     - 2611.2
     - 27.4
   * - the same
     - ss_cold
     - 2821.6
     - 29.8
