# an n ring sharing the well of the p pair it guards; the p ring is the pairs'
set pair [nevis::diffpair tile_ringed -type pmoslvt -w 1 -l 0.5 -fingers 2 -ring 1]
nevis::draw [nevis::wrap tile_ring_n [dict get $pair plan]]
