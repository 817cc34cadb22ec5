magic
tech sky130A
timestamp 1797752647
<< checkpaint >>
rect -587 732 2273 743
rect -617 730 2303 732
rect -630 -630 2316 730
rect -617 -632 2303 -630
rect -587 -643 2273 -632
<< nmos >>
rect 43 0 1643 100
<< ndiff >>
rect 0 94 43 100
rect 0 6 13 94
rect 30 6 43 94
rect 0 0 43 6
rect 1643 94 1686 100
rect 1643 6 1656 94
rect 1673 6 1686 94
rect 1643 0 1686 6
<< ndiffc >>
rect 13 6 30 94
rect 1656 6 1673 94
<< poly >>
rect 43 100 1643 113
rect 43 -13 1643 0
<< locali >>
rect 13 94 30 102
rect 13 -2 30 6
rect 1656 94 1673 102
rect 1656 -2 1673 6
<< properties >>
string generator leaf/make_leaves.tcl
<< end >>
