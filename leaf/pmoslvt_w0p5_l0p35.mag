magic
tech sky130A
timestamp 1797958737
<< checkpaint >>
rect -648 -648 769 698
<< nwell >>
rect -18 -18 139 68
<< pmoslvt >>
rect 43 0 78 50
<< pdiff >>
rect 0 44 43 50
rect 0 6 13 44
rect 30 6 43 44
rect 0 0 43 6
rect 78 44 121 50
rect 78 6 91 44
rect 108 6 121 44
rect 78 0 121 6
<< pdiffc >>
rect 13 6 30 44
rect 91 6 108 44
<< poly >>
rect 43 50 78 63
rect 43 -13 78 0
<< locali >>
rect 13 44 30 52
rect 13 -2 30 6
rect 91 44 108 52
rect 91 -2 108 6
<< properties >>
string generator leaf/make_leaves.tcl
<< end >>
