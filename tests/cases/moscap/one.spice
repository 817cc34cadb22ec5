* the small test capacitor of tests/test_moscap_post.py
.subckt tile_moscap top bottom
Xstore top bottom tile_store_w7p5_l8_c2_r1_m1
.ends
