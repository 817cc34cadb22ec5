* four common-centroid capacitors of 8, 8, 16 and 32 mim units in a ring of dummy units and a p ring
.include ../../build/spice/nevis.spice

.subckt tile_caparray c1_top c1_bottom c2_top c2_bottom c3_top c3_bottom c4_top c4_bottom dummy b
Xarray c1_top c1_bottom c2_top c2_bottom c3_top c3_bottom c4_top c4_bottom dummy b tile_array_w10_l10_8_8_16_32
.ends
