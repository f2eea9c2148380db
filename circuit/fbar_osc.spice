* fbar_osc top level

.subckt fbar_osc VDD VSS EN CODE6 CODE5 CODE4 CODE3 CODE2 CODE1 CODE0 IREF XG XD LO
xbias IREF EN VBP VCP RD VBN VBS VBB VDD VSS bias_mirror
xamp XGA XDA VBP VCP RD VDD VSS pierce_amp
xbank XGB XDB CODE6 CODE5 CODE4 CODE3 CODE2 CODE1 CODE0 VBB VDD VSS trim_bank
xbuf XDF EN VBN VBS LO VDD VSS lo_buffer

* pad to amplifier and bank, estimated wires
xrwpg XG XGA Rparasitic r=0.3
xrwpd XD XDA Rparasitic r=0.3
xrwbg XGA XGB Rparasitic r=0.2
xrwbd XDA XDB Rparasitic r=0.2
xrwf XDA XDF Rparasitic r=0.5
xcpg XG VSS cparasitic c=8f
xcpd XD VSS cparasitic c=8f
xcbg XGB VSS cparasitic c=6f
xcbd XDB VSS cparasitic c=6f
xcgd XGA XDA cparasitic c=2f
xcf XDF VSS cparasitic c=3f

* bias lines
xcvbp VBP VSS cparasitic c=10f
xcvcp VCP VSS cparasitic c=10f
xcrd RD VSS cparasitic c=10f
xcvbn VBN VSS cparasitic c=15f
xcvbs VBS VSS cparasitic c=15f
xcvbb VBB VSS cparasitic c=20f
.ends fbar_osc
