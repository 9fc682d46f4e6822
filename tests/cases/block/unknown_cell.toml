# an instance of a cell that the library lacks
module = "tmr_slice"

[ports]
inputs = ["a"]
outputs = ["y"]

[filler]
cells = ["dv_fill_1"]

[[instance]]
name = "u_y"
cell = "dv_nosuch_1"
pins = { A = "a", Y = "y" }
