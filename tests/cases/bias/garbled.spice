* a unit without its length
.subckt bias top VSS
X1 top VSS VSS sky130_fd_pr__res_xhigh_po_0p35 w=0.35
.ends
