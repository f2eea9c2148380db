spur: loop of pads, bondwires and c0 with the motional arm open
.include ../circuit/fbar_osc.spice
.include resonator.inc
.include drive.inc
.include code.inc
.csparam c0c={c0} vddc={vdd}

xdut vdd 0 en c6 c5 c4 c3 c2 c1 c0 irefp xg xd lo fbar_osc
xres xg xd ma mb 0 fbar_load
iac mb ma dc 0 ac 1
ven enr 0 dc {vdd}
ren enr en 200

.control
set num_threads=1
let worst = 1e6
foreach level 0 1
  let vbit = vddc*$level
  alter vc6 dc = vbit
  alter vc5 dc = vbit
  alter vc4 dc = vbit
  alter vc3 dc = vbit
  alter vc2 dc = vbit
  alter vc1 dc = vbit
  alter vc0 dc = vbit
  ac dec 400 0.2g 20g

  * series loop impedance: the rest of the loop, then c0 back in series
  let zc = v(ma) - v(mb)
  let yc0 = j(2*pi*frequency*c0c)
  let zloop = 1/(1/zc - yc0) + 1/yc0
  let xl = imag(zloop)
  let rl = real(zloop)
  let f = real(frequency)

  * series resonances: reactance rising through zero, wanted band excluded
  let n = length(f)
  let i = 0
  while i < n - 1
    if xl[i] < 0
      if xl[i+1] >= 0
        let fr = f[i] + (f[i+1] - f[i])*xl[i]/(xl[i] - xl[i+1])
        let rr = rl[i] + (rl[i+1] - rl[i])*xl[i]/(xl[i] - xl[i+1])
        if fr < 1.8e9 | fr > 2.1e9
          echo "code level $level: loop resonance at $&fr Hz, net $&rr ohm"
          if rr < worst
            let worst = rr
          end
        end
      end
    end
    let i = i + 1
  end
end
if worst > 1e5
  echo "no loop resonance found"
else
  echo "margin_ohm = $&worst"
end
.endc
.end
