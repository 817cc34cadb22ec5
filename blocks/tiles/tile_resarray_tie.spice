* two strings of two short units, the body tied beside the array
.include ../../build/spice/nevis.spice

.subckt tile_resarray_tie a_a a_b b_a b_b dummy b
Xarray a_a a_b b_a b_b dummy b tile_tie_w0p35_l8p5_2_2
.ends
