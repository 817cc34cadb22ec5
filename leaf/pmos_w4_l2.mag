magic
tech sky130A
timestamp 1797889872
<< checkpaint >>
rect -648 -648 934 1048
<< nwell >>
rect -18 -18 304 418
<< pmos >>
rect 43 0 243 400
<< pdiff >>
rect 0 394 43 400
rect 0 6 13 394
rect 30 6 43 394
rect 0 0 43 6
rect 243 394 286 400
rect 243 6 256 394
rect 273 6 286 394
rect 243 0 286 6
<< pdiffc >>
rect 13 6 30 394
rect 256 6 273 394
<< poly >>
rect 43 400 243 413
rect 43 -13 243 0
<< locali >>
rect 13 394 30 402
rect 13 -2 30 6
rect 256 394 273 402
rect 256 -2 273 6
<< properties >>
string generator leaf/make_leaves.tcl
<< end >>
