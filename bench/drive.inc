* bench drive and load of the macro

* supply
vdd vdd 0 {vdd}

* reference current from a pmos mirror on the tester's own supply, which the
* supply sweeps leave alone; with the macro off the pin rises only to that supply
vref vref 0 {vdd}
.param reference_current=20u
iref nref 0 {reference_current}
xrefd nref nref vref vref sg13_lv_pmos w=20u l=4u ng=4
xrefo irefp nref vref vref sg13_lv_pmos w=20u l=4u ng=4

* mixer gates on lo, fed from their own supply: 120 fC from 0 to 1.2 V at tt,
* 100 fF over the swing
vload vload 0 {vdd}
xloadp lod lo vload vload sg13_lv_pmos w=40u l=0.13u ng=8
xloadn lod lo 0 0 sg13_lv_nmos w=20u l=0.13u ng=4
