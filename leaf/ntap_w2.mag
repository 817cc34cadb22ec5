magic
tech sky130A
timestamp 1797729500
<< checkpaint >>
rect -648 -648 691 848
<< nwell >>
rect -18 -18 61 218
<< nsubdiff >>
rect 0 194 43 200
rect 0 6 13 194
rect 30 6 43 194
rect 0 0 43 6
<< nsubdiffcont >>
rect 13 6 30 194
<< locali >>
rect 13 194 30 202
rect 13 -2 30 6
<< properties >>
string generator leaf/make_leaves.tcl
<< end >>
