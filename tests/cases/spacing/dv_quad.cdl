* dv_quad: two pull-downs for each of two copies
.SUBCKT dv_quad A Q1 Q2 Q3 Q4 VSS
MN1 Q1 A VSS VSS sg13_lv_nmos m=1 w=500n l=130n ng=1
MN2 Q2 A VSS VSS sg13_lv_nmos m=1 w=500n l=130n ng=1
MN3 Q3 A VSS VSS sg13_lv_nmos m=1 w=500n l=130n ng=1
MN4 Q4 A VSS VSS sg13_lv_nmos m=1 w=500n l=130n ng=1
.ENDS
