* large cross-coupled common-centroid pair of low-threshold p fingers in its own ring
.include ../../build/spice/nevis.spice

.subckt tile_diffpair da db ga gb s b
Xpair da db ga gb s b tile_pair_pmoslvt_w2_l1_f8_r2
.ends
