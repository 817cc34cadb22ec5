ota3 in its integrator: open-loop gain, loop margins, tail margin, output range, supply current and noise
.include blocks/ota/ota3.spice
.include blocks/bias/bias.spice

* from system/coefficients.toml, units of 8.5 um: c3 66, f2 17, in3 15, dac3a 7 x 55 and
* dac3b 7 x 116, c3 25 units of 10 um; dc feedback ten
* times the input resistance; teststep gives about 20 mV of output a step; swing is the
* out_range row.
* Seven parallel elements are drawn as one body of a seventh of their length, because the
* kit's resistor subcircuit takes no multiplier.
.param ncap=25 teststep=22u rfeedback=1.9e6 swing=0.867

Xbias vddb vddb ibias vddb 0 bias
Xdut inp inn outp outn ref ibias vdd 0 ota3

* input strings: in3 vcm either side of VCM, the others held at VCM
Xinp vgp vcm 0 sky130_fd_pr__res_xhigh_po_0p35 l=127.5
Xinn vgn vcm 0 sky130_fd_pr__res_xhigh_po_0p35 l=127.5
Xsecondp vgp vcm 0 sky130_fd_pr__res_xhigh_po_0p35 l=561
Xsecondn vgn vcm 0 sky130_fd_pr__res_xhigh_po_0p35 l=561
Xforwardp vgp vcm 0 sky130_fd_pr__res_xhigh_po_0p35 l=144.5
Xforwardn vgn vcm 0 sky130_fd_pr__res_xhigh_po_0p35 l=144.5
Xdacap vgp vcm 0 sky130_fd_pr__res_xhigh_po_0p35 l=66.79
Xdacan vgn vcm 0 sky130_fd_pr__res_xhigh_po_0p35 l=66.79
Xdacbp vgp vcm 0 sky130_fd_pr__res_xhigh_po_0p35 l=140.86
Xdacbn vgn vcm 0 sky130_fd_pr__res_xhigh_po_0p35 l=140.86

* next stage: a fixed 0.7 pF for the quantizer; the held gates and switches that each
* output carries while CLK is low are left out
Cnextp outp 0 0.7p
Cnextn outn 0 0.7p

* tail replica: the tail's two fingers at its gate voltage
Xreplica replica ibias vddr vddr sky130_fd_pr__pfet_01v8 w=4 l=2 m=2
.include benches/ota_ac.inc
.end
