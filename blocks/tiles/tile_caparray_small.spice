* two common-centroid capacitors of 2 small mim units in a ring of dummy units and a p ring
.include ../../build/spice/nevis.spice

.subckt tile_caparray_small c1_top c1_bottom c2_top c2_bottom dummy b
Xarray c1_top c1_bottom c2_top c2_bottom dummy b tile_array_w5_l5_2_2
.ends
