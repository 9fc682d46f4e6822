* dv_dcml_maj3_1: DCML majority voter
* Y = !CLK | MAJ, Y_N = !CLK | !MAJ with MAJ = (A & B) | (B & C) | (A & C).
* Both outputs precharge high while CLK is low and float in evaluate unless
* pulled down. Series stacks are listed in the order they are drawn, the
* first device at the output.

.SUBCKT dv_dcml_maj3_1 A A_N B B_N C C_N CLK Y Y_N VDD VSS
*.PININFO A:I A_N:I B:I B_N:I C:I C_N:I CLK:I Y:O Y_N:O VDD:B VSS:B
* precharge
MP0 Y CLK VDD VDD sg13_lv_pmos m=1 w=1.12u l=130n ng=1
MP1 Y_N CLK VDD VDD sg13_lv_pmos m=1 w=1.12u l=130n ng=1
* Y_N falls on MAJ: A.B, and C.(A+B)
MN0 Y_N A n1 VSS sg13_lv_nmos m=1 w=740n l=130n ng=1
MN1 n1 B t VSS sg13_lv_nmos m=1 w=740n l=130n ng=1
MN2 Y_N C n2 VSS sg13_lv_nmos m=1 w=740n l=130n ng=1
MN3 n2 A t VSS sg13_lv_nmos m=1 w=740n l=130n ng=1
MN4 n2 B t VSS sg13_lv_nmos m=1 w=740n l=130n ng=1
* Y falls on !MAJ, the same network on the complements
MN5 Y A_N m1 VSS sg13_lv_nmos m=1 w=740n l=130n ng=1
MN6 m1 B_N t VSS sg13_lv_nmos m=1 w=740n l=130n ng=1
MN7 Y C_N m2 VSS sg13_lv_nmos m=1 w=740n l=130n ng=1
MN8 m2 A_N t VSS sg13_lv_nmos m=1 w=740n l=130n ng=1
MN9 m2 B_N t VSS sg13_lv_nmos m=1 w=740n l=130n ng=1
* footer, two fingers
MN10 t CLK VSS VSS sg13_lv_nmos m=1 w=740n l=130n ng=1
MN11 t CLK VSS VSS sg13_lv_nmos m=1 w=740n l=130n ng=1
.ENDS
