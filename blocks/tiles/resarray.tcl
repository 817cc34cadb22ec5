# strings of 4, 8 and 12 short units in one row, and the first DAC's seven
# 28-unit elements of long units in four rows
set small [nevis::resarray tile_res -strings {r4 4 r8 8 r12 12} -w 0.35 -l 8.5 -ring 1]
nevis::draw [nevis::wrap tile_resarray [dict get $small plan]]

set large [nevis::resarray tile_dac -strings {d1 28 d2 28 d3 28 d4 28 d5 28 d6 28 d7 28} \
    -w 0.35 -l 34 -rows 4 -ring 1]
nevis::draw [nevis::wrap tile_resarray_large [dict get $large plan]]

# two short strings with a tie in place of a ring
set tie [nevis::resarray tile_tie -strings {a 2 b 2} -w 0.35 -l 8.5 -ring 0]
nevis::draw [nevis::wrap tile_resarray_tie [dict get $tie plan]]
