# an instance of a cell that is planned but not drawn
module = "tmr_slice"

[ports]
inputs = ["a"]
outputs = ["y"]

[filler]
cells = ["dv_fill_1"]

[[instance]]
name = "u_filter"
cell = "dv_setfilter_1"
pins = { A = "a", Y = "y" }
