drift_split: drift at code 0 split into the bank and the rest of the die
.include ../circuit/fbar_osc.spice
.include resonator.inc
.include drive.inc
.include code.inc
.param code=0
.csparam lxc={lx} cxc={cx} c0c={c0} lwc={lwire} rwc={rwire}

* die and pads, one copy per injected pin
ven enr 0 dc {vdd}
ren enr en 200
xoutd irefd nref vref vref sg13_lv_pmos w=20u l=4u ng=4
xoutb irefb nref vref vref sg13_lv_pmos w=20u l=4u ng=4
xdieg vdd 0 en c6 c5 c4 c3 c2 c1 c0 irefp gg gd lo fbar_osc
xdied vdd 0 en c6 c5 c4 c3 c2 c1 c0 irefd dg dd lo2 fbar_osc
xloadp2 lod2 lo2 vload vload sg13_lv_pmos w=40u l=0.13u ng=8
xloadn2 lod2 lo2 0 0 sg13_lv_nmos w=20u l=0.13u ng=4
xpadgg gg 0 cparasitic c=50f
xpadgd gd 0 cparasitic c=50f
xpaddg dg 0 cparasitic c=50f
xpaddd dd 0 cparasitic c=50f
ig 0 gg dc 0 ac 1
id 0 dd dc 0 ac 1

* bank alone on its own plate bias
xbias irefb en bvbp bvcp brd bvbn bvbs bvbb vdd 0 bias_mirror
xbankg bgg bgd c6 c5 c4 c3 c2 c1 c0 bvbb vdd 0 trim_bank
xbankd bdg bdd c6 c5 c4 c3 c2 c1 c0 bvbb vdd 0 trim_bank
rbgg bgg 0 1g
rbgd bgd 0 1g
rbdg bdg 0 1g
rbdd bdd 0 1g
ibg 0 bgg dc 0 ac 1
ibd 0 bdd dc 0 ac 1

.control
set num_threads=1
option temp=-40
ac lin 1101 1.89g 2.0g
option temp=85
ac lin 1101 1.89g 2.0g

* two-ports from the open-circuit impedances, cold in ac1, hot in ac2
foreach p ac1 ac2
  setplot $p
  let det = v(gg)*v(dd) - v(dg)*v(gd)
  let y11 = v(dd)/det
  let y12 = -v(dg)/det
  let y21 = -v(gd)/det
  let y22 = v(gg)/det
  let det = v(bgg)*v(bdd) - v(bdg)*v(bgd)
  let b11 = v(bdd)/det
  let b12 = -v(bdg)/det
  let b21 = -v(bgd)/det
  let b22 = v(bgg)/det
end

* rest of the die: its change from cold to hot
setplot ac2
let r11 = (y11 - b11) - (ac1.y11 - ac1.b11)
let r12 = (y12 - b12) - (ac1.y12 - ac1.b12)
let r21 = (y21 - b21) - (ac1.y21 - ac1.b21)
let r22 = (y22 - b22) - (ac1.y22 - ac1.b22)
let gm_cold_ms = 1e3*real(ac1.y21[550] - ac1.y12[550])
let gm_hot_ms = 1e3*real(y21[550] - y12[550])
echo "gm_cold_ms = $&gm_cold_ms"
echo "gm_hot_ms = $&gm_hot_ms"
let w = 2*pi*frequency
let zw = rwc + j(w*lwc)

* each case puts one part of the hot die into the cold one
set cases = ( cold hot bank rest gm cxg cxd )
foreach case 1 2 3 4 5 6 7
  let a11 = ac1.y11
  let a12 = ac1.y12
  let a21 = ac1.y21
  let a22 = ac1.y22
  if $case = 2
    let a11 = y11
    let a12 = y12
    let a21 = y21
    let a22 = y22
  end
  if $case = 3
    let a11 = a11 + b11 - ac1.b11
    let a12 = a12 + b12 - ac1.b12
    let a21 = a21 + b21 - ac1.b21
    let a22 = a22 + b22 - ac1.b22
  end
  if $case = 4
    let a11 = a11 + r11
    let a12 = a12 + r12
    let a21 = a21 + r21
    let a22 = a22 + r22
  end
  if $case = 5
    let a21 = a21 + real(r21 - r12)
  end
  if $case = 6
    let a11 = a11 + j(imag(r11))
  end
  if $case = 7
    let a22 = a22 + j(imag(r22))
  end

  * bondwires and c0, as in fbar_load
  let det = a11*a22 - a12*a21
  let zdiff = (a22 + a11 + a12 + a21)/det + 2*zw
  let zc = 1/(1/zdiff + j(w*c0c))
  let xm = imag(zc) + w*lxc - 1/(w*cxc)
  meas ac crossing when xm=0
  meas ac residual find xm at=crossing
  let slope = (xm[1100] - xm[0])/(real(frequency[1100]) - real(frequency[0]))
  let fcase = crossing - residual/slope
  if $case = 1
    let fcold = fcase
  end
  let shift = (fcase/fcold - 1)*1e6
  echo "$cases[$case]: $&shift ppm"
end
.endc
.end
