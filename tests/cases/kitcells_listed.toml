# both kit cells of kitcells_macro.spice from their layout
[[cell]]
name = "sg13g2_buf_8"
parasitics = "c"

[[cell]]
name = "sg13g2_inv_1"
parasitics = "c"

[[bench]]
name = "model"
command = "python3 -m lorgate.model"
cell = ["seq", "sg13g2_buf_8", "sg13g2_inv_1"]

[[bench]]
name = "short"
command = "python3 -m lorgate.model"
cell = ["seq", "sg13g2_buf_8"]
