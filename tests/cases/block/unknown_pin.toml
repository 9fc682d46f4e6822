# an inverter with a pin B
module = "tmr_slice"

[ports]
inputs = ["a"]
outputs = ["y"]

[filler]
cells = ["dv_fill_1"]

[[instance]]
name = "u_y"
cell = "dv_inv_1"
pins = { A = "a", B = "a", Y = "y" }
