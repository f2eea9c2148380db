Disabled current at the hot fast point
======================================

Seen
----
With the bias sinks mended, the disable bench at ff, 85 C and 1.32 V (the crossing fast_hot_high) gave 2.12 uA with EN low, against the 2 uA of disable_current (``make integration``, schematic bias_mirror and lo_buffer). The earlier version gave 0.97 uA at ff, 85 C and 1.08 V.

Cause
-----
An operating point with EN low at that crossing put 0.67 uA through the follower of lo_buffer and its sink. The PMOS switch of the VBS divider leaks about 50 nA, which the divider's lower rppd and diode turn into 0.2 V on VBS, so the follower's gate held it weakly on, and the sink, now 200 um wide, leaks four times more than before. The other wider copies (the error amplifier's tail, the VBL feed and the buffer's replica) add about 0.4 uA between them.

Fix
---
An NMOS of 0.15 x 16 um pulls VBS to VSS while EN is low. A 1 um switch pulled it down within nanoseconds, so the follower's gate, AC-coupled from XD, swung below ground while the resonator still rang after disable, and disable_device_voltage reached 1.57 V at ff_cold (disable bench at the four corners). The long device lets VBS fall over hundreds of nanoseconds instead. The disable bench now gives 1.52 uA at fast_hot_high and 1.29 uA at fast_hot_low, with 1.41 V at most after disable over the crossings (doc/crossings.rst, section Mended bias).
