* dv_buf_2: buffer, Y = A
* An inverter of dv_inv_1's size drives X, and two fingers in parallel on X
* drive Y, each pair sharing its Y drain.

.SUBCKT dv_buf_2 A Y VDD VSS
*.PININFO A:I Y:O VDD:B VSS:B
* input stage
MN0 X A VSS VSS sg13_lv_nmos m=1 w=740n l=130n ng=1
MP0 X A VDD VDD sg13_lv_pmos m=1 w=1.12u l=130n ng=1
* output stage
MN1 Y X VSS VSS sg13_lv_nmos m=1 w=740n l=130n ng=1
MN2 Y X VSS VSS sg13_lv_nmos m=1 w=740n l=130n ng=1
MP1 Y X VDD VDD sg13_lv_pmos m=1 w=1.12u l=130n ng=1
MP2 Y X VDD VDD sg13_lv_pmos m=1 w=1.12u l=130n ng=1
.ENDS
