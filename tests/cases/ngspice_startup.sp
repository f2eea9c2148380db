reference start-up written by ngspice
.param ten=20n tau=30n fc=125meg
* 100 ps enable edge, as in the bench drive
ven en 0 pwl(0 0 {ten} 0 {ten+100p} 1.2)
* envelope within 10% of final at tau ln 10 after the edge's midpoint
bxg xg 0 v = 0.5 + 0.2 * u(time - ten - 50p) * (1 - exp(-(time - ten - 50p) / tau)) * sin(2 * pi * fc * time)
bxd xd 0 v = 0.6 - 0.3 * u(time - ten - 50p) * (1 - exp(-(time - ten - 50p) / tau)) * sin(2 * pi * fc * time)
* clipped copy, 0.9 V peak-to-peak
blo lo 0 v = 0.6 + 0.45 * u(time - ten - 50p) * (1 - exp(-(time - ten - 50p) / tau)) * tanh(3 * sin(2 * pi * fc * time - 1)) / tanh(3)
* supply and iref pin currents: 1.5 mA and 20 uA
vdd s 0 1.2
rdd s 0 800
viref r 0 0
iref 0 r 20u
.control
set num_threads=1
set filetype=binary
tran 250p 300n 0 250p
write ngspice_startup.raw v(en) v(xg) v(xd) v(lo) i(vdd) i(viref)
.endc
.end
