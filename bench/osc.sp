osc: whole macro from enable
.include ../circuit/fbar_osc.spice
.include resonator.inc
.include drive.inc
.include code.inc

* worst code for start-up: the most capacitance and the highest gm_crit
.param code=127

* enable edge through a source resistance
ven enr 0 pwl(0 0 10n 0 10.1n {vdd})
ren enr en 200

* iref pin current, counted in the supply current
viref irefp irefm dc 0

xdut vdd 0 en c6 c5 c4 c3 c2 c1 c0 irefm xg xd lo fbar_osc
xres xg xd ma mb 0 fbar_load
xarm ma mb fbar_arm

.options method=trap
.save v(en) v(xg) v(xd) v(lo) i(vdd) i(viref) v(vdd)
.save v(xdut.vbp) v(xdut.vbb) v(xdut.xbank.gw) v(xdut.vcp) v(xdut.xamp.nl)
.save v(xdut.xbank.pg0) v(xdut.xbank.pg6) v(xdut.xbank.pd0) v(xdut.xbank.pd6)
.save v(xdut.xbank.w0) v(xdut.xbank.w6)
.save v(xdut.xbuf.fg) v(xdut.xbuf.fs) v(xdut.xbuf.pg) v(xdut.xbuf.ng)

.control
set num_threads=1
set filetype=binary
tran 5p 2.5u 0 5p

* steady supply current, bias, buffer and the iref branch included
meas tran idd avg i(vdd) from=2u to=2.5u
meas tran ipin avg i(viref) from=2u to=2.5u
let idd_ma = (ipin - idd)*1000
let iref_ua = ipin*1e6
echo "idd_ma = $&idd_ma"
echo "iref_ua = $&iref_ua"

* largest voltage across a terminal pair of any sg13_lv device on a swinging node
let v0 = v(vdd)
let pair = abs(v(xd) - v(xg))
let vmax = vecmax(pair)
foreach node v(xg) v(xd) v(lo) v(xdut.vcp) v(xdut.xamp.nl) v(xdut.xbank.pg0) v(xdut.xbank.pg6) v(xdut.xbank.pd0) v(xdut.xbank.pd6) v(xdut.xbuf.fg) v(xdut.xbuf.fs) v(xdut.xbuf.pg) v(xdut.xbuf.ng)
  let low = vecmax(abs($node))
  let high = vecmax(abs(v0 - $node))
  if low > vmax
    let vmax = low
  end
  if high > vmax
    let vmax = high
  end
end
foreach pair v(xdut.xamp.nl)-v(xdut.vbp) v(xd)-v(xdut.vcp) v(xd)-v(xdut.xamp.nl)
  let across = vecmax(abs($pair))
  if across > vmax
    let vmax = across
  end
end
let across = vecmax(abs(v(xdut.xbank.pg0) - v(xdut.xbank.w0)))
if across > vmax
  let vmax = across
end
let across = vecmax(abs(v(xdut.xbank.pg6) - v(xdut.xbank.w6)))
if across > vmax
  let vmax = across
end
let across = vecmax(abs(v(xdut.xbank.pd0) - v(xdut.xbank.w0)))
if across > vmax
  let vmax = across
end
let across = vecmax(abs(v(xdut.xbank.pd6) - v(xdut.xbank.w6)))
if across > vmax
  let vmax = across
end
let across = vecmax(abs(v(xdut.xbank.pg0) - v(xdut.vbb)))
if across > vmax
  let vmax = across
end
let across = vecmax(abs(v(xdut.xbank.pd6) - v(xdut.vbb)))
if across > vmax
  let vmax = across
end
let across = vecmax(abs(v(xdut.xbuf.fg) - v(xdut.xbuf.fs)))
if across > vmax
  let vmax = across
end
let across = vecmax(abs(v(xdut.xbuf.pg) - v(lo)))
if across > vmax
  let vmax = across
end
let across = vecmax(abs(v(xdut.xbuf.ng) - v(lo)))
if across > vmax
  let vmax = across
end
echo "vmax_lv_v = $&vmax"

write osc.raw v(en) v(xg) v(xd) v(lo) i(vdd) i(viref)
.endc
.end
