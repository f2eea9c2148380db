buffer_start: lo_buffer from enable, driven from the oscillator drain node
.include ../circuit/fbar_osc.spice
.include drive.inc

* drain node: 500 ohm behind 0.7 pF, source scaled for 0.3 V at the unloaded node
.param fosc=1.94g vxd=0.62 ampxd=0.3 rxd=500 cxd=0.7p
.param ampsrc={ampxd*sqrt(1+(6.283185307*fosc*rxd*cxd)**2)}
vxd xds 0 dc {vxd} sin({vxd} {ampsrc} {fosc})
rxd xds xd {rxd}
cxd xd 0 {cxd}

* enable edge through a source resistance
ven enr 0 pwl(0 0 10n 0 10.1n {vdd})
ren enr en 200

* the buffer on its own supply, so its current is read alone
vbuf vddb 0 {vdd}
xbias irefp en vbp vcp rd vbn vbs vbb vdd 0 bias_mirror
xbuf xd en vbn vbs lo vddb 0 lo_buffer

.options method=trap
.save v(en) v(lo) i(vbuf)

.control
set num_threads=1
let tstop = 160n
tran 5p $&tstop 0 5p

* final swing over the last 20 ns
let tfinal = tstop - 20n
meas tran lo_high_v max v(lo) from=$&tfinal to=$&tstop
meas tran lo_low_v min v(lo) from=$&tfinal to=$&tstop
meas tran ibuf_a avg i(vbuf) from=$&tfinal to=$&tstop
let out_pp_buffer_v = lo_high_v - lo_low_v
let idd_buffer_ma = -1000*ibuf_a

* lo rises from ground to mid-rail at enable and its swing then grows
* monotonically, so the swing is within 10% of final once lo, after reaching
* mid-rail, has come within 5% of the final swing of both final extremes
let level_high = lo_high_v - 0.05*out_pp_buffer_v
let level_low = lo_low_v + 0.05*out_pp_buffer_v
let level_mid = 0.5*(lo_high_v + lo_low_v)
let level_en = 0.5*v(en)[length(v(en))-1]
meas tran t_en_s when v(en)=$&level_en rise=1
meas tran t_mid_s when v(lo)=$&level_mid rise=1
meas tran t_high_s when v(lo)=$&level_high rise=1 td=$&t_mid_s
meas tran t_low_s when v(lo)=$&level_low fall=1 td=$&t_mid_s
let t_settle_ns = 1e9*(max(t_high_s, t_low_s) - t_en_s)

echo "out_pp_buffer_v = $&out_pp_buffer_v"
echo "idd_buffer_ma = $&idd_buffer_ma"
echo "t_settle_ns = $&t_settle_ns"
.endc
.end
