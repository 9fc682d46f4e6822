* dv_dfcml_maj3_1: DFCML majority voter
* Y = !CLK | MAJ, Y_N = !CLK | !MAJ with MAJ = (A & B) | (B & C) | (A & C).
* Both outputs precharge high while CLK is low. In evaluate the MAJ network
* pulls Y_N down, and the feedback device, gated by Y_N, pulls Y down unless
* Y_N has fallen first. The feedback is weak enough that the input network
* always wins. Series stacks are listed in the order they are drawn, the
* first device at the output.

.SUBCKT dv_dfcml_maj3_1 A B C CLK Y Y_N VDD VSS
*.PININFO A:I B:I C:I CLK:I Y:O Y_N:O VDD:B VSS:B
* precharge, two fingers on Y, which carries less of the cell's own
* capacitance than Y_N
MP0 Y CLK VDD VDD sg13_lv_pmos m=1 w=1.52u l=130n ng=1
MP2 Y CLK VDD VDD sg13_lv_pmos m=1 w=1.52u l=130n ng=1
MP1 Y_N CLK VDD VDD sg13_lv_pmos m=1 w=1.52u l=130n ng=1
* Y_N falls on MAJ: A.B, and C.(A+B)
MN0 Y_N A n1 VSS sg13_lv_nmos m=1 w=740n l=130n ng=1
MN1 n1 B t VSS sg13_lv_nmos m=1 w=740n l=130n ng=1
MN2 Y_N C n2 VSS sg13_lv_nmos m=1 w=740n l=130n ng=1
MN3 n2 A t VSS sg13_lv_nmos m=1 w=740n l=130n ng=1
MN4 n2 B t VSS sg13_lv_nmos m=1 w=740n l=130n ng=1
* feedback
MN5 Y Y_N t VSS sg13_lv_nmos m=1 w=150n l=500n ng=1
* footer, two fingers
MN6 t CLK VSS VSS sg13_lv_nmos m=1 w=740n l=130n ng=1
MN7 t CLK VSS VSS sg13_lv_nmos m=1 w=740n l=130n ng=1
.ENDS
