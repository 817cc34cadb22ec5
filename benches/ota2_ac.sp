ota2 in its integrator: open-loop gain, loop margins, tail margin, output range, supply current and noise
.include blocks/ota/ota2.spice
.include blocks/bias/bias.spice

* from system/coefficients.toml: c2 30 units of 8.5 um, c2 4 units of 10 um, next stage
* c3 66 units of 8.5 um; dc feedback ten
* times the input resistance; teststep gives about 20 mV of output a step; swing is the
* out_range row
.param ncap=4 teststep=22u rfeedback=18.7e6 swing=1.159

Xbias vddb ibias vddb vddb 0 bias
Xdut inp inn outp outn ref ibias vdd 0 ota2

* input strings vcm either side of VCM
Xinp vgp vcm 0 sky130_fd_pr__res_xhigh_po_0p35 l=255
Xinn vgn vcm 0 sky130_fd_pr__res_xhigh_po_0p35 l=255

* next stage's strings into a virtual ground at VCM
Xnextp outp vcm 0 sky130_fd_pr__res_xhigh_po_0p35 l=561
Xnextn outn vcm 0 sky130_fd_pr__res_xhigh_po_0p35 l=561

* tail replica: the tail's two fingers at its gate voltage
Xreplica replica ibias vddr vddr sky130_fd_pr__pfet_01v8 w=2 l=1 m=2

.include benches/ota_ac.inc
.end
