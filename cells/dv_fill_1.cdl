* dv_fill_1: fill cell, rails and tap rings only

.SUBCKT dv_fill_1 VDD VSS
*.PININFO VDD:B VSS:B
.ENDS
