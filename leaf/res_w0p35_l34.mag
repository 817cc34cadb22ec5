magic
tech sky130A
timestamp 1797729848
<< checkpaint >>
rect -630 -630 665 4446
<< xpolycontact >>
rect 0 3600 35 3816
rect 0 0 35 216
<< xpolyres >>
rect 0 216 35 3600
<< properties >>
string generator leaf/make_leaves.tcl
<< end >>
