model_wiring: the kit's wire-load elements at the corner, per unit of their value
xcunit nc 0 cparasitic c=1p
vc nc 0 dc 0 ac 1
xrunit nr 0 Rparasitic r=1
vr nr 0 dc 0 ac 1

.control
set num_threads=1
ac lin 1 1.945g 1.945g
let cparasitic_scale = imag(-i(vc)) / (2 * pi * 1.945e9 * 1e-12)
let rparasitic_scale = 1 / real(-i(vr))
print cparasitic_scale rparasitic_scale
.endc
.end
