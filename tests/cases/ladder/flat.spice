* flat quantizer in the extracted form; comparator 2 has a dummy with its gate on VSS between y and tail
.subckt quantizer INP INN CLK VREFP VREFN OUTP1 OUTP2 OUTP3 OUTP4 OUTP5 OUTP6 OUTP7 OUTN1 OUTN2 OUTN3 OUTN4 OUTN5 OUTN6 OUTN7 VDD VSS
R0 VREFN tap0 125k
R1 tap0 tap1 125k
R2 tap1 tap2 125k
R3 tap2 tap3 125k
R4 tap3 tap4 125k
R5 tap4 tap5 125k
R6 tap5 tap6 125k
R7 tap6 VREFP 125k
X1_1 xcompare1_x INP xcompare1_tail VSS sky130_fd_pr__nfet_01v8 w=3 l=0.8
X1_2 xcompare1_tail INN xcompare1_y VSS sky130_fd_pr__nfet_01v8 w=3 l=0.8
X1_p0 xcompare1_y tap0 xcompare1_tail VSS sky130_fd_pr__nfet_01v8 w=3 l=0.8
X1_n0 xcompare1_tail tap6 xcompare1_x VSS sky130_fd_pr__nfet_01v8 w=3 l=0.8
X1_d1 xcompare1_x VSS VSS VSS sky130_fd_pr__nfet_01v8 w=3 l=0.8
X1_d2 VSS VSS xcompare1_y VSS sky130_fd_pr__nfet_01v8 w=3 l=0.8
X1_t xcompare1_tail CLK VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=1
X1_r xcompare1_x CLK VDD VDD sky130_fd_pr__pfet_01v8 w=0.5 l=0.15
X2_1 xcompare2_x INP xcompare2_tail VSS sky130_fd_pr__nfet_01v8 w=3 l=0.8
X2_2 xcompare2_tail INN xcompare2_y VSS sky130_fd_pr__nfet_01v8 w=3 l=0.8
X2_p0 xcompare2_y tap1 xcompare2_tail VSS sky130_fd_pr__nfet_01v8 w=3 l=0.8
X2_n0 xcompare2_tail tap5 xcompare2_x VSS sky130_fd_pr__nfet_01v8 w=3 l=0.8
X2_d1 xcompare2_x VSS VSS VSS sky130_fd_pr__nfet_01v8 w=3 l=0.8
X2_d2 VSS VSS xcompare2_y VSS sky130_fd_pr__nfet_01v8 w=3 l=0.8
X2_t xcompare2_tail CLK VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=1
X2_r xcompare2_x CLK VDD VDD sky130_fd_pr__pfet_01v8 w=0.5 l=0.15
X2_d3 xcompare2_y VSS xcompare2_tail VSS sky130_fd_pr__nfet_01v8 w=3 l=0.8
X3_1 xcompare3_x INP xcompare3_tail VSS sky130_fd_pr__nfet_01v8 w=3 l=0.8
X3_2 xcompare3_tail INN xcompare3_y VSS sky130_fd_pr__nfet_01v8 w=3 l=0.8
X3_p0 xcompare3_y tap2 xcompare3_tail VSS sky130_fd_pr__nfet_01v8 w=3 l=0.8
X3_n0 xcompare3_tail tap4 xcompare3_x VSS sky130_fd_pr__nfet_01v8 w=3 l=0.8
X3_d1 xcompare3_x VSS VSS VSS sky130_fd_pr__nfet_01v8 w=3 l=0.8
X3_d2 VSS VSS xcompare3_y VSS sky130_fd_pr__nfet_01v8 w=3 l=0.8
X3_t xcompare3_tail CLK VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=1
X3_r xcompare3_x CLK VDD VDD sky130_fd_pr__pfet_01v8 w=0.5 l=0.15
X4_1 xcompare4_x INP xcompare4_tail VSS sky130_fd_pr__nfet_01v8 w=3 l=0.8
X4_2 xcompare4_tail INN xcompare4_y VSS sky130_fd_pr__nfet_01v8 w=3 l=0.8
X4_p0 xcompare4_y tap3 xcompare4_tail VSS sky130_fd_pr__nfet_01v8 w=3 l=0.8
X4_n0 xcompare4_tail tap3 xcompare4_x VSS sky130_fd_pr__nfet_01v8 w=3 l=0.8
X4_d1 xcompare4_x VSS VSS VSS sky130_fd_pr__nfet_01v8 w=3 l=0.8
X4_d2 VSS VSS xcompare4_y VSS sky130_fd_pr__nfet_01v8 w=3 l=0.8
X4_t xcompare4_tail CLK VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=1
X4_r xcompare4_x CLK VDD VDD sky130_fd_pr__pfet_01v8 w=0.5 l=0.15
X5_1 xcompare5_x INP xcompare5_tail VSS sky130_fd_pr__nfet_01v8 w=3 l=0.8
X5_2 xcompare5_tail INN xcompare5_y VSS sky130_fd_pr__nfet_01v8 w=3 l=0.8
X5_p0 xcompare5_y tap4 xcompare5_tail VSS sky130_fd_pr__nfet_01v8 w=3 l=0.8
X5_n0 xcompare5_tail tap2 xcompare5_x VSS sky130_fd_pr__nfet_01v8 w=3 l=0.8
X5_d1 xcompare5_x VSS VSS VSS sky130_fd_pr__nfet_01v8 w=3 l=0.8
X5_d2 VSS VSS xcompare5_y VSS sky130_fd_pr__nfet_01v8 w=3 l=0.8
X5_t xcompare5_tail CLK VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=1
X5_r xcompare5_x CLK VDD VDD sky130_fd_pr__pfet_01v8 w=0.5 l=0.15
X6_1 xcompare6_x INP xcompare6_tail VSS sky130_fd_pr__nfet_01v8 w=3 l=0.8
X6_2 xcompare6_tail INN xcompare6_y VSS sky130_fd_pr__nfet_01v8 w=3 l=0.8
X6_p0 xcompare6_y tap5 xcompare6_tail VSS sky130_fd_pr__nfet_01v8 w=3 l=0.8
X6_n0 xcompare6_tail tap1 xcompare6_x VSS sky130_fd_pr__nfet_01v8 w=3 l=0.8
X6_d1 xcompare6_x VSS VSS VSS sky130_fd_pr__nfet_01v8 w=3 l=0.8
X6_d2 VSS VSS xcompare6_y VSS sky130_fd_pr__nfet_01v8 w=3 l=0.8
X6_t xcompare6_tail CLK VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=1
X6_r xcompare6_x CLK VDD VDD sky130_fd_pr__pfet_01v8 w=0.5 l=0.15
X7_1 xcompare7_x INP xcompare7_tail VSS sky130_fd_pr__nfet_01v8 w=3 l=0.8
X7_2 xcompare7_tail INN xcompare7_y VSS sky130_fd_pr__nfet_01v8 w=3 l=0.8
X7_p0 xcompare7_y tap6 xcompare7_tail VSS sky130_fd_pr__nfet_01v8 w=3 l=0.8
X7_n0 xcompare7_tail tap0 xcompare7_x VSS sky130_fd_pr__nfet_01v8 w=3 l=0.8
X7_d1 xcompare7_x VSS VSS VSS sky130_fd_pr__nfet_01v8 w=3 l=0.8
X7_d2 VSS VSS xcompare7_y VSS sky130_fd_pr__nfet_01v8 w=3 l=0.8
X7_t xcompare7_tail CLK VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=1
X7_r xcompare7_x CLK VDD VDD sky130_fd_pr__pfet_01v8 w=0.5 l=0.15
C0 CLK tap6 2.4e-14
C1 tap6 CLK 0.5f
C2 INN tap0 23.7f
C3 tap0 tap6 3.69e-14
C4 tap6 tap0 0.01f
C5 tap3 VSS 10f
.ends
