# small pair in its ring, and the large cross-coupled low-threshold pair of the offset row
set small [nevis::diffpair tile_pair -type nmos -w 1 -l 0.15 -fingers 2 -ring 1]
nevis::draw [nevis::wrap tile_diffpair_small [dict get $small plan]]

set large [nevis::diffpair tile_pair -type pmoslvt -w 2 -l 1 -fingers 8 -rows 2 -ring 1]
nevis::draw [nevis::wrap tile_diffpair [dict get $large plan]]
