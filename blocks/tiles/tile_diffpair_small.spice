* small common-centroid test pair in its own ring
.include ../../build/spice/nevis.spice

.subckt tile_diffpair_small da db ga gb s b
Xpair da db ga gb s b tile_pair_nmos_w1_l0p15_f2
.ends
