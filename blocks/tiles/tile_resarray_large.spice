* seven strings of 28 units of 34 um in four rows, with dummies and ring
.include ../../build/spice/nevis.spice

.subckt tile_resarray_large d1_a d1_b d2_a d2_b d3_a d3_b d4_a d4_b d5_a d5_b d6_a d6_b d7_a d7_b dummy b
Xarray d1_a d1_b d2_a d2_b d3_a d3_b d4_a d4_b d5_a d5_b d6_a d6_b d7_a d7_b dummy b tile_dac_w0p35_l34_28_28_28_28_28_28_28_r4
.ends
