magic
tech sky130A
timestamp 1797710438
<< checkpaint >>
rect -587 732 688 743
rect -617 730 718 732
rect -630 -630 731 730
rect -617 -632 718 -630
rect -587 -643 688 -632
<< nmos >>
rect 43 0 58 100
<< ndiff >>
rect 0 94 43 100
rect 0 6 13 94
rect 30 6 43 94
rect 0 0 43 6
rect 58 94 101 100
rect 58 6 71 94
rect 88 6 101 94
rect 58 0 101 6
<< ndiffc >>
rect 13 6 30 94
rect 71 6 88 94
<< poly >>
rect 43 100 58 113
rect 43 -13 58 0
<< locali >>
rect 13 94 30 102
rect 13 -2 30 6
rect 71 94 88 102
rect 71 -2 88 6
<< properties >>
string generator leaf/make_leaves.tcl
<< end >>
