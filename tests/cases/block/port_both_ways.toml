# one port listed as an input and as an output, and an output listed twice
module = "tmr_slice"

[ports]
inputs = ["a"]
outputs = ["a", "y", "y"]

[filler]
cells = ["dv_fill_1"]

[[instance]]
name = "u_y"
cell = "dv_inv_1"
pins = { A = "a", Y = "y" }
