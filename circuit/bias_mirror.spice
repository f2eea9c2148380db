* bias_mirror

.subckt bias_mirror IREF EN VBP VCP RD VBN VBS VBB VDD VSS

* enable: off pulls vbp and vbl to vdd, vbn, vcn and vcp to vss; the iref
* switch is wide enough to pass 20 uA with little drop at ss_cold and 1.08 V
xmei ENB EN VDD VDD sg13_lv_pmos w=0.5u l=0.13u
xmen ENB EN VSS VSS sg13_lv_nmos w=0.3u l=0.13u
xmsw IREF EN VBN VSS sg13_lv_nmos w=24u l=0.13u ng=4
xmpu VBP EN VDD VDD sg13_lv_pmos w=1u l=0.13u
xmpl VBL EN VDD VDD sg13_lv_pmos w=1u l=0.13u
xmpd VBN ENB VSS VSS sg13_lv_nmos w=1u l=0.13u
xmpc VCN ENB VSS VSS sg13_lv_nmos w=1u l=0.13u

* reference diode, 20 uA
xmn0 VBN VBN VSS VSS sg13_lv_nmos w=4u l=2u ng=2
* 20 uA out of the load replica, cascoded: it sets the amplifier current
xmn1 NC1 VBN VSS VSS sg13_lv_nmos w=4u l=2u ng=2
xmn1c RD VCN NC1 VSS sg13_lv_nmos w=4u l=0.5u ng=2
* 20 uA into the low-density diode
xmn5 VBL VBN VSS VSS sg13_lv_nmos w=4u l=2u ng=2

* load bias: the replica in pierce_amp carries exactly the sink's 20 uA, and
* this loop holds its drain rd at the level of xd through vbp, so the load,
* thirty times the replica, copies it at any vdd
* keeps rd at low impedance for the loop; carries only the amplifier's
* offset current, about 0.2 uA
xrv RD VT VSS rppd w=0.5u l=20u
* level of xd: m1 at its own current density
xmt VT VBL VDD VDD sg13_lv_pmos w=16u l=1u ng=4
xmref VT VT VSS VSS sg13_lv_nmos w=2.8u l=0.13u ng=2
* error amplifier, 60 uA for the slew of vbp at enable; the load gates on
* vbp are the dominant pole
xma NY RD NT VSS sg13_lv_nmos w=16u l=1u ng=4
xmb VBP VT NT VSS sg13_lv_nmos w=16u l=1u ng=4
xmtail NT VBN VSS VSS sg13_lv_nmos w=12u l=2u ng=6
xmla NY NY VDD VDD sg13_lv_pmos w=12u l=1u ng=2
xmlb VBP NY VDD VDD sg13_lv_pmos w=12u l=1u ng=2

* cascode gate, ground referred: an m1 replica at its density, 0.2 V across
* the rppd, less one cascode vsg. three load fingers feed it, so its current
* holds with the supply
xmcs NS VBP VDD VDD sg13_lv_pmos w=60u l=1u ng=3
xrcp NS NX VSS rppd w=0.5u l=11u
xmdr NX NX VSS VSS sg13_lv_nmos w=5.6u l=0.13u ng=4
xmcr VCP VCP NS NS sg13_lv_pmos w=2u l=0.13u
xmsk VCP VBN VSS VSS sg13_lv_nmos w=4u l=2u ng=2
xccp VCP VSS cap_cmim w=20u l=20u
* off: vcp low, since at vdd it would forward-bias xmcr's drain into its well
xmcpd VCP ENB VSS VSS sg13_lv_nmos w=1u l=0.13u

* low-density diode: sources with 0.15 V of headroom for the bias outputs
xmp3 VBL VBL VDD VDD sg13_lv_pmos w=16u l=1u ng=4

* follower gate: diode at the follower's current density plus 0.3 V
xmp1 VBS VBL VDD VDD sg13_lv_pmos w=16u l=1u ng=4
xrbs VBS NBS VSS rppd w=0.5u l=18u
xmn2 NBS NBS VSS VSS sg13_lv_nmos w=1u l=0.13u
xcbs VBS VSS cap_cmim w=10u l=10u

* cascode gate, about 0.25 V above the mirror gate
xmp4 VCN VBL VDD VDD sg13_lv_pmos w=16u l=1u ng=4
xmn6 VCN VCN VSS VSS sg13_lv_nmos w=1u l=2u
xcn VCN VSS cap_cmim w=5u l=5u

* bank plate bias, about 0.7 V and not tied to vdd
xmp2 VBB VBL VDD VDD sg13_lv_pmos w=16u l=1u ng=4
xrbb VBB NBB VSS rppd w=0.5u l=10u
xmn4 NBB NBB VSS VSS sg13_lv_nmos w=1u l=1u
xcbb VBB VSS cap_cmim w=10u l=10u
.ends bias_mirror
