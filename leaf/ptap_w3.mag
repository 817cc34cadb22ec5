magic
tech sky130A
timestamp 1797710438
<< checkpaint >>
rect -617 930 660 932
rect -630 -630 673 930
rect -617 -632 660 -630
<< psubdiff >>
rect 0 294 43 300
rect 0 6 13 294
rect 30 6 43 294
rect 0 0 43 6
<< psubdiffcont >>
rect 13 6 30 294
<< locali >>
rect 13 294 30 302
rect 13 -2 30 6
<< properties >>
string generator leaf/make_leaves.tcl
<< end >>
