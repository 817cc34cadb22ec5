magic
tech sky130A
timestamp 1797710438
<< checkpaint >>
rect -648 -648 764 748
<< nwell >>
rect -18 -18 134 118
<< pmos >>
rect 43 0 73 100
<< pdiff >>
rect 0 94 43 100
rect 0 6 13 94
rect 30 6 43 94
rect 0 0 43 6
rect 73 94 116 100
rect 73 6 86 94
rect 103 6 116 94
rect 73 0 116 6
<< pdiffc >>
rect 13 6 30 94
rect 86 6 103 94
<< poly >>
rect 43 100 73 113
rect 43 -13 73 0
<< locali >>
rect 13 94 30 102
rect 13 -2 30 6
rect 86 94 103 102
rect 86 -2 103 6
<< properties >>
string generator leaf/make_leaves.tcl
<< end >>
