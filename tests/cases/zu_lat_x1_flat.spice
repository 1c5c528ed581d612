* zu_lat_x1, flat netlist in the form that the sign-off's extraction writes
* ----------------------------------------------------------------------------------------------
* zu_lat_x1_flat.spice: devices renumbered, wiring capacitance, the storage net x in lower case
* ----------------------------------------------------------------------------------------------
.subckt zu_lat_x1 QN D WL
+ WLB VDD VSS
X0 x WL D VSS sg13_lv_nmos ad=0.102p pd=1.28u as=0.102p ps=1.28u w=0.3u l=0.13u pre_layout=0
X1 x WLB D VDD sg13_lv_pmos ad=0.102p pd=1.28u as=0.102p ps=1.28u w=0.3u l=0.13u pre_layout=0
X2 QN x VSS VSS sg13_lv_nmos ad=0.102p pd=1.28u as=0.102p ps=1.28u w=0.3u l=0.13u pre_layout=0
X3 QN x VDD VDD sg13_lv_pmos ad=0.153p pd=1.58u as=0.153p ps=1.58u w=0.45u l=0.13u pre_layout=0
X4 x WLB n1 VSS sg13_lv_nmos ad=0.102p pd=1.28u as=0.054p ps=0.66u w=0.3u l=0.13u pre_layout=0
X5 n1 QN VSS VSS sg13_lv_nmos ad=0.054p pd=0.66u as=0.102p ps=1.28u w=0.3u l=0.13u pre_layout=0
X6 x WL p1 VDD sg13_lv_pmos ad=0.102p pd=1.28u as=0.054p ps=0.66u w=0.3u l=0.13u pre_layout=0
X7 p1 QN VDD VDD sg13_lv_pmos ad=0.054p pd=0.66u as=0.102p ps=1.28u w=0.3u l=0.13u pre_layout=0
Cw0 D VSS 0.21f
Cw1 D VDD 0.14f
Cw2 x VSS 0.25f
Cw3 x WL 0.08f
Cw4 x WLB 0.08f
Cw5 QN VSS 0.19f
Cw6 QN VDD 0.12f
Cw7 WL VSS 0.18f
Cw8 WLB VDD 0.18f
.ends zu_lat_x1
