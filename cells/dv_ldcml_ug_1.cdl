* dv_ldcml_ug_1: latched DCML universal gate
* Y = !CLK | (A & B), Y_N = !CLK | !(A & B). Both outputs precharge high
* while CLK is low. OR and NOR come from exchanging each input with its
* complement at the instance. Series stacks are listed in the order they
* are drawn, the first device at the output.

.SUBCKT dv_ldcml_ug_1 A A_N B B_N CLK Y Y_N VDD VSS
*.PININFO A:I A_N:I B:I B_N:I CLK:I Y:O Y_N:O VDD:B VSS:B
* precharge
MP0 Y CLK VDD VDD sg13_lv_pmos m=1 w=1.12u l=130n ng=1
MP1 Y_N CLK VDD VDD sg13_lv_pmos m=1 w=1.12u l=130n ng=1
* cross-coupled keepers
MP2 Y Y_N VDD VDD sg13_lv_pmos m=1 w=300n l=130n ng=1
MP3 Y_N Y VDD VDD sg13_lv_pmos m=1 w=300n l=130n ng=1
* Y_N falls on A.B
MN0 Y_N A n1 VSS sg13_lv_nmos m=1 w=740n l=130n ng=1
MN1 n1 B t VSS sg13_lv_nmos m=1 w=740n l=130n ng=1
* Y falls on !A + !B
MN2 Y A_N t VSS sg13_lv_nmos m=1 w=740n l=130n ng=1
MN3 Y B_N t VSS sg13_lv_nmos m=1 w=740n l=130n ng=1
* footer, two fingers
MN4 t CLK VSS VSS sg13_lv_nmos m=1 w=740n l=130n ng=1
MN5 t CLK VSS VSS sg13_lv_nmos m=1 w=740n l=130n ng=1
.ENDS
