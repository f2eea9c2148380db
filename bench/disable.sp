disable: whole macro enabled, ringing, then disabled
.include ../circuit/fbar_osc.spice
.include resonator.inc
.include drive.inc
.include code.inc

* code 0 swings most: the least capacitance on xg and xd, and every off plate
* riding on the pads at vbb
.param code=0

* enable, resonator charge, disable
.param ton=5n tring=80n toff=330n

* enable pulse through a source resistance
ven enr 0 pwl(0 0 {ton} 0 {ton+0.1n} {vdd} {toff} {vdd} {toff+0.1n} 0)
ren enr en 200

xdut vdd 0 en c6 c5 c4 c3 c2 c1 c0 irefp xg xd lo fbar_osc
xres xg xd ma mb 0 fbar_load

* motional arm, brought to about its steady amplitude once the bias is up, so
* the run skips the 1 to 2 us of start-up. .ic can't charge cx, because lx and
* rs tie its plates to the pads in the operating point, and a step in series
* would leave c0 charged. eight cycles of 1 V, ended by a second source in
* antiphase, put about 25 V on cx and leave no dc behind.
.param burst=1 cycles=8 fburst=1.945g
lx ma m1 {lx}
cx m1 m2 {cx}
vburst m2 m3 sin(0 {burst} {fburst} {tring})
vhalt m3 m4 sin(0 {-burst} {fburst} {tring+cycles/fburst})
rs m4 mb {rs}

.options method=trap
.save v(en) v(lo) v(vdd) i(vdd) v(m1) v(m2) v(xg) v(xd) v(irefp)
.save v(xdut.vbp) v(xdut.vbn) v(xdut.vbs) v(xdut.vbb) v(xdut.vcp) v(xdut.xamp.nl)
.save v(xdut.xbank.pg0) v(xdut.xbank.pg6) v(xdut.xbank.pd0) v(xdut.xbank.pd6)
.save v(xdut.xbank.w0) v(xdut.xbank.w6)
.save v(xdut.xbuf.fg) v(xdut.xbuf.fs) v(xdut.xbuf.pg) v(xdut.xbuf.ng)

.control
set num_threads=1
set filetype=binary
tran 5p 500n 0 5p
write disable.raw v(en) v(xg) v(xd) v(lo) v(xdut.vbp) v(xdut.vbn)

* edges of en
let supply = v(vdd)[0]
let half = 0.5*supply
meas tran t_on_s when v(en)=$&half rise=1
meas tran t_off_s when v(en)=$&half fall=1
let enabled = time lt t_off_s
let disabled = 1 - enabled

* resonator amplitude before disable, against the 25 V given
let cx_volts = v(m1) - v(m2)
let settled_from = t_off_s - 20n
meas tran cx_high max cx_volts from=$&settled_from to=$&t_off_s
meas tran cx_low min cx_volts from=$&settled_from to=$&t_off_s
let cx_amp_v = 0.5*(cx_high - cx_low)
echo "cx_amp_v = $&cx_amp_v"

* lo low for good
let level = 0.1*supply
let lo_high = (v(lo) gt level)*disabled
let t_last_high = vecmax(time*lo_high)
if t_last_high < t_off_s
  let t_last_high = t_off_s
end
let t_lo_low_ns = 1e9*(t_last_high - t_off_s)
echo "t_lo_low_ns = $&t_lo_low_ns"

* voltage across sg13_lv terminal pairs: swinging and bias nodes against
* both rails, then pairs inside the blocks
let v0 = v(vdd)
let vmax_enable_v = 0
let vmax_disable_v = 0
foreach node xg xd lo irefp xdut.vbp xdut.vbn xdut.vbs xdut.vbb xdut.vcp xdut.xamp.nl xdut.xbank.pg0 xdut.xbank.pg6 xdut.xbank.pd0 xdut.xbank.pd6 xdut.xbuf.fg xdut.xbuf.fs xdut.xbuf.pg xdut.xbuf.ng
  let low = abs(v($node))
  let high = abs(v0 - v($node))
  foreach stress low high
    let on = vecmax($stress*enabled)
    let off = vecmax($stress*disabled)
    if on > vmax_enable_v
      let vmax_enable_v = on
      set worst_enable = "$node $stress"
    end
    if off > vmax_disable_v
      let vmax_disable_v = off
      set worst_disable = "$node $stress"
    end
  end
end
let xd_xg = abs(v(xd) - v(xg))
let nl_vbp = abs(v(xdut.xamp.nl) - v(xdut.vbp))
let xd_vcp = abs(v(xd) - v(xdut.vcp))
let xd_nl = abs(v(xd) - v(xdut.xamp.nl))
let pg0_w0 = abs(v(xdut.xbank.pg0) - v(xdut.xbank.w0))
let pg6_w6 = abs(v(xdut.xbank.pg6) - v(xdut.xbank.w6))
let pd0_w0 = abs(v(xdut.xbank.pd0) - v(xdut.xbank.w0))
let pd6_w6 = abs(v(xdut.xbank.pd6) - v(xdut.xbank.w6))
let pg0_vbb = abs(v(xdut.xbank.pg0) - v(xdut.vbb))
let pd6_vbb = abs(v(xdut.xbank.pd6) - v(xdut.vbb))
let fg_fs = abs(v(xdut.xbuf.fg) - v(xdut.xbuf.fs))
let pg_lo = abs(v(xdut.xbuf.pg) - v(lo))
let ng_lo = abs(v(xdut.xbuf.ng) - v(lo))
foreach stress xd_xg nl_vbp xd_vcp xd_nl pg0_w0 pg6_w6 pd0_w0 pd6_w6 pg0_vbb pd6_vbb fg_fs pg_lo ng_lo
  let on = vecmax($stress*enabled)
  let off = vecmax($stress*disabled)
  if on > vmax_enable_v
    let vmax_enable_v = on
    set worst_enable = "$stress"
  end
  if off > vmax_disable_v
    let vmax_disable_v = off
    set worst_disable = "$stress"
  end
end
echo "vmax_enable_v = $&vmax_enable_v"
echo "vmax_disable_v = $&vmax_disable_v"
echo "largest while enabled: $worst_enable"
echo "largest once disabled: $worst_disable"

* supply current of the macro left off, lo load and iref source apart. the
* ring-down puts about 100 uA of carrier current on vdd, so its mean over the
* end of the run above wanders by half a microampere. a second, quiet run
* with en held low gives the leakage.
alterparam ton=10u
alterparam toff=20u
alterparam burst=0
reset
tran 1n 2u 0 1n
meas tran idd_off avg i(vdd) from=1u to=2u
let idd_off_ua = -1e6*idd_off
echo "idd_off_ua = $&idd_off_ua"
.endc
.end
