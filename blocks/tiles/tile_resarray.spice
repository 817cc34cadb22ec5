* resistor strings of 4, 8 and 12 units of 8.5 um in one row, with dummies and ring
.include ../../build/spice/nevis.spice

.subckt tile_resarray r4_a r4_b r8_a r8_b r12_a r12_b dummy b
Xarray r4_a r4_b r8_a r8_b r12_a r12_b dummy b tile_res_w0p35_l8p5_4_8_12
.ends
