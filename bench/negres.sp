negres: negative resistance seen by the motional arm
.include ../circuit/fbar_osc.spice
.include resonator.inc
.include drive.inc
.include code.inc
.csparam lxc={lx} cxc={cx} rsc={rs} rwc={rwire} vddc={vdd}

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

  * lossy bondwires
  alter @r.xres.rwg[resistance] = rwc
  alter @r.xres.rwd[resistance] = rwc
  ac lin 901 1.90g 1.99g
  let zc = v(ma) - v(mb)
  let w = 2*pi*frequency
  let xm = imag(zc) + w*lxc - 1/(w*cxc)
  let rz = real(zc)
  meas ac fosc when xm=0
  meas ac rlossy find rz at=fosc
  set fo = $&fosc
  set rl = $&rlossy

  * lossless bondwires
  alter @r.xres.rwg[resistance] = 1u
  alter @r.xres.rwd[resistance] = 1u
  ac lin 901 1.90g 1.99g
  let zc = v(ma) - v(mb)
  let rz = real(zc)
  meas ac rneg find rz at=$fo

  let loss = $rl - rneg
  let ratio_code = -rneg/(rsc + loss)
  echo "code level $level: fosc $fo rneg $&rneg wire loss $&loss ratio $&ratio_code"
  if ratio_code < worst
    let worst = ratio_code
  end
end
echo "ratio = $&worst"
.endc
.end
