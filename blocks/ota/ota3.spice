* third-integrator op-amp: two stages, Miller compensation, resistive common-mode sense
.include ../../build/spice/nevis.spice

.subckt ota3 INP INN OUTP OUTN VCM IBIAS VDD VSS

* current sources from the bias input: reference, fixed part of the input tail, common-mode
* tail, first-stage load reference and output loads; the common-mode pair must make up any
* mismatch between the load reference and the tail, so the fingers are 4 x 2 um
Xsources IBIAS tail ctail nrep OUTP OUTN VDD VDD sources_pmos_w4_l2_m1_1_2_1_4_4_f2_i

* the load reference's mirror output feeds nref through a replica of one input side, which
* holds that output near the tail's voltage like the fixed tail's, so the two match
Xnrep nref nref VCM VCM nrep nrep replica_pmoslvt_w4_l2_f4

* input pair in its own well; OUTP follows INP
Xinput firstn firstp INP INN tail tail input_pmoslvt_w4_l2_f8_r2

* first-stage loads at the second stage's current density, so that their reference diode
* sits at the voltage of their drains, and long for matching, as for the sources
Xloads nref firstn firstp VSS VSS loads_nmos_w4p2_l10_m1_1_1_f2_i

* second stage
Xsecond OUTN OUTP firstp firstn VSS VSS second_nmos_w2_l1_f2

* common-mode loop: the sense node against VCM, the VCM side adds to the input tail; the
* well on VDD raises the pair's threshold, which keeps that side saturated
Xcmfb dump tail sense VCM ctail VDD cmfb_pmoslvt_w4_l2_f4
Xsense OUTP sense OUTN sense VSS VSS sense_w0p35_l34_8_8

* the sense side drains into a replica of one input side rather than into VSS, so both
* sides of the pair see about the same drain voltage and need no offset to balance
Xdump VSS VSS VCM VCM dump dump replica_pmoslvt_w4_l2_f4

* Miller capacitors, top plates on the first-stage outputs
Xmiller firstp OUTN firstn OUTP VSS VSS miller_w5_l5_8_8

.ends
