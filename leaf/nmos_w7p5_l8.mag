magic
tech sky130A
timestamp 1797841702
<< checkpaint >>
rect -587 1382 1473 1393
rect -617 1380 1503 1382
rect -630 -630 1516 1380
rect -617 -632 1503 -630
rect -587 -643 1473 -632
<< nmos >>
rect 43 0 843 750
<< ndiff >>
rect 0 744 43 750
rect 0 6 13 744
rect 30 6 43 744
rect 0 0 43 6
rect 843 744 886 750
rect 843 6 856 744
rect 873 6 886 744
rect 843 0 886 6
<< ndiffc >>
rect 13 6 30 744
rect 856 6 873 744
<< poly >>
rect 43 750 843 763
rect 43 -13 843 0
<< locali >>
rect 13 744 30 752
rect 13 -2 30 6
rect 856 744 873 752
rect 856 -2 873 6
<< properties >>
string generator leaf/make_leaves.tcl
<< end >>
