magic
tech sky130A
timestamp 1797710438
<< checkpaint >>
rect -617 672 660 674
rect -630 -630 673 672
rect -617 -632 660 -630
<< psubdiff >>
rect 0 36 43 42
rect 0 6 13 36
rect 30 6 43 36
rect 0 0 43 6
<< psubdiffcont >>
rect 13 6 30 36
<< locali >>
rect 13 36 30 44
rect 13 -2 30 6
<< properties >>
string generator leaf/make_leaves.tcl
<< end >>
