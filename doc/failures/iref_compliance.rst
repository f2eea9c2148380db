IREF pin above the tester's compliance
======================================

Seen
----
With IREF fed from the PMOS mirror on the tester's supply, the pushing bench gave 421 ppm at ss_cold, against 97.5 ppm with the earlier ideal source (schematic). At the operating point at ss_cold and 1.08 V the IREF pin sat at 0.97 V with VBN at 0.48 V, and the mirror delivered about 14 uA. At 1.32 V the pin fell to 0.53 V and the full 20 uA flowed, so the whole bias followed VDD (0.92 mA at 1.08 V, 1.40 mA at 1.32 V).

Cause
-----
The enable switch xmsw of bias_mirror stands in series between the pin and the reference diode. At ss_cold its gate is at VDD and its source at VBN, about 0.6 V of gate drive against a threshold near 0.5 V, so it needs about 0.5 V across it to pass 20 uA. A tester source on a 1.08 V supply has no such headroom.

Fix
---
xmsw is now 24 um on four fingers. At ss_cold and 1.08 V the pin sits at 0.60 V and the full 20 uA flows, and pushing at ss_cold returned to 87 ppm on the circuit of that time (schematic, pushing bench).
