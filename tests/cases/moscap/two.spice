* two instances where the post script expects one
.subckt tile_moscap top bottom
Xone top bottom tile_store_w7p5_l8_c3_r6_m1
Xtwo top bottom tile_store_w7p5_l8_c3_r6_m1
.ends
