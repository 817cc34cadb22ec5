* small p pair inside an n guard ring that shares its well
.include ../../build/spice/nevis.spice

.subckt tile_ring_n da db ga gb s b
Xpair da db ga gb s b tile_ringed_pmoslvt_w1_l0p5_f2
.ends
