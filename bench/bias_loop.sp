bias_loop: load-bias loop of bias_mirror and the replica in pierce_amp
.include ../circuit/fbar_osc.spice
.include drive.inc

* enable edge through its source resistance
ven enr 0 dc {vdd} pwl(0 0 10n 0 10.1n {vdd})
ren enr en 200

xbias irefp en vbp vcp rdb vbn vbs vbb vdd 0 bias_mirror

* amplifier on its own supply, so that its current is read alone
vamp vdda 0 {vdd}
xamp xg xd vbp vcp rda vdda 0 pierce_amp
* c1 and c2 of the bank at mid-code
cxg xg 0 0.7p
cxd xd 0 0.7p

* loop opened at rd by current injection. the replica's cascode output on the
* rda side is far higher in impedance than the 5 kohm to vt on the rdb side,
* so the current return ratio alone is the loop gain
vbreak rda rdb dc 0 ac 0
iinject 0 rdb dc 0 ac 0

.options method=trap

.control
set num_threads=1

* start-up: amplifier current within 1% of its final value for good
save v(en) i(vamp)
tran 0.1n 1.5u 0 0.1n
meas tran iamp_final avg i(vamp) from=1.3u to=1.5u
let error = abs(i(vamp)/iamp_final - 1)
let level_en = 0.5*v(en)[length(v(en))-1]
meas tran t_en_s when v(en)=$&level_en rise=1
meas tran t_settled_s when error=0.01 cross=last
let t_bias_ns = 1e9*(t_settled_s - t_en_s)
let iamp_ma = -1000*iamp_final

echo "iamp_ma = $&iamp_ma"
echo "t_bias_ns = $&t_bias_ns"

* return ratio at the operating point
save all
op
alter iinject acmag = 1

ac dec 40 1k 2g
let returned = i(vbreak)
let ratio = -returned/(1 + returned)
let tmag = mag(ratio)
let tphase = 180/pi*cph(ratio)
meas ac bias_ugf_hz when tmag=1 fall=1
meas ac bias_phase_deg find tphase at=bias_ugf_hz
meas ac bias_dc_gain find tmag at=1k
let bias_margin_deg = 180 + bias_phase_deg
let bias_ugf_mhz = bias_ugf_hz/1e6

echo "bias_dc_gain = $&bias_dc_gain"
echo "bias_ugf_mhz = $&bias_ugf_mhz"
echo "bias_margin_deg = $&bias_margin_deg"
.endc
.end
