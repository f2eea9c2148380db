* pierce_amp

.subckt pierce_amp XG XD VBP VDD VSS

* gain device: 7.6 mS at ss_hot, 8.2 mS at tt; 2 um fingers keep gate resistance low
xm1 XD XG VSS VSS sg13_lv_nmos w=40u l=0.13u ng=20

* current-source load: 42 fingers against the diode's 2, 0.8 mA; l = 1 um for output resistance
xm2 XD VBP VDD VDD sg13_lv_pmos w=252u l=1u ng=42

* feedback bias: transmission gate, 60 to 140 kohm, r c1 under 100 ns
xm3 XG VDD XD VSS sg13_lv_nmos w=0.3u l=2u
xm4 XG VSS XD VDD sg13_lv_pmos w=0.3u l=2u

* damping of the pad and bondwire loop near 11 ghz: 120 fF, r near its reactance there
xrdg XG NDG VSS rppd w=2u l=0.6u
xcdg NDG VSS cap_cmim w=9u l=9u
xrdd XD NDD VSS rppd w=2u l=0.6u
xcdd NDD VSS cap_cmim w=9u l=9u

* wiring inside the block, estimated
xcwg XG VSS cparasitic c=6f
xcwd XD VSS cparasitic c=6f
.ends pierce_amp
