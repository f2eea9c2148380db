* lo_buffer

.subckt lo_buffer IN EN VBN VBS LO VDD VSS

* enable
xmei ENB EN VDD VDD sg13_lv_pmos w=0.5u l=0.13u
xmen ENB EN VSS VSS sg13_lv_nmos w=0.3u l=0.13u

* follower, gate ac-coupled from the drain node and held at vbs
* bottom plate on in, so its parasitic lands on the large drain node
* 54 ff passes 83% of the swing; larger adds supply-dependent load to xd
xcin FG IN cap_cmim w=6u l=6u
* 20 kohm, high-pass corner near 120 mhz
xrfg VBS FG VSS rppd w=0.5u l=40u
* 250 ua at the current density of the vbs diode
xmf VDD FG FS VSS sg13_lv_nmos w=12u l=0.13u ng=6
* 12.5 times the reference diode, same fingers and length; saturated with fs
* at 0.22 V or more
xms FS VBN VSS VSS sg13_lv_nmos w=200u l=2u ng=100

* output pmos bias from a replica
* 20 ua, a copy of the reference diode
xmr PB VBN VSS VSS sg13_lv_nmos w=16u l=2u ng=8
* one finger of the output pmos
xmpd PB PB VDD VDD sg13_lv_pmos w=2u l=0.13u
* holds the output pmos off while en is low
xmpu PB EN VDD VDD sg13_lv_pmos w=0.5u l=0.13u
* 20 kohm keeps the coupled swing off the replica
xrpb PB PG VSS rppd w=0.5u l=40u

* inverter, each gate ac-coupled from the follower
* each passes about 90% of the follower swing to its gate
xcp PG FS cap_cmim w=16u l=16u
xcn NG FS cap_cmim w=14u l=14u
* 13 replica fingers, 210 to 320 ua over the corners
xmp LO PG VDD VDD sg13_lv_pmos w=26u l=0.13u ng=13
* 16 um puts lo near mid-rail at that current
xmn LO NG VSS VSS sg13_lv_nmos w=16u l=0.13u ng=8
* 20 kohm self-bias, loop crossover 150 to 220 mhz, far below the lo
xrfb LO NG VSS rppd w=0.5u l=40u

* holds lo low while en is low
xmoff LO ENB VSS VSS sg13_lv_nmos w=1u l=0.13u
.ends lo_buffer
