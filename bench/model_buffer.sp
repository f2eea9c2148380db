model_buffer: lo_buffer input admittance and gain at the amplifier's operating point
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

* input at the drain's operating point, mixer gates on lo from their own supply
xbuf in en vbn vbs lo vdd 0 lo_buffer
vin in 0 dc {vxd} ac 1
vload vload 0 {vdd}
xloadp lod lo vload vload sg13_lv_pmos w=40u l=0.13u ng=8
xloadn lod lo 0 0 sg13_lv_nmos w=20u l=0.13u ng=4

.control
set num_threads=1
ac lin 1 1.945g 1.945g
let buffer_re = real(-i(vin))
let buffer_im = imag(-i(vin))
let buffer_gain = abs(v(lo))
print buffer_re buffer_im buffer_gain
.endc
.end
