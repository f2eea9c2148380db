* the same units with their plates as one net
.subckt pair XG B VBB VDD VSS
xc0 XG P0 cap_cmim w=1.28u l=1.28u
xc1 XG P0 cap_cmim w=1.28u l=1.28u
xs0 P0 B VSS VSS sg13_lv_nmos w=3.4u l=0.13u ng=4
xc2 XG Q0 cap_cmim w=1.28u l=1.28u
xs1 Q0 VBB VSS VSS sg13_lv_nmos w=0.85u l=0.13u
xd VDD VDD VSS VSS sg13_lv_nmos w=2.55u l=0.13u ng=2
.ends pair
