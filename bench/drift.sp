drift: frequency over temperature at code 64, resonator held constant
.include ../circuit/fbar_osc.spice
.include resonator.inc
.include drive.inc
.include code.inc
.param code=64
.csparam lxc={lx} cxc={cx}

xdut vdd 0 en c6 c5 c4 c3 c2 c1 c0 irefp xg xd lo fbar_osc
xres xg xd ma mb 0 fbar_load
iac mb ma dc 0 ac 1
ven enr 0 dc {vdd}
ren enr en 200

.control
set num_threads=1
let fmin = 1e12
let fmax = 0
foreach celsius -40 25 85
  let tval = $celsius
  option temp=$&tval
  ac lin 1101 1.89g 2.0g
  let zc = v(ma) - v(mb)
  let w = 2*pi*frequency
  let xm = imag(zc) + w*lxc - 1/(w*cxc)
  meas ac fosc when xm=0
  echo "temperature $celsius: $&fosc Hz"
  if fosc < fmin
    let fmin = fosc
  end
  if fosc > fmax
    let fmax = fosc
  end
end
let drift = (fmax/fmin - 1)*1e6
echo "ppm = $&drift"
.endc
.end
