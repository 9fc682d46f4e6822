# an inverter whose input is left open
module = "tmr_slice"

[ports]
inputs = ["a"]
outputs = ["y", "z"]

[filler]
cells = ["dv_fill_1"]

[[instance]]
name = "u_y"
cell = "dv_inv_1"
pins = { A = "a", Y = "y" }

[[instance]]
name = "u_z"
cell = "dv_inv_1"
pins = { Y = "z" }
