* three units from top to VSS, two dummies, an unrelated unit elsewhere
.subckt bias top VSS other
X1 top n1 VSS sky130_fd_pr__res_xhigh_po_0p35 l=8.5
X2 VSS VSS VSS sky130_fd_pr__res_xhigh_po_0p35 l=8.5
X3 n2 n1 VSS sky130_fd_pr__res_xhigh_po_0p35 l=8.5
X4 n2 VSS VSS sky130_fd_pr__res_xhigh_po_0p35 l=8.5
X5 dummy dummy VSS sky130_fd_pr__res_xhigh_po_0p35 l=8.5
X6 other VDD VSS sky130_fd_pr__res_xhigh_po_0p69 l=4
.ends
