buffer_loop: rppd feedback loop of the lo_buffer inverter
.include ../circuit/fbar_osc.spice
.include drive.inc

* enable held high through its source resistance
ven enr 0 dc {vdd}
ren enr en 200

* drain node at its dc level, 500 ohm behind 0.7 pF
vxd xds 0 dc 0.62 ac 0
rxd xds xd 500
cxd xd 0 0.7p
vin xd xin dc 0

vbuf vddb 0 {vdd}
xbias irefp en vbp vcp rd vbn vbs vbb vdd 0 bias_mirror
xbuf xin en vbn vbs lo vddb 0 lo_buffer

* ac current across the feedback resistor, into lo and out of its gate end
iinj xbuf.ng lo dc 0 ac 1

* twin of the feedback resistor at the same bias; with both ends held, the
* current at the far end is its admittance alone, and its substrate
* capacitance in the circuit stays part of the rest of the loop
vtwin1 twin1 0 dc 0.6 ac 1
vtwin2 twin2 0 dc 0.6 ac 0
xtwin twin1 twin2 0 rppd w=0.5u l=40u

.control
set num_threads=1
op
let vlo = v(lo)
alter vtwin1 dc = vlo
alter vtwin2 dc = vlo

* return ratio of the feedback resistor (Bode): t = y z0, with z0 the impedance
* across it with it removed, from the closed-loop impedance z = z0/(1 + y z0)
ac dec 40 100k 20g
let z = v(lo) - v(xbuf.ng)
let y = i(vtwin2)
let t = y*z/(1 - y*z)
let tmag = mag(t)
let tphase = 180/pi*cph(t)
meas ac loop_ugf_hz when tmag=1 fall=1
meas ac loop_phase_deg find tphase at=loop_ugf_hz
let phase_margin_deg = 180 + loop_phase_deg
let loop_ugf_mhz = loop_ugf_hz/1e6
echo "phase_margin_deg = $&phase_margin_deg"
echo "loop_ugf_mhz = $&loop_ugf_mhz"

* input capacitance at the drain node, at the corner supply and its change
* from 1.08 to 1.32 V
alter iinj acmag = 0
alter vtwin1 acmag = 0
alter vxd acmag = 1
ac lin 1 1.94g 1.94g
let cin_buffer_ff = 1e15*real(imag(i(vin)/v(xin))/(2*pi*frequency))
set cin_buffer = "$&cin_buffer_ff"

foreach supply 1.08 1.32
  alter vdd dc = $supply
  alter vbuf dc = $supply
  alter vload dc = $supply
  alter ven dc = $supply
  ac lin 1 1.94g 1.94g
  let cin_supply = 1e15*real(imag(i(vin)/v(xin))/(2*pi*frequency))
  if $supply < 1.2
    set cin_low = "$&cin_supply"
  end
end
let cin_supply_ff = cin_supply - $cin_low

echo "cin_buffer_ff = $cin_buffer"
echo "cin_supply_ff = $&cin_supply_ff"
.endc
.end
