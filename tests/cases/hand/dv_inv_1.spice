* Case: dv_inv_1 with round wiring values, for the hand-estimate reader tests
.subckt dv_inv_1 A Y VDD VSS
X0 Y A VSS VSS sg13_lv_nmos w=0.74u l=0.13u pre_layout=0
X1 Y A VDD VDD sg13_lv_pmos w=1.12u l=0.13u pre_layout=0
Cw0 A VDD 2e-16
Cw1 A VSS 2.5e-16
Cw2 A Y 2e-16
Cw3 VDD VSS 2e-16
Cw4 VDD Y 2e-16
.ends dv_inv_1
