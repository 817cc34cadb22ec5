* MOS capacitor of eighteen nfet fingers with mim squares stacked above, in a p ring
.include ../../build/spice/nevis.spice

.subckt tile_moscap top bottom
Xstore top bottom tile_store_w7p5_l8_c3_r6_m1
.ends
