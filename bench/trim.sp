trim: oscillation frequency at every code from the loop impedance
.include ../circuit/fbar_osc.spice
.include resonator.inc
.include drive.inc

.csparam motional_l={lx}
.csparam motional_c={cx}
.csparam supply={vdd}

* code inputs, set by the loop
vb6 b6 0 dc 0
vb5 b5 0 dc 0
vb4 b4 0 dc 0
vb3 b3 0 dc 0
vb2 b2 0 dc 0
vb1 b1 0 dc 0
vb0 b0 0 dc 0
rb6 b6 c6 1k
rb5 b5 c5 1k
rb4 b4 c4 1k
rb3 b3 c3 1k
rb2 b2 c2 1k
rb1 b1 c1 1k
rb0 b0 c0 1k

* enable, high for the operating point
ven enr 0 dc {vdd}
ren enr en 200

xdut vdd 0 en c6 c5 c4 c3 c2 c1 c0 irefp xg xd lo fbar_osc
xres xg xd ma mb 0 fbar_load

* 1 A into the motional arm's nodes, so v(ma) - v(mb) is the loop impedance
iz mb ma dc 0 ac 1

* newton from scratch fails at most codes and ends in gmin stepping anyway, so going
* straight there takes a third off the run
.options noopiter

.control
set num_threads=1
save v(ma) v(mb)

let fosc = vector(128)
let code = 0
while code < 128
  let weight = 64
  foreach source vb6 vb5 vb4 vb3 vb2 vb1 vb0
    let level = floor(code / weight) - 2 * floor(code / (2 * weight))
    let volts = level * $&supply
    alter $source dc = $&volts
    let weight = weight / 2
  end

  * ac takes a fresh operating point at each code
  ac lin 61 1.93g 1.96g
  let omega = 2 * pi * real(frequency)
  let reactance = imag(v(ma) - v(mb)) + omega * $&motional_l - 1 / (omega * $&motional_c)
  meas ac crossing when reactance = 0 > /dev/null
  * meas returns seven digits, so one secant step on the residual adds the rest
  meas ac residual find reactance at = crossing > /dev/null
  let slope = (reactance[60] - reactance[0]) / (real(frequency[60]) - real(frequency[0]))
  let fosc[code] = crossing - residual / slope
  destroy $curplot
  let code = code + 1
end
print fosc > trim_codes.txt

* figures
let upper = fosc[0,126]
let lower = fosc[1,127]
let steps = (upper / lower - 1) * 1e6
let range_ppm = (fosc[0] / fosc[127] - 1) * 1e6
let step_max_ppm = vecmax(steps)
let rising = steps le 0
let reversals = mean(rising) * length(rising)
let f_code0_mhz = fosc[0] / 1e6
let f_code64_mhz = fosc[64] / 1e6
let f_code127_mhz = fosc[127] / 1e6
echo "range_ppm = $&range_ppm"
echo "step_max_ppm = $&step_max_ppm"
echo "reversals = $&reversals"
echo "f_code0_mhz = $&f_code0_mhz"
echo "f_code64_mhz = $&f_code64_mhz"
echo "f_code127_mhz = $&f_code127_mhz"
.endc
.end
