# sg13g2_inv_1 listed without its layout, so it is simulated from the plain SPICE
[[cell]]
name = "sg13g2_buf_8"
parasitics = "c"

[[cell]]
name = "sg13g2_inv_1"
