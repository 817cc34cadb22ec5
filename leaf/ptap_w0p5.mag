magic
tech sky130A
timestamp 1797710438
<< checkpaint >>
rect -617 680 660 682
rect -630 -630 673 680
rect -617 -632 660 -630
<< psubdiff >>
rect 0 44 43 50
rect 0 6 13 44
rect 30 6 43 44
rect 0 0 43 6
<< psubdiffcont >>
rect 13 6 30 44
<< locali >>
rect 13 44 30 52
rect 13 -2 30 6
<< properties >>
string generator leaf/make_leaves.tcl
<< end >>
