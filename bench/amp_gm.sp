amp_gm: transconductance of pierce_amp at its ports
.include ../circuit/pierce_amp.spice

vdd vdd 0 {vdd}

* cascode gate: a copy of bias_mirror's generator, an m1 finger's level plus
* 0.2 V less one cascode diode
ics vdd ns dc 60u
xrcp ns nx 0 rppd w=0.5u l=11u
xmdr nx nx 0 0 sg13_lv_nmos w=5.6u l=0.13u ng=4
xmcr vcp vcp ns ns sg13_lv_pmos w=2u l=0.13u
isk vcp 0 dc 20u

* load bias: a bench servo in place of bias_mirror's error amplifier. It sinks
* 20 uA from rd and drives vbp until rd sits at the level of an m1 finger at
* m1's current density, so the load carries thirty times the replica's current
ird rd 0 dc 20u
iref vdd vt dc 20u
xmref vt vt 0 0 sg13_lv_nmos w=2.8u l=0.13u ng=2
eservo servo 0 rd vt 1e4
rservo servo vbp 1meg
cservo vbp 0 1u

xdut xg xd vbp vcp rd vdd 0 pierce_amp

* both ports keep their own dc level behind 1 F; xd sits at ac ground and its
* current is read in vxd, xg is driven
vxd xd xdc dc 0
cxd xdc 0 1
vin drive 0 dc 0 ac 1
cxg drive xg 1

.control
set num_threads=1
op
let xd_v = v(xd)
let rd_v = v(rd)
let vbp_v = v(vbp)
let vcp_v = v(vcp)
let idd_ma = -1000*(i(vdd) + 80u)
echo "xd_v = $&xd_v"
echo "rd_v = $&rd_v"
echo "vbp_v = $&vbp_v"
echo "vcp_v = $&vcp_v"
echo "idd_ma = $&idd_ma"

ac lin 1 100meg 100meg
let gm_ms = real(-i(vxd)/v(xg))*1000
echo "gm_ms = $&gm_ms"

ac lin 1 1.94g 1.94g
let gm_1g94_ms = real(-i(vxd)/v(xg))*1000
echo "gm_1g94_ms = $&gm_1g94_ms"
.endc
.end
