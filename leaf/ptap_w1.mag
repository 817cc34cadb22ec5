magic
tech sky130A
timestamp 1797710438
<< checkpaint >>
rect -617 730 660 732
rect -630 -630 673 730
rect -617 -632 660 -630
<< psubdiff >>
rect 0 94 43 100
rect 0 6 13 94
rect 30 6 43 94
rect 0 0 43 6
<< psubdiffcont >>
rect 13 6 30 94
<< locali >>
rect 13 94 30 102
rect 13 -2 30 6
<< properties >>
string generator leaf/make_leaves.tcl
<< end >>
