* bias_mirror

.subckt bias_mirror IREF EN VBP VBN VBS VBB VDD VSS

* enable: off pulls vbp and vbl to vdd, vbn and vcn to vss
xmei ENB EN VDD VDD sg13_lv_pmos w=0.5u l=0.13u
xmen ENB EN VSS VSS sg13_lv_nmos w=0.3u l=0.13u
xmsw IREF EN VBN VSS sg13_lv_nmos w=4u l=0.13u
xmpu VBP EN VDD VDD sg13_lv_pmos w=1u l=0.13u
xmpl VBL EN VDD VDD sg13_lv_pmos w=1u l=0.13u
xmpd VBN ENB VSS VSS sg13_lv_nmos w=1u l=0.13u
xmpc VCN ENB VSS VSS sg13_lv_nmos w=1u l=0.13u

* reference diode, 20 uA
xmn0 VBN VBN VSS VSS sg13_lv_nmos w=4u l=2u ng=2
* 40 uA into the load diode, cascoded: the load current must not follow vdd
xmn1 NC1 VBN VSS VSS sg13_lv_nmos w=8u l=2u ng=4
xmn1c VBP VCN NC1 VSS sg13_lv_nmos w=8u l=0.5u ng=4
* 20 uA into the low-density diode
xmn5 VBL VBN VSS VSS sg13_lv_nmos w=4u l=2u ng=2

* load diode, two 6 um fingers as in the amplifier load
xmp0 VBP VBP VDD VDD sg13_lv_pmos w=12u l=1u ng=2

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
