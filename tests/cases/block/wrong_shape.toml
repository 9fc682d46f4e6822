# instances given as a string, not as tables
module = "tmr_slice"
instance = "u_y"
