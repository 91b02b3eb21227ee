# both kit cells of kitcells_macro.spice from their layout
[[cell]]
name = "sg13g2_buf_8"
parasitics = "c"

[[cell]]
name = "sg13g2_inv_1"
parasitics = "c"
