magic
tech sky130A
timestamp 1797889872
<< checkpaint >>
rect -587 1052 1673 1063
rect -617 1050 1703 1052
rect -630 -630 1716 1050
rect -617 -632 1703 -630
rect -587 -643 1673 -632
<< nmos >>
rect 43 0 1043 420
<< ndiff >>
rect 0 414 43 420
rect 0 6 13 414
rect 30 6 43 414
rect 0 0 43 6
rect 1043 414 1086 420
rect 1043 6 1056 414
rect 1073 6 1086 414
rect 1043 0 1086 6
<< ndiffc >>
rect 13 6 30 414
rect 1056 6 1073 414
<< poly >>
rect 43 420 1043 433
rect 43 -13 1043 0
<< locali >>
rect 13 414 30 422
rect 13 -2 30 6
rect 1056 414 1073 422
rect 1056 -2 1073 6
<< properties >>
string generator leaf/make_leaves.tcl
<< end >>
