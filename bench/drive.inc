* bench drive and load of the macro

* supply and reference
vdd vdd 0 {vdd}
iref vdd irefp 20u
rref vdd irefp 10meg

* mixer gates on lo, fed from their own supply: 120 fC from 0 to 1.2 V at tt,
* 100 fF over the swing
vload vload 0 {vdd}
xloadp lod lo vload vload sg13_lv_pmos w=40u l=0.13u ng=8
xloadn lod lo 0 0 sg13_lv_nmos w=20u l=0.13u ng=4
