# four capacitors of 8, 8, 16 and 32 units of 10 x 10 um, and two of 2 units of 5 x 5 um, in p rings
set array [nevis::caparray tile_array -caps {c1 8 c2 8 c3 16 c4 32} -w 10 -l 10 -ring 1]
nevis::draw [nevis::wrap tile_caparray [dict get $array plan]]

set small [nevis::caparray tile_array -caps {c1 2 c2 2} -w 5 -l 5 -ring 1]
nevis::draw [nevis::wrap tile_caparray_small [dict get $small plan]]
