* dv_pair, cut off inside a device line
.SUBCKT dv_pair A Q1 Q2 VSS
MN1 Q1 A VSS
