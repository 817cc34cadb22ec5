* large cross-coupled common-centroid test pair in its own ring
.include ../../build/spice/nevis.spice

.subckt tile_diffpair da db ga gb s b
Xpair da db ga gb s b tile_pair_nmos_w3_l0p8_f8_r2
.ends
