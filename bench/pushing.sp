pushing: frequency over the supply range at fixed codes
.include ../circuit/fbar_osc.spice
.include resonator.inc
.include drive.inc
.include code.inc
.csparam lxc={lx} cxc={cx}

xdut vdd 0 en c6 c5 c4 c3 c2 c1 c0 irefp xg xd lo fbar_osc
xres xg xd ma mb 0 fbar_load
iac mb ma dc 0 ac 1
ven enr 0 dc {vdd}
ren enr en 200

* the same macro with the receiver's esd on its pads, the kit's diodes biased
* from the bench supply: both diodes, then the diode to vss alone
xoutesd irefesd nref vref vref sg13_lv_pmos w=20u l=4u ng=4
xdutesd vdd 0 en c6 c5 c4 c3 c2 c1 c0 irefesd xg_esd xd_esd lo_esd fbar_osc
xresesd xg_esd xd_esd ma_esd mb_esd 0 fbar_load
iacesd mb_esd ma_esd dc 0 ac 1
xloadpesd lodesd lo_esd vload vload sg13_lv_pmos w=40u l=0.13u ng=8
xloadnesd lodesd lo_esd 0 0 sg13_lv_nmos w=20u l=0.13u ng=4
xesdgu vdd xg_esd 0 diodevdd_2kv
xesdgl vdd xg_esd 0 diodevss_2kv
xesddu vdd xd_esd 0 diodevdd_2kv
xesddl vdd xd_esd 0 diodevss_2kv

xoutgnd irefgnd nref vref vref sg13_lv_pmos w=20u l=4u ng=4
xdutgnd vdd 0 en c6 c5 c4 c3 c2 c1 c0 irefgnd xg_gnd xd_gnd lo_gnd fbar_osc
xresgnd xg_gnd xd_gnd ma_gnd mb_gnd 0 fbar_load
iacgnd mb_gnd ma_gnd dc 0 ac 1
xloadpgnd lodgnd lo_gnd vload vload sg13_lv_pmos w=40u l=0.13u ng=8
xloadngnd lodgnd lo_gnd 0 0 sg13_lv_nmos w=20u l=0.13u ng=4
xesdgl2 vdd xg_gnd 0 diodevss_2kv
xesddl2 vdd xd_gnd 0 diodevss_2kv

.control
set num_threads=1
let worst = 0
let worst_esd = 0
let worst_gnd = 0
foreach code 0 64 127
  foreach supply 1.08 1.32
    alter vdd dc = $supply
    alter vload dc = $supply
    alter ven dc = $supply
    let vbit = $supply*(floor($code/64) - 2*floor($code/128))
    alter vc6 dc = vbit
    let vbit = $supply*(floor($code/32) - 2*floor($code/64))
    alter vc5 dc = vbit
    let vbit = $supply*(floor($code/16) - 2*floor($code/32))
    alter vc4 dc = vbit
    let vbit = $supply*(floor($code/8) - 2*floor($code/16))
    alter vc3 dc = vbit
    let vbit = $supply*(floor($code/4) - 2*floor($code/8))
    alter vc2 dc = vbit
    let vbit = $supply*(floor($code/2) - 2*floor($code/4))
    alter vc1 dc = vbit
    let vbit = $supply*($code - 2*floor($code/2))
    alter vc0 dc = vbit
    ac lin 1101 1.89g 2.0g
    let zc = v(ma) - v(mb)
    let w = 2*pi*frequency
    let xm = imag(zc) + w*lxc - 1/(w*cxc)
    meas ac crossing when xm=0
    * meas returns seven digits, so one secant step on the residual adds the rest
    meas ac residual find xm at=crossing
    let slope = (xm[1100] - xm[0])/(real(frequency[1100]) - real(frequency[0]))
    * a variable keeps six digits, so the frequency is kept as its offset from 1.9 GHz
    let offset = crossing - residual/slope - 1.9e9
    set offset_$supply = "$&offset"
    foreach esd esd gnd
      let zc = v(ma_{$esd}) - v(mb_{$esd})
      let xm = imag(zc) + w*lxc - 1/(w*cxc)
      meas ac crossing when xm=0
      meas ac residual find xm at=crossing
      let slope = (xm[1100] - xm[0])/(real(frequency[1100]) - real(frequency[0]))
      let offset = crossing - residual/slope - 1.9e9
      set offset_{$esd}_$supply = "$&offset"
    end
  end
  let f_low = 1.9e9 + $offset_1.08
  let f_high = 1.9e9 + $offset_1.32
  let shift = abs(f_high/f_low - 1)*1e6
  let f_low_mhz = f_low/1e6
  let f_high_mhz = f_high/1e6
  echo "code $code: $&f_low_mhz MHz at 1.08 V, $&f_high_mhz MHz at 1.32 V, $&shift ppm"
  if shift > worst
    let worst = shift
  end
  let shift_esd = abs((1.9e9 + $offset_esd_1.32)/(1.9e9 + $offset_esd_1.08) - 1)*1e6
  let shift_gnd = abs((1.9e9 + $offset_gnd_1.32)/(1.9e9 + $offset_gnd_1.08) - 1)*1e6
  echo "code $code with esd to vdd and vss: $&shift_esd ppm, with esd to vss alone: $&shift_gnd ppm"
  if shift_esd > worst_esd
    let worst_esd = shift_esd
  end
  if shift_gnd > worst_gnd
    let worst_gnd = shift_gnd
  end
end
echo "ppm = $&worst"
echo "esd_ppm = $&worst_esd"
echo "esd_vss_ppm = $&worst_gnd"
.endc
.end
