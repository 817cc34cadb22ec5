* 1:2:4 n mirror in its ring, reference diode-connected
.include ../../build/spice/nevis.spice

.subckt tile_mirror ref out1 out2 s b
Xmirror ref out1 out2 s b tile_mirror_nmos_w2_l1_m1_2_4_f2_d3
.ends
