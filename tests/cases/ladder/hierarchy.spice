* hierarchical quantizer in the schematic form, each pair with a dummy at either end
* whose gate and one side are on the pair's bulk, as the pair tiler draws them

.subckt pair da db ga gb s b
XM1 b b da b sky130_fd_pr__nfet_01v8 w=3 l=0.8
XM2 da ga s b sky130_fd_pr__nfet_01v8 w=3 l=0.8
XM3 s gb db b sky130_fd_pr__nfet_01v8 w=3 l=0.8
XM4 db b b b sky130_fd_pr__nfet_01v8 w=3 l=0.8
.ends

.subckt comparator INP INN REFP REFN CLK OUTP OUTN VDD VSS
Xsignal x y INP INN tail VSS pair
Xreference y x REFP REFN tail VSS pair
Xtail tail CLK VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=1
Xresetx x CLK VDD VDD sky130_fd_pr__pfet_01v8 w=0.5 l=0.15
Xresety y CLK VDD VDD sky130_fd_pr__pfet_01v8 w=0.5 l=0.15
.ends

.subckt quantizer INP INN CLK VREFP VREFN OUTP1 OUTP2 OUTP3 OUTP4 OUTP5 OUTP6 OUTP7
+ OUTN1 OUTN2 OUTN3 OUTN4 OUTN5 OUTN6 OUTN7 VDD VSS
Rbottom VREFN tap0 1.625meg
R1 tap0 tap1 125k
R2 tap1 tap2 125k
R3 tap2 tap3 125k
R4 tap3 tap4 125k
R5 tap4 tap5 125k
R6 tap5 tap6 125k
Rtop tap6 VREFP 1.625meg
Xcompare1 INP INN tap0 tap6 CLK OUTP1 OUTN1 VDD VSS comparator
Xcompare2 INP INN tap1 tap5 CLK OUTP2 OUTN2 VDD VSS comparator
Xcompare3 INP INN tap2 tap4 CLK OUTP3 OUTN3 VDD VSS comparator
Xcompare4 INP INN tap3 tap3 CLK OUTP4 OUTN4 VDD VSS comparator
Xcompare5 INP INN tap4 tap2 CLK OUTP5 OUTN5 VDD VSS comparator
* comparator 6 takes its REFN from the bottom of the ladder
Xcompare6 INP INN tap5 VREFN CLK OUTP6 OUTN6 VDD VSS comparator
Xcompare7 INP INN tap6 tap0 CLK OUTP7 OUTN7 VDD VSS comparator
.ends
