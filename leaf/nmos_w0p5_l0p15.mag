magic
tech sky130A
timestamp 1797710438
<< checkpaint >>
rect -587 682 688 693
rect -617 680 718 682
rect -630 -630 731 680
rect -617 -632 718 -630
rect -587 -643 688 -632
<< nmos >>
rect 43 0 58 50
<< ndiff >>
rect 0 44 43 50
rect 0 6 13 44
rect 30 6 43 44
rect 0 0 43 6
rect 58 44 101 50
rect 58 6 71 44
rect 88 6 101 44
rect 58 0 101 6
<< ndiffc >>
rect 13 6 30 44
rect 71 6 88 44
<< poly >>
rect 43 50 58 63
rect 43 -13 58 0
<< locali >>
rect 13 44 30 52
rect 13 -2 30 6
rect 71 44 88 52
rect 71 -2 88 6
<< properties >>
string generator leaf/make_leaves.tcl
<< end >>
