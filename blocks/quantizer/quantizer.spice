* 3-bit flash quantizer: seven comparators on one threshold ladder
.include ../comparator/comparator.spice

.subckt quantizer INP INN CLK VREFP VREFN OUTP1 OUTP2 OUTP3 OUTP4 OUTP5 OUTP6 OUTP7
+ OUTN1 OUTN2 OUTN3 OUTN4 OUTN5 OUTN6 OUTN7 VDD VSS

* threshold ladder from VREFN up: 26 units, six steps of 2 units, 26 units
* Tap j sits 26 + 2j of the 64 units above VREFN, so neighbouring taps are a
* sixty-fourth of VREFP - VREFN apart and tap 3 is the centre.
Xladder VREFP tap6 tap6 tap5 tap5 tap4 tap4 tap3 tap3 tap2 tap2 tap1 tap1 tap0 tap0 VREFN VSS VSS
+ ladder_w0p35_l8p5_26_2_2_2_2_2_2_26_r4

* charge storage on every tap against the reference pairs' kickback: 18 nfet
* fingers of 7.5 x 8 um (about 8 pF of gate at the taps' bias) with mim squares
* above them (2.2 pF), in a p ring
Xstore0 tap0 VSS store_w7p5_l8_c3_r6_m1
Xstore1 tap1 VSS store_w7p5_l8_c3_r6_m1
Xstore2 tap2 VSS store_w7p5_l8_c3_r6_m1
Xstore3 tap3 VSS store_w7p5_l8_c3_r6_m1
Xstore4 tap4 VSS store_w7p5_l8_c3_r6_m1
Xstore5 tap5 VSS store_w7p5_l8_c3_r6_m1
Xstore6 tap6 VSS store_w7p5_l8_c3_r6_m1

* comparator k trips at (2k - 8)/32 (VREFP - VREFN): REFP on tap k - 1, REFN on tap 7 - k
Xcompare1 INP INN tap0 tap6 CLK OUTP1 OUTN1 VDD VSS comparator
Xcompare2 INP INN tap1 tap5 CLK OUTP2 OUTN2 VDD VSS comparator
Xcompare3 INP INN tap2 tap4 CLK OUTP3 OUTN3 VDD VSS comparator
Xcompare4 INP INN tap3 tap3 CLK OUTP4 OUTN4 VDD VSS comparator
Xcompare5 INP INN tap4 tap2 CLK OUTP5 OUTN5 VDD VSS comparator
Xcompare6 INP INN tap5 tap1 CLK OUTP6 OUTN6 VDD VSS comparator
Xcompare7 INP INN tap6 tap0 CLK OUTP7 OUTN7 VDD VSS comparator

.ends
