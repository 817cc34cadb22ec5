magic
tech sky130A
timestamp 1797729848
<< checkpaint >>
rect -630 -630 665 1896
<< xpolycontact >>
rect 0 1050 35 1266
rect 0 0 35 216
<< xpolyres >>
rect 0 216 35 1050
<< properties >>
string generator leaf/make_leaves.tcl
<< end >>
