* strongARM comparator with sampled signal and reference gates and a NAND set-reset latch
.include ../../build/spice/nevis.spice

.subckt comparator INP INN REFP REFN CLK OUTP OUTN VDD VSS

* input pairs on the held gates: x collects gp and rn, y collects gn and rp
* the reference pair is turned over (da on y) so that each side carries the two dummies of one pair
Xsignal x y gp gn tail VSS diffpair_nmos_w3_l0p8_f6
Xreference y x rp rn tail VSS diffpair_nmos_w3_l0p8_f6

* transmission gates, closed while CLK is low
* At mid-supply on slow silicon at 1.62 V and -40 C the nfet, its source 0.81 V above its body, and a
* pfet_01v8 both sit below threshold; the low-threshold pfet carries the tracking there.
Xsamplegp gp CLK INP VDD sky130_fd_pr__pfet_01v8_lvt w=0.5 l=0.35
Xsamplegn gn CLK INN VDD sky130_fd_pr__pfet_01v8_lvt w=0.5 l=0.35
Xsamplerp rp CLK REFP VDD sky130_fd_pr__pfet_01v8_lvt w=0.5 l=0.35
Xsamplern rn CLK REFN VDD sky130_fd_pr__pfet_01v8_lvt w=0.5 l=0.35
Xpassgp gp clkb INP VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15
Xpassgn gn clkb INN VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15
Xpassrp rp clkb REFP VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15
Xpassrn rn clkb REFN VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15

* hold capacitors, nfet gates on the held nodes
Xholdgp VSS gp VSS VSS sky130_fd_pr__nfet_01v8 w=7.5 l=8
Xholdgn VSS gn VSS VSS sky130_fd_pr__nfet_01v8 w=7.5 l=8
Xholdrp VSS rp VSS VSS sky130_fd_pr__nfet_01v8 w=7.5 l=8
Xholdrn VSS rn VSS VSS sky130_fd_pr__nfet_01v8 w=7.5 l=8

* clock inverse for the switches, and the tail's clock one gate later
Xinvertp clkb CLK VDD VDD sky130_fd_pr__pfet_01v8 w=0.5 l=0.15
Xinvertn clkb CLK VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15
Xdelayp clkd clkb VDD VDD sky130_fd_pr__pfet_01v8 w=0.5 l=0.15
Xdelayn clkd clkb VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15

* clocked tail, kept weak to lengthen the integration before the latch fires
Xtail tail clkd VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=1 m=1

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
