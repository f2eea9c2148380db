bank_cap: capacitance of trim_bank alone at every code

* supply
vdd vdd 0 {vdd}

* code inputs from the supply through 1 kohm, set by the loop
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

* off-plate bias at the level of bias_mirror
vbb vbbs 0 dc 0.7
rbb vbbs vbb 10k

* resonator nodes held at their operating levels, open at 1.94 GHz
vxg xgs 0 dc 0.55
rxg xgs xg 100meg
vxd xds 0 dc 0.62
rxd xds xd 100meg

* 1 A into one node at a time gives a column of the impedance matrix
ixg 0 xg dc 0 ac 1
ixd 0 xd dc 0 ac 0

xdut xg xd c6 c5 c4 c3 c2 c1 c0 vbb vdd 0 trim_bank

.csparam supply={vdd}

.control
set num_threads=1
save v(xg) v(xd)

let omega = 2 * pi * 1.94e9
let cg = vector(128)
let cd = vector(128)
let z = vector(8)
let code = 0
while code < 128
  let weight = 64
  foreach source vb6 vb5 vb4 vb3 vb2 vb1 vb0
    let level = floor(code / weight) - 2 * floor(code / (2 * weight))
    let volts = level * $&supply
    alter $source dc = $&volts
    let weight = weight / 2
  end

  alter ixg ac = 1
  alter ixd ac = 0
  ac lin 1 1.94g 1.94g
  let z[0] = real(v(xg))
  let z[1] = imag(v(xg))
  let z[2] = real(v(xd))
  let z[3] = imag(v(xd))
  destroy $curplot
  alter ixg ac = 0
  alter ixd ac = 1
  ac lin 1 1.94g 1.94g
  let z[4] = real(v(xg))
  let z[5] = imag(v(xg))
  let z[6] = real(v(xd))
  let z[7] = imag(v(xd))
  destroy $curplot

  * shunt admittance of each node from the inverse of the impedance matrix
  let z11 = z[0] + j(z[1])
  let z21 = z[2] + j(z[3])
  let z12 = z[4] + j(z[5])
  let z22 = z[6] + j(z[7])
  let det = z11 * z22 - z12 * z21
  let cg[code] = imag((z22 - z21) / det) / omega
  let cd[code] = imag((z11 - z12) / det) / omega
  let code = code + 1
end

* figures
let rise_g = cg[1,127] - cg[0,126]
let rise_d = cd[1,127] - cd[0,126]
let flat_g = rise_g le 0
let flat_d = rise_d le 0
let flat = flat_g + flat_d - flat_g * flat_d
let cap_reversals = mean(flat) * length(flat)
let c1_code0_ff = cg[0] * 1e15
let c1_code127_ff = cg[127] * 1e15
let c2_code0_ff = cd[0] * 1e15
let c2_code127_ff = cd[127] * 1e15
let c1_step_min_ff = vecmin(rise_g) * 1e15
let c2_step_min_ff = vecmin(rise_d) * 1e15
let c1_step_max_ff = vecmax(rise_g) * 1e15
let c2_step_max_ff = vecmax(rise_d) * 1e15
echo "cap_reversals = $&cap_reversals"
echo "c1_code0_ff = $&c1_code0_ff"
echo "c1_code127_ff = $&c1_code127_ff"
echo "c2_code0_ff = $&c2_code0_ff"
echo "c2_code127_ff = $&c2_code127_ff"
echo "c1_step_min_ff = $&c1_step_min_ff"
echo "c2_step_min_ff = $&c2_step_min_ff"
echo "c1_step_max_ff = $&c1_step_max_ff"
echo "c2_step_max_ff = $&c2_step_max_ff"
.endc
.end
