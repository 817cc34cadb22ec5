magic
tech sky130A
magscale 1 2
timestamp 1797838544
<< checkpaint >>
rect -1260 -1355 3032 2926
<< nmos >>
rect 86 0 1686 1500
<< ndiff >>
rect 0 1488 86 1500
rect 0 12 26 1488
rect 60 12 86 1488
rect 0 0 86 12
rect 1686 1488 1772 1500
rect 1686 12 1712 1488
rect 1746 12 1772 1488
rect 1686 0 1772 12
<< ndiffc >>
rect 26 12 60 1488
rect 1712 12 1746 1488
<< psubdiff >>
rect 0 1640 1772 1666
rect 0 1606 26 1640
rect 1660 1606 1772 1640
rect 0 1580 1772 1606
<< psubdiffcont >>
rect 26 1606 1660 1640
<< poly >>
rect 86 1500 1686 1526
rect 86 -45 1686 0
rect 86 -79 102 -45
rect 1670 -79 1686 -45
rect 86 -95 1686 -79
<< polycont >>
rect 102 -79 1670 -45
<< locali >>
rect 0 1640 1772 1666
rect 0 1606 26 1640
rect 1660 1606 1772 1640
rect 0 1580 1772 1606
rect 26 1488 60 1580
rect 26 -4 60 12
rect 1712 1488 1746 1580
rect 1712 -4 1746 12
rect 0 -45 1772 -38
rect 0 -49 102 -45
rect 0 -83 26 -49
rect 60 -79 102 -49
rect 1670 -49 1772 -45
rect 1670 -79 1712 -49
rect 60 -83 1712 -79
rect 1746 -83 1772 -49
rect 0 -95 1772 -83
<< viali >>
rect 26 1606 1660 1640
rect 26 -83 60 -49
rect 1712 -83 1746 -49
<< metal1 >>
rect 0 1640 1772 1652
rect 0 1606 26 1640
rect 1660 1606 1772 1640
rect 0 1594 1772 1606
rect 0 -49 1772 -37
rect 0 -83 26 -49
rect 60 -83 1712 -49
rect 1746 -83 1772 -49
rect 0 -95 1772 -83
<< properties >>
string generator leaf/make_leaves.tcl
<< end >>
