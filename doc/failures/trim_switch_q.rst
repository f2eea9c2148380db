Switched unit Q at its limit
============================

Seen
----
With a 1.4 to 1.5 um unit switch, the Q of the switched unit was 30.1 at ss_hot, on the budget of 30.

Cause
-----
The on-resistance of the switch at 1.08 V and 85 C.

Fix
---
1.7 um on two fingers gives a Q of 35.4 to 37.5 at ss_hot, at the cost of about 0.1 fF more residue per unit.
