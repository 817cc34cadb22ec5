* strongARM comparator with reference pair and NAND set-reset latch
.include ../../build/spice/nevis.spice

.subckt comparator INP INN REFP REFN CLK OUTP OUTN VDD VSS

Xsignal x y INP INN tail VSS diffpair_nmos_w2_l0p5_f4
Xreference y x REFP REFN tail VSS diffpair_nmos_w2_l0p5_f4

Xtail tail CLK VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=1 m=1

Xlatchnx latx laty x VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 m=1
Xlatchny laty latx y VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 m=1
Xlatchpx latx laty VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 m=1
Xlatchpy laty latx VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 m=1

Xresetx x CLK VDD VDD sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 m=1
Xresety y CLK VDD VDD sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 m=1
Xresetlx latx CLK VDD VDD sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 m=1
Xresetly laty CLK VDD VDD sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 m=1

Xnandp OUTN latx OUTP VDD VSS nand2
Xnandn OUTP laty OUTN VDD VSS nand2

.ends
