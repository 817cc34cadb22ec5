* shared part of the op-amp benches: each deck sets the integrator's strings, its
* capacitor count (ncap units of 10 um), rfeedback, teststep (about 20 mV of output a
* step), swing (the differential output that the integrator needs), the next stage and
* the tail replica

* trapezoidal steps stalled 8 us into the staircase of ota3 at ss, with the stress
* distances and the kit's compatibility mode, so the integration is gear
.option method=gear

.param plateau=300u
.csparam plateau={plateau}
.csparam teststep={teststep}
.csparam swing={swing}

* supplies: the op-amp's, the bias reference's and the replica's apart
Vsupply vdd 0 {vdd} ac 0
Vbias vddb 0 {vdd} ac 0
Vreplica vddr 0 {vdd}
Vcm vcm 0 {vdd/2}
Vref ref 0 {vdd/2} ac 0

* integrating capacitors, and dc feedback that sets the operating point, crossed
Xcapp vgp outn sky130_fd_pr__cap_mim_m3_1 w=10 l=10 m={ncap}
Xcapn vgn outp sky130_fd_pr__cap_mim_m3_1 w=10 l=10 m={ncap}
Rfeedp vgp outn {rfeedback}
Rfeedn vgn outp {rfeedback}

* at dc the gates hang on rfeedback alone; from zero, the operating point of ota1 at tt on
* its stress view put them at 11.7 kV, so the search starts at VCM
.nodeset v(vgp)={vdd/2} v(vgn)={vdd/2} v(outp)={vdd/2} v(outn)={vdd/2}

* loop broken at the gates: dc through the inductors, the test signal through the capacitors
Lbreakp vgp inp 1e12
Lbreakn vgn inn 1e12
Ctestp inp testp 1
Ctestn inn testn 1
Etestp testp 0 test 0 0.5
Etestn testn 0 test 0 -0.5
Vtest test stair dc 0 ac 1
Bstair stair 0 V = v(direction)*teststep*floor(time/plateau)
Vdirection direction 0 dc 0

* the tail replica's drain at the tail's voltage
Ereplica replica 0 xdut.tail 0 1

.control
set num_threads=1

* operating point
op
let supply_ua = -i(vsupply)*1e6
let tail_vds = v(vdd) - v(xdut.tail)
let tail_vdsat = abs(@m.xreplica.msky130_fd_pr__pfet_01v8[vdsat])
let tail_margin_mv = (tail_vds - tail_vdsat)*1000
let output_cm_mv = (v(outp) + v(outn))/2*1000
echo "supply_ua = $&supply_ua"
echo "tail_margin_mv = $&tail_margin_mv"
echo "output_cm_mv = $&output_cm_mv"
destroy all

* differential loop
ac dec 20 1 100meg
let gain = db((v(outp) - v(outn))/v(test))
let loop = -(v(vgp) - v(vgn))/v(test)
let loop_db = db(loop)
let loop_phase = 180/pi*cph(loop)
meas ac gain_db find gain at=1
meas ac ugf_hz when loop_db=0 fall=last
meas ac loop_phase_deg find loop_phase when loop_db=0 fall=last
let phase_margin_deg = 180 + loop_phase_deg
echo "phase_margin_deg = $&phase_margin_deg"
destroy all

* common-mode loop: the sense node follows VCM as h = t/(1 + t)
alter @vtest[acmag] = 0
alter @vref[acmag] = 1
ac dec 20 1 100meg
let follow = v(xdut.sense)/v(ref)
let cm_loop = follow/(1 - follow)
let cm_loop_db = db(cm_loop)
let cm_loop_phase = 180/pi*cph(cm_loop)
meas ac cm_ugf_hz when cm_loop_db=0 fall=last
meas ac cm_loop_phase_deg find cm_loop_phase when cm_loop_db=0 fall=last
let cm_phase_margin_deg = 180 + cm_loop_phase_deg
echo "cm_phase_margin_deg = $&cm_phase_margin_deg"
destroy all

* rejection over the band, input-referred: the differential gain from the test source
* over the differential output per volt on the VCM pin, and per volt on both supplies
ac dec 20 20 10k
let vcm_transfer = mag(v(outp) - v(outn))/mag(v(ref))
set vcmplot = "$curplot"
alter @vref[acmag] = 0
alter @vsupply[acmag] = 1
alter @vbias[acmag] = 1
ac dec 20 20 10k
let supply_transfer = mag(v(outp) - v(outn))/mag(v(vdd))
set supplyplot = "$curplot"
alter @vsupply[acmag] = 0
alter @vbias[acmag] = 0
alter @vtest[acmag] = 1
ac dec 20 20 10k
let band_gain = mag(v(outp) - v(outn))/mag(v(test))
let vcm_rejection_db = db(vecmin(band_gain/{$vcmplot}.vcm_transfer))
let supply_rejection_db = db(vecmin(band_gain/{$supplyplot}.supply_transfer))
echo "vcm_rejection_db = $&vcm_rejection_db"
echo "supply_rejection_db = $&supply_rejection_db"
destroy all

* input-referred noise over the band
noise v(outp,outn) vtest dec 20 20 10k
setplot noise2
let noise_uv = inoise_total*1e6
echo "noise_uv = $&noise_uv"
destroy all

* output range: the test source climbs a staircase of teststep a plateau from the operating
* point; the gates follow it through the capacitors that hold their dc, so the outputs step
* open loop, and benches/ota_range_post.py finds where the gain per step has halved.
* A dc sweep is not used: in the kit's compatibility mode every sweep point over a circuit
* holding the self-biased reference needed gmin stepping, about a second a point.
alter @vtest[acmag] = 0
echo "range_plateau_s = $&plateau"
echo "range_step_v = $&teststep"
echo "range_swing_v = $&swing"
let tstep = plateau/10
let tstop = 120*plateau
foreach direction 1 -1
  alter vdirection dc = $direction
  set side = down
  if $direction gt 0
    set side = up
  end
  tran $&tstep $&tstop 0 $&tstep
  let range_out = v(outp) - v(outn)
  let range_cm = (v(outp) + v(outn))/2
  wrdata range_$side range_out
  wrdata cm_$side range_cm
  destroy all
end
.endc
