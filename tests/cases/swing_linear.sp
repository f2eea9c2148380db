swing_linear: the drive of model_swing on a linear two-port of known admittance
.include swing.inc

* y11 = 1/2k + jw 200f, y21 = 4 mS, y12 = 0, y22 = 1/1k + jw 250f
.subckt swing_copy xg xd a=0.3
rg xg 0 2k
cg xg 0 200f
gm xd 0 xg 0 4m
rd xd 0 1k
cd xd 0 250f
cm m 0 100p
vd xd m dc 0 sin(0 {a} 1.945g)
vg xg m dc 0 sin(0 {0.966 * a} 1.945g 0 0 -166.5)
.ends swing_copy

xs1 xg1 xd1 swing_copy a={swing1}
xs2 xg2 xd2 swing_copy a={swing2}
xs3 xg3 xd3 swing_copy a={swing3}
xs4 xg4 xd4 swing_copy a={swing4}
xs5 xg5 xd5 swing_copy a={swing5}
xs6 xg6 xd6 swing_copy a={swing6}
xs7 xg7 xd7 swing_copy a={swing7}
xs8 xg8 xd8 swing_copy a={swing8}
xs9 xg9 xd9 swing_copy a={swing9}

.control
set num_threads=1
set filetype=binary
tran 5p 180n 120n 5p
write model_swing.raw v(xg1) v(xd1) i(v.xs1.vg) i(v.xs1.vd) v(xg2) v(xd2) i(v.xs2.vg) i(v.xs2.vd) v(xg3) v(xd3) i(v.xs3.vg) i(v.xs3.vd) v(xg4) v(xd4) i(v.xs4.vg) i(v.xs4.vd) v(xg5) v(xd5) i(v.xs5.vg) i(v.xs5.vd) v(xg6) v(xd6) i(v.xs6.vg) i(v.xs6.vd) v(xg7) v(xd7) i(v.xs7.vg) i(v.xs7.vd) v(xg8) v(xd8) i(v.xs8.vg) i(v.xs8.vd) v(xg9) v(xd9) i(v.xs9.vg) i(v.xs9.vd)
.endc
.end
