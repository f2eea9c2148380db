code_change: whole macro, code 0 to 64 while running
.include ../circuit/fbar_osc.spice
.include resonator.inc
.include drive.inc

* enable edge through a source resistance
ven enr 0 pwl(0 0 10n 0 10.1n {vdd})
ren enr en 200

* code 0, then the msb set once the oscillation has settled
.param tcode=2u
vc6 c6r 0 pwl(0 0 {tcode} 0 {tcode+100p} {vdd})
vc5 c5r 0 dc 0
vc4 c4r 0 dc 0
vc3 c3r 0 dc 0
vc2 c2r 0 dc 0
vc1 c1r 0 dc 0
vc0 c0r 0 dc 0
rc6 c6r c6 1k
rc5 c5r c5 1k
rc4 c4r c4 1k
rc3 c3r c3 1k
rc2 c2r c2 1k
rc1 c1r c1 1k
rc0 c0r c0 1k

xdut vdd 0 en c6 c5 c4 c3 c2 c1 c0 irefp xg xd lo fbar_osc
xres xg xd ma mb 0 fbar_load
xarm ma mb fbar_arm

.options method=trap
.save v(en) v(xg) v(xd) v(lo) v(c6)

.control
set num_threads=1
set filetype=binary
tran 5p 5.5u 0 5p
write code_change.raw v(en) v(xg) v(xd) v(lo) v(c6)
.endc
.end
