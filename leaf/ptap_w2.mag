magic
tech sky130A
timestamp 1797729500
<< checkpaint >>
rect -617 830 660 832
rect -630 -630 673 830
rect -617 -632 660 -630
<< psubdiff >>
rect 0 194 43 200
rect 0 6 13 194
rect 30 6 43 194
rect 0 0 43 6
<< psubdiffcont >>
rect 13 6 30 194
<< locali >>
rect 13 194 30 202
rect 13 -2 30 6
<< properties >>
string generator leaf/make_leaves.tcl
<< end >>
