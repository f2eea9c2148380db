model_macro: frequency of the whole macro at codes 0, 64 and 127 from the loop impedance
.include macro.inc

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

foreach code 0 64 127
  let weight = 64
  foreach source vb6 vb5 vb4 vb3 vb2 vb1 vb0
    let level = floor($code / weight) - 2 * floor($code / (2 * weight))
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
  let f_code$code = crossing - residual / slope
  print f_code$code
  destroy $curplot
end

.endc
.end
