* bonded fbar, bench model

* butterworth-van dyke values
.param lx=187n cx=37f rs=1.87 c0=0.7p
* bondwires, q 30 at 1.94 ghz
.param lwire=0.5n rwire=0.2
* pad and esd capacitance on each pin
.param cpad=50f

* pads, wires and static capacitance; the motional arm goes between ma and mb
.subckt fbar_load xg xd ma mb vss
xpadg xg vss cparasitic c={cpad}
xpadd xd vss cparasitic c={cpad}
lwg xg wg {lwire}
rwg wg ma {rwire}
lwd xd wd {lwire}
rwd wd mb {rwire}
c0 ma mb {c0}
.ends fbar_load

* motional arm
.subckt fbar_arm ma mb
lx ma m1 {lx}
cx m1 m2 {cx}
rs m2 mb {rs}
.ends fbar_arm
