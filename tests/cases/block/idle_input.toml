# an input port that goes nowhere
module = "tmr_slice"

[ports]
inputs = ["a", "b"]
outputs = ["y"]

[filler]
cells = ["dv_fill_1"]

[[instance]]
name = "u_y"
cell = "dv_inv_1"
pins = { A = "a", Y = "y" }
