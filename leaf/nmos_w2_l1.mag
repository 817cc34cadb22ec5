magic
tech sky130A
timestamp 1797729500
<< checkpaint >>
rect -587 832 773 843
rect -617 830 803 832
rect -630 -630 816 830
rect -617 -632 803 -630
rect -587 -643 773 -632
<< nmos >>
rect 43 0 143 200
<< ndiff >>
rect 0 194 43 200
rect 0 6 13 194
rect 30 6 43 194
rect 0 0 43 6
rect 143 194 186 200
rect 143 6 156 194
rect 173 6 186 194
rect 143 0 186 6
<< ndiffc >>
rect 13 6 30 194
rect 156 6 173 194
<< poly >>
rect 43 200 143 213
rect 43 -13 143 0
<< locali >>
rect 13 194 30 202
rect 13 -2 30 6
rect 156 194 173 202
rect 156 -2 173 6
<< properties >>
string generator leaf/make_leaves.tcl
<< end >>
