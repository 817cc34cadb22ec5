magic
tech sky130A
magscale 1 2
timestamp 1797730204
<< checkpaint >>
rect -1260 -1260 3316 3370
<< metal3 >>
rect 0 0 2056 2110
<< mimcap >>
rect 28 2066 2028 2082
rect 28 1826 1772 2066
rect 2012 1826 2028 2066
rect 28 82 2028 1826
<< mimcapcontact >>
rect 1772 1826 2012 2066
<< metal4 >>
rect 1771 2066 2013 2067
rect 1771 1826 1772 2066
rect 2012 1826 2013 2066
rect 1771 1825 2013 1826
<< properties >>
string generator leaf/make_leaves.tcl
<< end >>
