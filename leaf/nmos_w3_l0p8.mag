magic
tech sky130A
timestamp 1797710438
<< checkpaint >>
rect -587 932 753 943
rect -617 930 783 932
rect -630 -630 796 930
rect -617 -632 783 -630
rect -587 -643 753 -632
<< nmos >>
rect 43 0 123 300
<< ndiff >>
rect 0 294 43 300
rect 0 6 13 294
rect 30 6 43 294
rect 0 0 43 6
rect 123 294 166 300
rect 123 6 136 294
rect 153 6 166 294
rect 123 0 166 6
<< ndiffc >>
rect 13 6 30 294
rect 136 6 153 294
<< poly >>
rect 43 300 123 313
rect 43 -13 123 0
<< locali >>
rect 13 294 30 302
rect 13 -2 30 6
rect 136 294 153 302
rect 136 -2 153 6
<< properties >>
string generator leaf/make_leaves.tcl
<< end >>
