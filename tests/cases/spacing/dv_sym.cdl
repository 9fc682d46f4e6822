* dv_sym: x1 and x2 can be swapped without changing the circuit
.SUBCKT dv_sym A Y VSS
MN1 x1 A VSS VSS sg13_lv_nmos m=1 w=500n l=130n ng=1
MN2 x2 A VSS VSS sg13_lv_nmos m=1 w=500n l=130n ng=1
MN3 Y x1 VSS VSS sg13_lv_nmos m=1 w=500n l=130n ng=1
MN4 Y x2 VSS VSS sg13_lv_nmos m=1 w=500n l=130n ng=1
.ENDS
