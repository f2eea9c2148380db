running: frequency of the running oscillator at two time steps
.include ../circuit/fbar_osc.spice
.include resonator.inc
.include drive.inc
.include code.inc

* code, step and expected peak arm current from the case
.param code={run_code}
.csparam step={run_step}

xdut vdd 0 en c6 c5 c4 c3 c2 c1 c0 irefp xg xd lo fbar_osc
xres xg xd ma mb 0 fbar_load
ven enr 0 dc {vdd}
ren enr en 200

* motional arm, started through the current of lx; an ic on cx is lost without uic,
* and uic drops the whole operating point
lx ma m1 {lx}
cx m1 m2 {cx}
rs m2 mb {rs}
ikick ma m1 pwl(0 {run_iarm} 1p {run_iarm} 2p 0)

.options method=trap
.save v(xg) v(xd)

.control
set num_threads=1
set filetype=binary
tran $&step 2.5u 0 $&step
write running.raw v(xg) v(xd)
.endc
.end
