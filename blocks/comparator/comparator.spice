* strongARM comparator with signal and reference pairs and a NAND set-reset latch
.include ../../build/spice/nevis.spice

.subckt comparator INP INN REFP REFN CLK OUTP OUTN VDD VSS

* input pairs: x collects INP and REFN, y collects INN and REFP
* the reference pair is turned over (da on y) so that each side carries the two dummies of one pair
Xsignal x y INP INN tail VSS diffpair_nmos_w3_l0p8_f6
Xreference y x REFP REFN tail VSS diffpair_nmos_w3_l0p8_f6

* clocked tail, kept weak to lengthen the integration before the latch fires
Xtail tail CLK VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=1 m=1

* cross-coupled latch, latx above x falls when INP wins
Xlatchnx latx laty x VSS sky130_fd_pr__nfet_01v8 w=1 l=0.3 m=1
Xlatchny laty latx y VSS sky130_fd_pr__nfet_01v8 w=1 l=0.3 m=1
Xlatchpx latx laty VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.3 m=1
Xlatchpy laty latx VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.3 m=1

* reset to VDD while CLK is low
Xresetx x CLK VDD VDD sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 m=1
Xresety y CLK VDD VDD sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 m=1
Xresetlx latx CLK VDD VDD sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 m=1
Xresetly laty CLK VDD VDD sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 m=1

* set-reset latch, OUTP = NAND(latx, OUTN) and OUTN = NAND(laty, OUTP)
* the latch outputs drive the lower nfet (input B), whose gate load does not depend on the held state
Xnandp OUTN latx OUTP VDD VSS nand2
Xnandn OUTP laty OUTN VDD VSS nand2

.ends
