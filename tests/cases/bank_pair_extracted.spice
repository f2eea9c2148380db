* two bank units and a driver, as Magic writes them
.subckt pair XG B VBB VDD VSS
X0 XG net_1 cap_cmim l=1.28u w=1.28u
X1 XG net_2 cap_cmim l=1.28u w=1.28u
X2 VSS B net_1 VSS sg13_lv_nmos ad=0.289p pd=2.38u as=0.1615p ps=1.23u w=0.85u l=0.13u pre_layout=0
X3 net_1 B VSS VSS sg13_lv_nmos ad=0.1615p pd=1.23u as=0.289p ps=2.38u w=0.85u l=0.13u pre_layout=0
X4 VSS B net_2 VSS sg13_lv_nmos ad=0.289p pd=2.38u as=0.1615p ps=1.23u w=0.85u l=0.13u pre_layout=0
X5 net_2 B VSS VSS sg13_lv_nmos ad=0.1615p pd=1.23u as=0.289p ps=2.38u w=0.85u l=0.13u pre_layout=0
X6 XG net_3 cap_cmim l=1.28u w=1.28u
X7 net_3 VBB VSS VSS sg13_lv_nmos ad=0.1615p pd=1.23u as=0.289p ps=2.38u w=0.85u l=0.13u pre_layout=0
X8 VSS VSS VSS VSS sg13_lv_nmos ad=0.289p pd=2.38u as=0.289p ps=2.38u w=0.85u l=0.13u pre_layout=0
X9 VDD VDD VSS VSS sg13_lv_nmos ad=0.289p pd=2.38u as=0.289p ps=2.38u w=1.7u l=0.13u pre_layout=0
X10 VDD VDD VSS VSS sg13_lv_nmos ad=0.289p pd=2.38u as=0.289p ps=2.38u w=0.85u l=0.13u pre_layout=0
Cw0 net_1 VSS 1e-15
Cw1 net_2 VSS 2e-15
Cw2 VSS net_2 0.5f
Cw3 net_1 net_2 0.25f
Cw4 XG net_3 4e-16
.ends pair
