magic
tech sky130A
timestamp 1797889872
<< checkpaint >>
rect -617 1050 660 1052
rect -630 -630 673 1050
rect -617 -632 660 -630
<< psubdiff >>
rect 0 414 43 420
rect 0 6 13 414
rect 30 6 43 414
rect 0 0 43 6
<< psubdiffcont >>
rect 13 6 30 414
<< locali >>
rect 13 414 30 422
rect 13 -2 30 6
<< properties >>
string generator leaf/make_leaves.tcl
<< end >>
