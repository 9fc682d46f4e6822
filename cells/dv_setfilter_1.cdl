* dv_setfilter_1: SET filter, Y = A
* Four long-channel inverters make D, a copy of A delayed by about half a
* nanosecond. A C-element on A and D sets X low when both are high and high
* when both are low, and a weak inverter from Y holds X while they differ, so
* a pulse on A shorter than the delay never reaches Y. Series stacks are
* listed in the order they are drawn, the first device at X.

.SUBCKT dv_setfilter_1 A Y VDD VSS
*.PININFO A:I Y:O VDD:B VSS:B
* delay element
MN0 D1 A VSS VSS sg13_lv_nmos m=1 w=300n l=300n ng=1
MP0 D1 A VDD VDD sg13_lv_pmos m=1 w=300n l=300n ng=1
MN1 D2 D1 VSS VSS sg13_lv_nmos m=1 w=300n l=300n ng=1
MP1 D2 D1 VDD VDD sg13_lv_pmos m=1 w=300n l=300n ng=1
MN2 D3 D2 VSS VSS sg13_lv_nmos m=1 w=300n l=300n ng=1
MP2 D3 D2 VDD VDD sg13_lv_pmos m=1 w=300n l=300n ng=1
MN3 D D3 VSS VSS sg13_lv_nmos m=1 w=300n l=300n ng=1
MP3 D D3 VDD VDD sg13_lv_pmos m=1 w=300n l=300n ng=1
* guard gate: the delayed input at X, the data input at the rail
MN4 X D NC VSS sg13_lv_nmos m=1 w=740n l=130n ng=1
MN5 NC A VSS VSS sg13_lv_nmos m=1 w=740n l=130n ng=1
MP4 X D PC VDD sg13_lv_pmos m=1 w=1.12u l=130n ng=1
MP5 PC A VDD VDD sg13_lv_pmos m=1 w=1.12u l=130n ng=1
* keeper
MN6 X Y VSS VSS sg13_lv_nmos m=1 w=300n l=1u ng=1
MP6 X Y VDD VDD sg13_lv_pmos m=1 w=300n l=1u ng=1
* output inverter
MN7 Y X VSS VSS sg13_lv_nmos m=1 w=740n l=130n ng=1
MP7 Y X VDD VDD sg13_lv_pmos m=1 w=1.12u l=130n ng=1
.ENDS
