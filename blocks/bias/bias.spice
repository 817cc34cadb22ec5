* self-biased current reference: a beta multiplier on res_xhigh_po with its start-up and cascoded n outputs
.include ../../build/spice/nevis.spice

.subckt bias IB1 IB2 IB3 VDD VSS

* p mirror: the diode on pgate and one copy each for the multiplier, the output reference and the cascode bias
Xpmirror pgate ngate outgate cascode VDD VDD bias_pmos_w2_l1_m2_2_2_2_f2_i_r2

* beta multiplier: the wide device has ten times the unit's width, split in two halves around it
Xwide1 pgate ngate rtop VSS sky130_fd_pr__nfet_01v8 w=2 l=1 m=10
Xunit ngate ngate VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=1 m=2
Xwide2 pgate ngate rtop VSS sky130_fd_pr__nfet_01v8 w=2 l=1 m=10
Xresistor rtop VSS VSS VSS bias_w0p35_l8p5_5

* start-up
* Conducts only while pgate - ngate exceeds its threshold, which happens in the zero-current state alone;
* running, the difference is about 0.4 V and the device is off.
Xstart ngate ngate pgate VDD sky130_fd_pr__pfet_01v8 w=2 l=1 m=1

* cascode gate, a narrow diode at one unit, 0.10 to 0.16 V above the output mirror's gate
Xcasbias cascode cascode VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=1 m=1

* output mirror, its reference held by a cascode whose drain is the common gate
Xnmirror outgate mid0 mid1 mid2 mid3 VSS VSS bias_nmos_w2_l1_m2_4_2_2_f2_g_i_d3_r2
Xcascode0 outgate cascode mid0 VSS sky130_fd_pr__nfet_01v8 w=2 l=1 m=2
Xcascode1 IB1 cascode mid1 VSS sky130_fd_pr__nfet_01v8 w=2 l=1 m=4
Xcascode2 IB2 cascode mid2 VSS sky130_fd_pr__nfet_01v8 w=2 l=1 m=2
Xcascode3 IB3 cascode mid3 VSS sky130_fd_pr__nfet_01v8 w=2 l=1 m=2

.ends
