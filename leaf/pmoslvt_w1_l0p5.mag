magic
tech sky130A
timestamp 1797729500
<< checkpaint >>
rect -648 -648 784 748
<< nwell >>
rect -18 -18 154 118
<< pmoslvt >>
rect 43 0 93 100
<< pdiff >>
rect 0 94 43 100
rect 0 6 13 94
rect 30 6 43 94
rect 0 0 43 6
rect 93 94 136 100
rect 93 6 106 94
rect 123 6 136 94
rect 93 0 136 6
<< pdiffc >>
rect 13 6 30 94
rect 106 6 123 94
<< poly >>
rect 43 100 93 113
rect 43 -13 93 0
<< locali >>
rect 13 94 30 102
rect 13 -2 30 6
rect 106 94 123 102
rect 106 -2 123 6
<< properties >>
string generator leaf/make_leaves.tcl
<< end >>
