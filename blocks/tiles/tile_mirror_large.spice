* 2:2:4:4 p mirror in two interdigitated rows, with its gate as a port
.include ../../build/spice/nevis.spice

.subckt tile_mirror_large g ref out1 out2 out3 s b
Xmirror g ref out1 out2 out3 s b tile_mirror_pmos_w2_l1_m2_2_4_4_f2_g_i_r2
.ends
