* bias_mirror

.subckt bias_mirror IREF EN VBP VCP RD VBN VBS VBB VDD VSS

* enable: off pulls vbp and vbl to vdd, vbn and vcp to vss; the iref
* switch is wide enough to pass 20 uA with little drop at ss_cold and 1.08 V
xmei ENB EN VDD VDD sg13_lv_pmos w=0.5u l=0.13u
xmen ENB EN VSS VSS sg13_lv_nmos w=0.3u l=0.13u
xmsw IREF EN VBN VSS sg13_lv_nmos w=24u l=0.13u ng=4
xmpu VBP EN VDD VDD sg13_lv_pmos w=1u l=0.13u
xmpl VBL EN VDD VDD sg13_lv_pmos w=1u l=0.13u
xmpd VBN ENB VSS VSS sg13_lv_nmos w=1u l=0.13u

* reference diode, 20 uA; 16 um so that every copy saturates at 0.18 V or
* less at 85 c, against 0.27 V at 4 um
xmn0 VBN VBN VSS VSS sg13_lv_nmos w=16u l=2u ng=8
* 20 uA out of the load replica, cascoded: it sets the amplifier current
xmn1 NC1 VBN VSS VSS sg13_lv_nmos w=16u l=2u ng=8
* cascode gate on vt, which follows rd, so that the copy and its cascode
* share rd down to 0.44 V at ff and 85 c; 64 um sets nc1 near 0.25 V
xmn1c RD VT NC1 VSS sg13_lv_nmos w=64u l=0.5u ng=32
* 20 uA into the low-density diode
xmn5 VBL VBN VSS VSS sg13_lv_nmos w=16u l=2u ng=8

* load bias: the replica in pierce_amp carries exactly the sink's 20 uA, and
* this loop holds its drain rd at the level of xd through vbp, so the load,
* thirty times the replica, copies it at any vdd
* keeps rd at low impedance for the loop; 5 kohm holds the pole of the wide
* pair's gate on rd above the crossover. carries only the amplifier's offset
* current, below 1 uA
xrv RD VT VSS rppd w=0.5u l=10u
* level of xd: m1 at its own current density
xmt VT VBL VDD VDD sg13_lv_pmos w=16u l=1u ng=4
xmref VT VT VSS VSS sg13_lv_nmos w=2.8u l=0.13u ng=2
* error amplifier, 60 uA for the slew of vbp at enable; the load gates on
* vbp are the dominant pole
* pair of 64 um: its low gate-source voltage leaves the tail 0.24 V
xma NY RD NT VSS sg13_lv_nmos w=64u l=1u ng=16
xmb VBP VT NT VSS sg13_lv_nmos w=64u l=1u ng=16
* three reference diodes
xmtail NT VBN VSS VSS sg13_lv_nmos w=48u l=2u ng=24
xmla NY NY VDD VDD sg13_lv_pmos w=12u l=1u ng=2
xmlb VBP NY VDD VDD sg13_lv_pmos w=12u l=1u ng=2

* cascode gate, ground referred: an m1 replica at its density, 0.2 V across
* the rppd, less one cascode vsg. three load fingers feed it, so its current
* holds with the supply
xmcs NS VBP VDD VDD sg13_lv_pmos w=60u l=1u ng=3
xrcp NS NX VSS rppd w=0.5u l=11u
xmdr NX NX VSS VSS sg13_lv_nmos w=5.6u l=0.13u ng=4
xmcr VCP VCP NS NS sg13_lv_pmos w=2u l=0.13u
* sink of the cascode diode, 18 uA at 0.19 V. a resistor, because no copy of
* vbn saturates at that drain voltage at 85 c, and the diode needs no exact current
xrsk VCP VSS VSS rppd w=0.5u l=20u
xccp VCP VSS cap_cmim w=20u l=20u
* off: vcp low, since at vdd it would forward-bias xmcr's drain into its well
xmcpd VCP ENB VSS VSS sg13_lv_nmos w=1u l=0.13u

* low-density diode: sources with 0.15 V of headroom for the bias outputs
xmp3 VBL VBL VDD VDD sg13_lv_pmos w=16u l=1u ng=4

* follower gate: a diode near the follower's current density plus 65% of the
* supply above it, which holds the follower source, the sink's drain, at 0.22 V
* or more at 1.08 V. a current source from vdd in place of xrbt could not keep
* its own saturation and the sink's together at 1.08 V and 85 c
* switch, on with vbl and so after vbn: a faster vbs lifts fs before the sink
* conducts and kicks pg above 1.5 V through xcp. off while en is low
xmbs NBT VBL VDD VDD sg13_lv_pmos w=16u l=0.13u ng=4
* 28 and 52 um: vbs at 65% of the way up from nbs, about 15 uA at tt
xrbt NBT VBS VSS rppd w=0.5u l=28u
xrbs VBS NBS VSS rppd w=0.5u l=52u
xmn2 NBS NBS VSS VSS sg13_lv_nmos w=1u l=0.13u
xcbs VBS VSS cap_cmim w=10u l=10u
* off: vbs low, so that the follower is off too. the divider's switch leaks
* enough at ff and 85 c to hold vbs near 0.2 V and pass 0.6 uA through the
* follower. 0.15/16 um lets vbs fall slowly, so that fg does not swing below
* ground while xd still rings after disable
xmpv VBS ENB VSS VSS sg13_lv_nmos w=0.15u l=16u

* bank plate bias, about 0.7 V and not tied to vdd
xmp2 VBB VBL VDD VDD sg13_lv_pmos w=16u l=1u ng=4
xrbb VBB NBB VSS rppd w=0.5u l=10u
xmn4 NBB NBB VSS VSS sg13_lv_nmos w=1u l=1u
xcbb VBB VSS cap_cmim w=10u l=10u
.ends bias_mirror
