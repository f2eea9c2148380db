LO swing of the first buffer
============================

Seen
----
The first lo_buffer gave 0.21 V peak-to-peak at LO at tt. A self-biased inverter sized up to 20 um and 30 um then gave 0.35 V at ss_cold, below the 0.4 V of the specification.

Cause
-----
At the trip point with l = 0.13 um both inverter devices carry only about 15 uA/um, and at 1.08 V and -40 C both run in weak inversion, so the inverter drew about 20 uA.

Fix
---
The inverter's two gates are coupled separately from the follower. The PMOS gate is held at a one-finger replica that carries 20 uA from VBN, so the inverter current follows IREF, and the NMOS gate is self-biased from LO through rppd. LO now swings 0.91 V at ss_cold and 0.81 V at ss_hot (buffer_start bench, schematic).
