model_amp: pierce_amp two-port and port noise at its operating point
.include wiring.inc

* supply and reference current from the tester's mirror
vdd vdd 0 {vdd}
vref vref 0 {vdd}
iref nref 0 20u
xrefd nref nref vref vref sg13_lv_pmos w=20u l=4u ng=4
xrefo irefp nref vref vref sg13_lv_pmos w=20u l=4u ng=4
ven en 0 {vdd}

xbias irefp en vbp vcp rd vbn vbs vbb vdd 0 bias_mirror
xamp xg xd vbp vcp rd vdd 0 pierce_amp

* ports free at dc, driven and shorted at the carrier
cg xg pg 1u
vg pg 0 dc 0 ac 1
cd xd pd 1u
vd pd 0 dc 0 ac 0
hg ng 0 vg 1
hd nd 0 vd 1

.control
set num_threads=1
op
let vxg = v(xg)
let vxd = v(xd)
let vbb = v(vbb)
print vxg vxd vbb

* two-port at the characterisation frequency
ac lin 1 1.945g 1.945g
let y11_re = real(-i(vg)/v(xg))
let y11_im = imag(-i(vg)/v(xg))
let y21_re = real(-i(vd)/v(xg))
let y21_im = imag(-i(vd)/v(xg))
print y11_re y11_im y21_re y21_im
alter vg acmag = 0
alter vd acmag = 1
ac lin 1 1.945g 1.945g
let y12_re = real(-i(vg)/v(xd))
let y12_im = imag(-i(vg)/v(xd))
let y22_re = real(-i(vd)/v(xd))
let y22_im = imag(-i(vd)/v(xd))
print y12_re y12_im y22_re y22_im

* short-circuit noise current of each port, written for the rppd check
set filetype=binary
noise v(ng) vg lin 2 1.945g 1.946g 1
setplot previous
let noise_xg = onoise_spectrum[0]^2
print noise_xg
write noise_xg.raw all
alter vg acmag = 1
noise v(nd) vd lin 2 1.945g 1.946g 1
setplot previous
let noise_xd = onoise_spectrum[0]^2
print noise_xd
write noise_xd.raw all

.endc
.end
