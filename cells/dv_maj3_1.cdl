* dv_maj3_1: majority voter, Y = (A & B) | (B & C) | (A & C)
* Mirror carry gate to YN = !MAJ, then an inverter. The series stacks are
* listed in the order they are drawn, the first device at YN.

.SUBCKT dv_maj3_1 A B C Y VDD VSS
*.PININFO A:I B:I C:I Y:O VDD:B VSS:B
* pull-down: A.B, and C.(A+B)
MN0 YN A n1 VSS sg13_lv_nmos m=1 w=740n l=130n ng=1
MN1 n1 B VSS VSS sg13_lv_nmos m=1 w=740n l=130n ng=1
MN2 YN C n2 VSS sg13_lv_nmos m=1 w=740n l=130n ng=1
MN3 n2 A VSS VSS sg13_lv_nmos m=1 w=740n l=130n ng=1
MN4 n2 B VSS VSS sg13_lv_nmos m=1 w=740n l=130n ng=1
* pull-up: the same networks to VDD
MP0 YN A p1 VDD sg13_lv_pmos m=1 w=1.12u l=130n ng=1
MP1 p1 B VDD VDD sg13_lv_pmos m=1 w=1.12u l=130n ng=1
MP2 YN C p2 VDD sg13_lv_pmos m=1 w=1.12u l=130n ng=1
MP3 p2 A VDD VDD sg13_lv_pmos m=1 w=1.12u l=130n ng=1
MP4 p2 B VDD VDD sg13_lv_pmos m=1 w=1.12u l=130n ng=1
* output inverter
MN5 Y YN VSS VSS sg13_lv_nmos m=1 w=740n l=130n ng=1
MP5 Y YN VDD VDD sg13_lv_pmos m=1 w=1.12u l=130n ng=1
.ENDS
