magic
tech sky130A
magscale 1 2
timestamp 1797730204
<< checkpaint >>
rect -1260 -1260 2316 2370
<< metal3 >>
rect 0 0 1056 1110
<< mimcap >>
rect 28 1066 1028 1082
rect 28 826 772 1066
rect 1012 826 1028 1066
rect 28 82 1028 826
<< mimcapcontact >>
rect 772 826 1012 1066
<< metal4 >>
rect 771 1066 1013 1067
rect 771 826 772 1066
rect 1012 826 1013 1066
rect 771 825 1013 826
<< properties >>
string generator leaf/make_leaves.tcl
<< end >>
