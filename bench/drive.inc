* bench drive and load of the macro

* supply and reference
vdd vdd 0 {vdd}
iref vdd irefp 20u
rref vdd irefp 10meg

* mixer gates on lo, 100 fF of sg13_lv gate, fed from their own supply
vload vload 0 {vdd}
xloadp lod lo vload vload sg13_lv_pmos w=20u l=0.13u ng=4
xloadn lod lo 0 0 sg13_lv_nmos w=10u l=0.13u ng=2
