model_swing: pierce_amp with its bias, xg and xd driven together at nine swings
.include swing.inc

* supply and reference current from the tester's mirror
vdd vdd 0 {vdd}
vref vref 0 {vdd}
iref nref 0 20u
xrefd nref nref vref vref sg13_lv_pmos w=20u l=4u ng=4
ven en 0 {vdd}

* one copy a swing, on its own mirror branch and bias
* m: dc free, settles at the copy's mean current
* xg at 0.966 of xd, -166.5 deg: between the network's ratios at tt, codes 0 and 127
.subckt swing_copy nref vref en vdd xg xd a=0.3
.include wiring.inc
xrefo irefp nref vref vref sg13_lv_pmos w=20u l=4u ng=4
xbias irefp en vbp vcp rd vbn vbs vbb vdd 0 bias_mirror
xamp xg xd vbp vcp rd vdd 0 pierce_amp
* y21 settled to 0.1% by 120 ns; ripple of m under 0.4 deg
cm m 0 100p
vd xd m dc 0 sin(0 {a} 1.945g)
vg xg m dc 0 sin(0 {0.966 * a} 1.945g 0 0 -166.5)
.ends swing_copy

xs1 nref vref en vdd xg1 xd1 swing_copy a={swing1}
xs2 nref vref en vdd xg2 xd2 swing_copy a={swing2}
xs3 nref vref en vdd xg3 xd3 swing_copy a={swing3}
xs4 nref vref en vdd xg4 xd4 swing_copy a={swing4}
xs5 nref vref en vdd xg5 xd5 swing_copy a={swing5}
xs6 nref vref en vdd xg6 xd6 swing_copy a={swing6}
xs7 nref vref en vdd xg7 xd7 swing_copy a={swing7}
xs8 nref vref en vdd xg8 xd8 swing_copy a={swing8}
xs9 nref vref en vdd xg9 xd9 swing_copy a={swing9}

.control
set num_threads=1
set filetype=binary
tran 5p 180n 120n 5p
write model_swing.raw v(xg1) v(xd1) i(v.xs1.vg) i(v.xs1.vd) v(xg2) v(xd2) i(v.xs2.vg) i(v.xs2.vd) v(xg3) v(xd3) i(v.xs3.vg) i(v.xs3.vd) v(xg4) v(xd4) i(v.xs4.vg) i(v.xs4.vd) v(xg5) v(xd5) i(v.xs5.vg) i(v.xs5.vd) v(xg6) v(xd6) i(v.xs6.vg) i(v.xs6.vd) v(xg7) v(xd7) i(v.xs7.vg) i(v.xs7.vd) v(xg8) v(xd8) i(v.xs8.vg) i(v.xs8.vd) v(xg9) v(xd9) i(v.xs9.vg) i(v.xs9.vd)
.endc
.end
