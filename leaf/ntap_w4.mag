magic
tech sky130A
timestamp 1797752647
<< checkpaint >>
rect -648 -648 691 1048
<< nwell >>
rect -18 -18 61 418
<< nsubdiff >>
rect 0 394 43 400
rect 0 6 13 394
rect 30 6 43 394
rect 0 0 43 6
<< nsubdiffcont >>
rect 13 6 30 394
<< locali >>
rect 13 394 30 402
rect 13 -2 30 6
<< properties >>
string generator leaf/make_leaves.tcl
<< end >>
