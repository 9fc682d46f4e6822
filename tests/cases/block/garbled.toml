# cut off in the middle of an instance
module = "tmr_slice"

[[instance]]
name = "u_y
cell = "dv_inv_1"
