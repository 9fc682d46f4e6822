* dv_pair with a device that the layout does not have
.SUBCKT dv_pair A Q1 Q2 VSS
MN1 Q1 A VSS VSS sg13_lv_nmos m=1 w=500n l=130n ng=1
MN2 Q2 A VSS VSS sg13_lv_nmos m=1 w=500n l=130n ng=1
MN3 Q2 Q1 VSS VSS sg13_lv_nmos m=1 w=500n l=130n ng=1
.ENDS
