# eighteen nfet fingers of 7.5 x 8 um under mim squares, the size of one quantizer tap store, in a p ring
set moscap [nevis::moscap tile_store -w 7.5 -l 8 -columns 3 -rows 6 -mim 1 -ring 1]
nevis::draw [nevis::wrap tile_moscap [dict get $moscap plan]]
