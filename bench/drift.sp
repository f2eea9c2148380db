drift: frequency over temperature at codes 0, 64 and 127, resonator held constant
.include ../circuit/fbar_osc.spice
.include resonator.inc
.include drive.inc
.include code.inc
.csparam lxc={lx} cxc={cx} vddc={vdd}

xdut vdd 0 en c6 c5 c4 c3 c2 c1 c0 irefp xg xd lo fbar_osc
xres xg xd ma mb 0 fbar_load
iac mb ma dc 0 ac 1
ven enr 0 dc {vdd}
ren enr en 200

.control
set num_threads=1
let worst = 0
foreach code 0 64 127
  let low = 1e9
  let high = -1e9
  let vbit = vddc*(floor($code/64) - 2*floor($code/128))
  alter vc6 dc = vbit
  let vbit = vddc*(floor($code/32) - 2*floor($code/64))
  alter vc5 dc = vbit
  let vbit = vddc*(floor($code/16) - 2*floor($code/32))
  alter vc4 dc = vbit
  let vbit = vddc*(floor($code/8) - 2*floor($code/16))
  alter vc3 dc = vbit
  let vbit = vddc*(floor($code/4) - 2*floor($code/8))
  alter vc2 dc = vbit
  let vbit = vddc*(floor($code/2) - 2*floor($code/4))
  alter vc1 dc = vbit
  let vbit = vddc*($code - 2*floor($code/2))
  alter vc0 dc = vbit
  foreach celsius -40 -20 0 25 45 65 85
    let tval = $celsius
    option temp=$&tval
    ac lin 1101 1.89g 2.0g
    let zc = v(ma) - v(mb)
    let w = 2*pi*frequency
    let xm = imag(zc) + w*lxc - 1/(w*cxc)
    meas ac crossing when xm=0
    * meas returns seven digits, so one secant step on the residual adds the rest
    meas ac residual find xm at=crossing
    let slope = (xm[1100] - xm[0])/(real(frequency[1100]) - real(frequency[0]))
    let fosc = crossing - residual/slope
    let offset_khz = (fosc - 1.9e9)/1e3
    echo "code $code at $celsius C: 1.9 GHz + $&offset_khz kHz"
    * plots change with every analysis, so the extremes are kept in the constants plot
    set offset = "$&offset_khz"
    setplot const
    let now = $offset
    if now < low
      let low = now
    end
    if now > high
      let high = now
    end
  end
  let drift = (high - low)/(1.9e6 + low)*1e6
  echo "code $code: $&drift ppm"
  if drift > worst
    let worst = drift
  end
end
echo "ppm = $&worst"
.endc
.end
