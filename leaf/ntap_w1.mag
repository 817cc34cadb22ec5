magic
tech sky130A
timestamp 1797710438
<< checkpaint >>
rect -648 -648 691 748
<< nwell >>
rect -18 -18 61 118
<< nsubdiff >>
rect 0 94 43 100
rect 0 6 13 94
rect 30 6 43 94
rect 0 0 43 6
<< nsubdiffcont >>
rect 13 6 30 94
<< locali >>
rect 13 94 30 102
rect 13 -2 30 6
<< properties >>
string generator leaf/make_leaves.tcl
<< end >>
