magic
tech sky130A
timestamp 1797710438
<< checkpaint >>
rect -587 674 773 685
rect -617 672 803 674
rect -630 -630 816 672
rect -617 -632 803 -630
rect -587 -643 773 -632
<< nmos >>
rect 43 0 143 42
<< ndiff >>
rect 0 36 43 42
rect 0 6 13 36
rect 30 6 43 36
rect 0 0 43 6
rect 143 36 186 42
rect 143 6 156 36
rect 173 6 186 36
rect 143 0 186 6
<< ndiffc >>
rect 13 6 30 36
rect 156 6 173 36
<< poly >>
rect 43 42 143 55
rect 43 -13 143 0
<< locali >>
rect 13 36 30 44
rect 13 -2 30 6
rect 156 36 173 44
rect 156 -2 173 6
<< properties >>
string generator leaf/make_leaves.tcl
<< end >>
