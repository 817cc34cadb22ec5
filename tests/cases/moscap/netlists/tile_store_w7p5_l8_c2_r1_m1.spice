* two fingers and one mim square, as nevis writes them
.subckt tile_store_w7p5_l8_c2_r1_m1 top bottom
XM1 bottom top bottom bottom sky130_fd_pr__nfet_01v8 w=7.5 l=8
XC2 bottom top sky130_fd_pr__cap_mim_m3_1 w=7.59 l=7.59
XM3 bottom top bottom bottom sky130_fd_pr__nfet_01v8 w=7.5 l=8
.ends tile_store_w7p5_l8_c2_r1_m1
