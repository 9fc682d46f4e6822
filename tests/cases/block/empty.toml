# ports and filler, but no instance
module = "tmr_slice"

[ports]
inputs = ["a"]
outputs = ["y"]

[filler]
cells = ["dv_fill_1"]
