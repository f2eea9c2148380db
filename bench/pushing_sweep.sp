pushing_sweep: frequency at seven supplies across the range at fixed codes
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

.control
set num_threads=1
echo "code supply_v offset_from_1.94ghz_hz" > pushing_sweep.txt
foreach code 0 64 127
  foreach supply 1.08 1.12 1.16 1.20 1.24 1.28 1.32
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
    meas ac crossing when xm=0 > /dev/null
    * meas returns seven digits, so one secant step on the residual adds the rest
    meas ac residual find xm at=crossing > /dev/null
    let slope = (xm[1100] - xm[0])/(real(frequency[1100]) - real(frequency[0]))
    * a variable keeps six digits, so the frequency is kept as its offset from 1.94 GHz
    let offset = crossing - residual/slope - 1.94e9
    echo "$code $supply $&offset" >> pushing_sweep.txt
    set offset_$supply = "$&offset"
    destroy $curplot
  end
  let f_low = 1.94e9 + $offset_1.08
  let f_high = 1.94e9 + $offset_1.32
  let shift = abs(f_high/f_low - 1)*1e6
  echo "ppm_code$code = $&shift"
end
.endc
.end
