* pierce_amp

.subckt pierce_amp XG XD VBP VCP RD VDD VSS

* gain device: 7.7 mS at ss_hot from 0.55 to 0.60 mA; wide so that xd sits low and
* leaves the load stack its headroom at 1.08 V; 2 um fingers for gate resistance
xm1 XD XG VSS VSS sg13_lv_nmos w=80u l=0.13u ng=40

* load: 30 fingers of 20 um against the replica's one at 18 to 20 uA
xm2 NL VBP VDD VDD sg13_lv_pmos w=600u l=1u ng=30
* cascode with a ground-referred gate and its own well on nl, so that its
* capacitance at xd does not move with vdd; the long load takes the supply step
xm2c XD VCP NL NL sg13_lv_pmos w=60u l=0.13u ng=15

* replica of one load finger and its cascode, a thirtieth of the stack, beside
* it for matching; bias_mirror sinks 20 uA from rd and holds rd at the level of xd
xmr NR VBP VDD VDD sg13_lv_pmos w=20u l=1u
xmrc RD VCP NR NR sg13_lv_pmos w=2u l=0.13u

* feedback bias: transmission gate, 22 to 138 kohm over the corners
xm3 XG VDD XD VSS sg13_lv_nmos w=0.3u l=2u
xm4 XG VSS XD VDD sg13_lv_pmos w=0.3u l=2u

* damping of the pad and bondwire loop near 11 ghz: 120 fF, r near its reactance there
xrdg XG NDG VSS rppd w=2u l=0.6u
xcdg NDG VSS cap_cmim w=9u l=9u
xrdd XD NDD VSS rppd w=2u l=0.6u
xcdd NDD VSS cap_cmim w=9u l=9u

.ends pierce_amp
