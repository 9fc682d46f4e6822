# an instance of a cell that is planned but not drawn
module = "tmr_slice"

[ports]
inputs = ["a", "a_n", "b", "b_n", "c", "c_n", "clk"]
outputs = ["y", "y_n"]

[filler]
cells = ["dv_fill_1"]

[[instance]]
name = "u_vote"
cell = "dv_dcml_maj3_1"
pins = { A = "a", A_N = "a_n", B = "b", B_N = "b_n", C = "c", C_N = "c_n", CLK = "clk", Y = "y", Y_N = "y_n" }
