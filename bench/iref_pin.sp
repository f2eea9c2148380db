iref_pin: iref pin voltage and current at the operating point, enabled
.include ../circuit/fbar_osc.spice
.include resonator.inc
.include drive.inc
.include code.inc
.param code=0

* zero-volt source between the tester's mirror and the pin, for the pin current
xdut vdd 0 en c6 c5 c4 c3 c2 c1 c0 irefs xg xd lo fbar_osc
vsense irefp irefs dc 0
xres xg xd ma mb 0 fbar_load
ven enr 0 dc {vdd}
ren enr en 200

.control
set num_threads=1
op
let iref_pin_v = v(irefs)
let iref_pin_ua = 1e6*i(vsense)
let iref_headroom_v = v(vdd) - v(irefs)
echo "iref_pin_v = $&iref_pin_v"
echo "iref_pin_ua = $&iref_pin_ua"
echo "iref_headroom_v = $&iref_headroom_v"
.endc
.end
