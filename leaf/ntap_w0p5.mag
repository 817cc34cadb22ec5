magic
tech sky130A
timestamp 1797710438
<< checkpaint >>
rect -648 -648 691 698
<< nwell >>
rect -18 -18 61 68
<< nsubdiff >>
rect 0 44 43 50
rect 0 6 13 44
rect 30 6 43 44
rect 0 0 43 6
<< nsubdiffcont >>
rect 13 6 30 44
<< locali >>
rect 13 44 30 52
rect 13 -2 30 6
<< properties >>
string generator leaf/make_leaves.tcl
<< end >>
