* dv_tie_1: tie cell, HI = 1 and LO = 0
* Each output drives the other device's gate, so no pin sits on a gate
* of its own rail and the only stable state is HI high, LO low.

.SUBCKT dv_tie_1 HI LO VDD VSS
*.PININFO HI:O LO:O VDD:B VSS:B
MN0 LO HI VSS VSS sg13_lv_nmos m=1 w=500n l=130n ng=1
MP0 HI LO VDD VDD sg13_lv_pmos m=1 w=740n l=130n ng=1
.ENDS
