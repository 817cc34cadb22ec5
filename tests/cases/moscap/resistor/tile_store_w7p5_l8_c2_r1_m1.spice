* a device the hand figure has no formula for
.subckt tile_store_w7p5_l8_c2_r1_m1 top bottom
XR1 top bottom bottom sky130_fd_pr__res_xhigh_po_0p35 l=8.5 w=0.35
.ends
