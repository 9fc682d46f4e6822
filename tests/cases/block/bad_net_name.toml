# a net name that Verilog cannot take
module = "tmr_slice"

[ports]
inputs = ["a"]
outputs = ["y"]

[filler]
cells = ["dv_fill_1"]

[[instance]]
name = "u_y"
cell = "dv_inv_1"
pins = { A = "a", Y = "y[0" }
