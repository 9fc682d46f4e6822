* the ports of dv_tmrdff_1, for the flip-flop tests that run no ngspice
.subckt dv_tmrdff_1 D CLK RESET_B Q VDD VSS
.ends dv_tmrdff_1
