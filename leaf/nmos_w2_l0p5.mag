magic
tech sky130A
timestamp 1797708729
<< checkpaint >>
rect -587 832 723 843
rect -617 830 753 832
rect -630 -630 766 830
rect -617 -632 753 -630
rect -587 -643 723 -632
<< nmos >>
rect 43 0 93 200
<< ndiff >>
rect 0 194 43 200
rect 0 6 13 194
rect 30 6 43 194
rect 0 0 43 6
rect 93 194 136 200
rect 93 6 106 194
rect 123 6 136 194
rect 93 0 136 6
<< ndiffc >>
rect 13 6 30 194
rect 106 6 123 194
<< poly >>
rect 43 200 93 213
rect 43 -13 93 0
<< locali >>
rect 13 194 30 202
rect 13 -2 30 6
rect 106 194 123 202
rect 106 -2 123 6
<< properties >>
string generator leaf/make_leaves.tcl
<< end >>
