* dv_inv_1 and the ports of dv_maj3_1, for the characteriser tests
.subckt dv_inv_1 A Y VDD VSS
X0 Y A VSS VSS sg13_lv_nmos w=0.74u l=0.13u pre_layout=0
X1 Y A VDD VDD sg13_lv_pmos w=1.12u l=0.13u pre_layout=0
.ends dv_inv_1

.subckt dv_maj3_1 A B C Y VDD VSS
.ends dv_maj3_1
