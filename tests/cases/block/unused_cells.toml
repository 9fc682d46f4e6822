# inverters alone: no tie cell, and no filler step
module = "tmr_slice"

[ports]
inputs = ["a"]
outputs = ["y"]

[[instance]]
name = "u_y"
cell = "dv_inv_1"
pins = { A = "a", Y = "y" }
