ota1 in its integrator: open-loop gain, loop margins, tail margin, output range, supply current and noise
.include blocks/ota/ota1.spice
.include blocks/bias/bias.spice

* from system/coefficients.toml: in1 4 and dac1 7 x 28 units of 34 um, c1 12 units of 10 um,
* next stage c2 30 and f2 17 units of 8.5 um; dc feedback ten
* times the input resistance; teststep gives about 20 mV of output a step; swing is the
* out_range row.
* Seven parallel elements are drawn as one body of a seventh of their length, because the
* kit's resistor subcircuit takes no multiplier.
.param ncap=12 teststep=12u rfeedback=5e6 swing=1.08

Xbias ibias vddb vddb vddb 0 bias
Xdut inp inn outp outn ref ibias vdd 0 ota1

* input strings vcm either side of VCM, dac strings held at VCM
Xinp vgp vcm 0 sky130_fd_pr__res_xhigh_po_0p35 l=136
Xinn vgn vcm 0 sky130_fd_pr__res_xhigh_po_0p35 l=136
Xdacp vgp vcm 0 sky130_fd_pr__res_xhigh_po_0p35 l=136
Xdacn vgn vcm 0 sky130_fd_pr__res_xhigh_po_0p35 l=136

* next stage's strings into virtual grounds at VCM; its capacitor sits between two
* ac grounds and does not load this output
Xnextp outp vcm 0 sky130_fd_pr__res_xhigh_po_0p35 l=255
Xnextn outn vcm 0 sky130_fd_pr__res_xhigh_po_0p35 l=255
Xforwardp outp vcm 0 sky130_fd_pr__res_xhigh_po_0p35 l=144.5
Xforwardn outn vcm 0 sky130_fd_pr__res_xhigh_po_0p35 l=144.5

* tail replica: the tail's two fingers at its gate voltage
Xreplica replica ibias vddr vddr sky130_fd_pr__pfet_01v8 w=2 l=1 m=2

.include benches/ota_ac.inc
.end
