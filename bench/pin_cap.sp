pin_cap: input capacitance of en and two code bits from the pin admittance
.include ../circuit/fbar_osc.spice
.include resonator.inc
.include drive.inc
.csparam supply={vdd}

* pins driven straight from their sources, so the source current is the pin's
ven en 0 dc {vdd} ac 0
vc6 c6 0 dc 0 ac 0
vc5 c5 0 dc 0
vc4 c4 0 dc 0
vc3 c3 0 dc 0
vc2 c2 0 dc 0
vc1 c1 0 dc 0
vc0 c0 0 dc 0 ac 0

xdut vdd 0 en c6 c5 c4 c3 c2 c1 c0 irefp xg xd lo fbar_osc
xres xg xd ma mb 0 fbar_load
xarm ma mb fbar_arm

.control
set num_threads=1
let frequency_hz = 1e6
let found = vector(12)
let k = 0

* 1 V ac on one pin at a time, whose source current flows out of the pin, so
* c = -imag(i)/(2 pi f)
foreach enable 1 0
  let ven_dc = $&supply*$enable
  alter ven dc = ven_dc
  foreach level 0 1
    let vbit = $&supply*$level
    foreach source vc6 vc5 vc4 vc3 vc2 vc1 vc0
      alter $source dc = vbit
    end
    foreach pin ven vc6 vc0
      alter ven acmag = 0
      alter vc6 acmag = 0
      alter vc0 acmag = 0
      alter $pin acmag = 1
      ac lin 1 $&frequency_hz $&frequency_hz
      let cin_ff = -1e15*imag(i($pin))/(2*pi*frequency_hz)
      echo "en $enable, code bits $level: $pin $&cin_ff fF"
      let found[k] = cin_ff
      let k = k + 1
      destroy $curplot
    end
  end
end

* figures in the order of the loops above
let cin_en_on_ff = found[0]
let cin_code6_low_ff = found[1]
let cin_code0_low_ff = found[2]
let cin_code6_high_ff = found[4]
let cin_code0_high_ff = found[5]
let cin_en_off_ff = found[6]
echo "cin_en_on_ff = $&cin_en_on_ff"
echo "cin_en_off_ff = $&cin_en_off_ff"
echo "cin_code6_low_ff = $&cin_code6_low_ff"
echo "cin_code6_high_ff = $&cin_code6_high_ff"
echo "cin_code0_low_ff = $&cin_code0_low_ff"
echo "cin_code0_high_ff = $&cin_code0_high_ff"
.endc
.end
