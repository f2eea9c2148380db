Bias sinks out of saturation
============================

Seen
----
The headroom bench put the error amplifier's tail (xmtail), the VCP sink (xmsk) and the follower sink of lo_buffer (xms) below their saturation voltage, by as much as 86 mV at ss_hot, and the cascode xmn1c 89 mV below at ff, 85 C and 1.08 V (schematic).

Cause
-----
Every NMOS copy shared the density of the 4 um reference diode, which saturates at 0.27 V at 85 C. The tail and the VCP sink sat near 0.19 V, and the follower source near 0.2 V. Under RD, which falls to 0.44 V at ff and 85 C, the copy and its cascode needed 0.46 V. A lower density alone could not help the VCP sink, since no copy saturates below about 0.14 V at 85 C. The follower sink and the PMOS source of VBS shared 0.45 V at 1.08 V and 85 C, too little for both once the rppd's spread between its corners was counted.

Fix
---
The reference diode and its copies are four times wider (16 um at 20 uA) and saturate at 0.18 V at 85 C. The error amplifier's pair is 64 um wide, which lifts the tail to 0.24 V, and 5 kohm from RD to VT keeps the phase margin. The cascode xmn1c is 64 um at l = 0.5 um with its gate on VT, which follows RD. The VCP sink is an rppd, and VBS is a diode plus 65% of the supply above it, a ratio of two rppd. The smallest margin is now 63 mV, at ff, 85 C and 1.08 V (headroom bench, schematic).
