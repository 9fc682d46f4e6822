# an instance of a cell that is planned but not drawn
module = "tmr_slice"

[ports]
inputs = ["a", "b", "c"]
outputs = ["y"]

[filler]
cells = ["dv_fill_1"]

[[instance]]
name = "u_vote"
cell = "dv_maj3_1"
pins = { A = "a", B = "b", C = "c", Y = "y" }
