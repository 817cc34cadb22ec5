# the 1:2:4 mirror of the ratio row with three dummies a row end, and a two-row interdigitated p mirror with its gate free
set small [nevis::mirror tile_mirror -type nmos -w 2 -l 1 -ratios {1 2 4} -dummies 3 -ring 1]
nevis::draw [nevis::wrap tile_mirror [dict get $small plan]]

set large [nevis::mirror tile_mirror -type pmos -w 2 -l 1 -ratios {2 2 4 4} -rows 2 -pattern interdigitated -diode 0 -ring 1]
nevis::draw [nevis::wrap tile_mirror_large [dict get $large plan]]
