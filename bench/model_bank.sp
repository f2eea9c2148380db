model_bank: trim_bank two-port at every code, plates at the amplifier's operating point
.include wiring.inc
.include operating_point.inc

* supply and reference current from the tester's mirror
vdd vdd 0 {vdd}
vref vref 0 {vdd}
iref nref 0 20u
xrefd nref nref vref vref sg13_lv_pmos w=20u l=4u ng=4
xrefo irefp nref vref vref sg13_lv_pmos w=20u l=4u ng=4
ven en 0 {vdd}
xbias irefp en vbp vcp rd vbn vbs vbb vdd 0 bias_mirror
xamp xga xda vbp vcp rd vdd 0 pierce_amp
cga xga 0 1
cda xda 0 1

* code inputs through a source resistance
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

* one copy driven from xg, one from xd
xbankg xg1 xd1 c6 c5 c4 c3 c2 c1 c0 vbb vdd 0 trim_bank
xbankd xg2 xd2 c6 c5 c4 c3 c2 c1 c0 vbb vdd 0 trim_bank
vg1 xg1 0 dc {vxg} ac 1
vd1 xd1 0 dc {vxd} ac 0
vg2 xg2 0 dc {vxg} ac 0
vd2 xd2 0 dc {vxd} ac 1

.csparam supply={vdd}
.options noopiter

.control
set num_threads=1
let code = 0
while code < 128
  let weight = 64
  foreach source vb6 vb5 vb4 vb3 vb2 vb1 vb0
    let level = floor(code / weight) - 2 * floor(code / (2 * weight))
    let volts = level * $&supply
    alter $source dc = $&volts
    let weight = weight / 2
  end
  ac lin 1 1.945g 1.945g
  let g11 = real(-i(vg1))
  let b11 = imag(-i(vg1))
  let g21 = real(-i(vd1))
  let b21 = imag(-i(vd1))
  let g12 = real(-i(vg2))
  let b12 = imag(-i(vg2))
  let g22 = real(-i(vd2))
  let b22 = imag(-i(vd2))
  echo "bank $&code $&g11 $&b11 $&g12 $&b12 $&g21 $&b21 $&g22 $&b22"
  destroy $curplot
  let code = code + 1
end
.endc
.end
