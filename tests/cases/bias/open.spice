* the string stops short of VSS
.subckt bias top VSS
X1 top n1 VSS sky130_fd_pr__res_xhigh_po_0p35 l=8.5
X2 n1 n2 VSS sky130_fd_pr__res_xhigh_po_0p35 l=8.5
.ends
