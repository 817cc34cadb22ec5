* second-integrator op-amp: two stages, Miller compensation, resistive common-mode sense
.include ../../build/spice/nevis.spice

.subckt ota2 INP INN OUTP OUTN VCM IBIAS VDD VSS

* current sources from the bias input: reference, fixed part of the input tail, common-mode
* tail, first-stage load reference and output loads
Xsources IBIAS tail ctail nref OUTP OUTN VDD VDD sources_pmos_w2_l1_m1_1_2_1_3_3_f2_i

* input pair in its own well; OUTP follows INP
Xinput firstn firstp INP INN tail tail input_pmoslvt_w4_l2_f4_r2

* first-stage loads
Xloads nref firstn firstp VSS VSS loads_nmos_w2_l1_m1_1_1_f2_i

* second stage
Xsecond OUTN OUTP firstp firstn VSS VSS second_nmos_w2_l1_f2

* common-mode loop: the sense node against VCM, the VCM side adds to the input tail; the
* well on VDD raises the pair's threshold, which keeps that side saturated
Xcmfb VSS tail sense VCM ctail VDD cmfb_pmoslvt_w4_l2_f2
Xsense OUTP sense OUTN sense VSS VSS sense_w0p35_l34_8_8

* Miller capacitors, top plates on the first-stage outputs
Xmiller firstp OUTN firstn OUTP VSS VSS miller_w5_l5_8_8

.ends
