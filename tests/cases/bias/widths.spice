* wide device of six fingers with drain and source either way, unit device of two, one unrelated finger
.subckt bias pgate ngate rtop VSS
X1 pgate ngate rtop VSS sky130_fd_pr__nfet_01v8 ad=1 pd=1 as=1 ps=1 w=2 l=1
X2 rtop ngate pgate VSS sky130_fd_pr__nfet_01v8 ad=1 pd=1 as=1 ps=1 w=2 l=1
X3 pgate ngate rtop VSS sky130_fd_pr__nfet_01v8 ad=1 pd=1 as=1 ps=1 w=2 l=1
X4 ngate ngate VSS VSS sky130_fd_pr__nfet_01v8 ad=1 pd=1 as=1 ps=1 w=1 l=1
X5 VSS ngate ngate VSS sky130_fd_pr__nfet_01v8 ad=1 pd=1 as=1 ps=1 w=1 l=1
X6 pgate pgate VSS VSS sky130_fd_pr__nfet_01v8 ad=1 pd=1 as=1 ps=1 w=2 l=1
.ends
