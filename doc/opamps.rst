Op-amp datasheet
================

The three integrator op-amps ``ota1``, ``ota2`` and ``ota3`` share one schematic, a fully differential two-stage amplifier with Miller compensation and a continuous-time common-mode loop. They differ in their currents, the size of the input pair and the second stage, and in the first-stage loads, and ota3 adds two replica devices that bring its output common mode onto VCM and larger current sources, loads and common-mode pair that hold it there under mismatch. Each is drawn by the same layout script, ``blocks/ota/layout.tcl``, which takes every size from the op-amp's own schematic (``blocks/ota/ota1.spice``, ``ota2.spice``, ``ota3.spice``).

The input pair is pfet_01v8_lvt in its own well, tied to the common source, so the virtual grounds can sit at VDD/2 with at least 0.4 V left across the tail at every corner (review finding R1). The first stage drives the gates of an nfet common-source second stage, loaded by pfet current sources, and each output is fed back to its first-stage node through a MiM capacitor. The output common mode is sensed by two res_xhigh_po strings between the outputs and compared with VCM by a second lvt pair. That pair's VCM side adds its current to the input pair's tail, so a high output common mode raises the first-stage outputs and pulls the outputs down. Its well is on VDD, which raises its threshold by the body effect, so the device that feeds the tail keeps its drain-source voltage above saturation. Injecting the correction at the tail, a low-impedance node, leaves the common-mode loop with one dominant pole, set by the Miller capacitors. Steering the first-stage loads instead would put the long loads' gate capacitance, about 1.3 pF, on the steering node. A sizing run of that version on the schematic, not kept in the project, gave 20 degrees of common-mode phase margin.

All currents are mirrored from the IBIAS input, into which the bias reference sinks its output current. The first-stage loads are mirrored from a fixed reference branch, and the common-mode loop supplies the balance between the loads and the fixed part of the tail.

Three differences of drain voltage move the output common mode off VCM through channel-length modulation. The common-mode pair's sense side drains into VSS while its VCM side drains into the tail, the mirror's load-reference output works at a much larger source-drain voltage than the fixed tail's output, and the first-stage loads, at a lower current density than the second stage, have their drains above the voltage of their reference diode. The common-mode pair must then carry an unequal share, which takes an offset between the sense node and VCM. ota1 and ota2 keep this offset, which costs only tail margin in the op-amp after them. ota3 drives the quantizer, whose thresholds move with their input common mode, and removes all three. Its common-mode pair's sense side drains into the node dump rather than into VSS, and Xdump, a replica of one input side in its own well (pfet_01v8_lvt, gates on VCM, source and well on dump, drain on VSS), holds dump near the tail's voltage, so both sides of the pair work at about the same drain voltage. The mirror's load-reference output feeds nref through a second such replica, Xnrep (source and well on nrep, drain on nref), and so sits near the tail's voltage as the fixed tail's output does. Its first-stage loads have a width over length of 0.42 (4.2 x 10 um), so they carry about the current density of the second stage, and their drains, which drive the second stage's gates, sit near the voltage of their reference diode.

Ports
-----

.. list-table::
   :header-rows: 1

   * - Port
     - Direction
     - Description
   * - INP, INN
     - input
     - virtual grounds of the integrator, near VCM; OUTP follows INP
   * - OUTP, OUTN
     - output
     - integrator outputs, common mode held at VCM
   * - VCM
     - input
     - common-mode reference, VDD/2, a gate only
   * - IBIAS
     - input
     - bias current, sunk by the bias reference: 0.5 uA (IB1) for ota1, 0.25 uA (IB2, IB3) for ota2 and ota3 at tt
   * - VDD, VSS
     - supply
     - 1.8 V nominal; every structure sits in its own guard ring

Devices
-------

Every structure is a tile of the library, named by its parameters. Finger counts are per device, without dummies.

.. list-table::
   :header-rows: 1

   * - Instance
     - Tile
     - Device, W x L per finger (um)
     - ota1
     - ota2
     - ota3
   * - Xsources
     - ``nevis::mirror``, interdigitated
     - pfet_01v8, 2 x 1 (ota1, ota2), 4 x 2 (ota3)
     - 1:1:2:1:5:5 units of 2 fingers
     - 1:1:2:1:3:3
     - 1:1:2:1:4:4
   * - Xinput
     - ``nevis::diffpair``, two cross-coupled rows
     - pfet_01v8_lvt, 4 x 2
     - 8 fingers
     - 4
     - 8
   * - Xloads
     - ``nevis::mirror``, interdigitated
     - nfet_01v8, 1 x 16 (ota1), 2 x 1 (ota2), 4.2 x 10 (ota3)
     - 1:1:1 units of 2 fingers
     - 1:1:1
     - 1:1:1
   * - Xsecond
     - ``nevis::diffpair``
     - nfet_01v8, 2 x 1
     - 4 fingers
     - 2
     - 2
   * - Xcmfb
     - ``nevis::diffpair``
     - pfet_01v8_lvt, 4 x 2
     - 2 fingers
     - 2
     - 4
   * - Xdump, Xnrep
     - ``nevis::diffpair``, both devices joined
     - pfet_01v8_lvt, 4 x 2
     - none
     - none
     - 4 fingers (8 a replica)
   * - Xsense
     - ``nevis::resarray``
     - res_xhigh_po 0.35 x 34
     - 2 strings of 8 units (2.0 MOhm)
     - the same
     - the same
   * - Xmiller
     - ``nevis::caparray``
     - cap_mim_m3_1 5 x 5
     - 2 capacitors of 8 units (0.42 pF)
     - the same
     - the same

The mirror's units are, in order, the bias reference, the fixed part of the tail, the common-mode pair's tail, the load reference and the two output sources. With IBIAS as one unit, ota1 draws 15 units (7.5 uA at tt), ota2 11 units and ota3 13 units of 0.25 uA (2.75 and 3.25 uA).

The first-stage loads of ota1 are 16 um long because their flicker noise, referred to the input through their transconductance, falls with the square of their length in strong inversion. In the sizing runs on the schematic, 1 x 8 um loads gave 21 uV of input noise, over the 20 uV budget. The loads of ota2 and ota3 have no noise budget. ota2's are 2 x 1 um. ota3's current sources, loads and common-mode pair are sized for the output common mode under mismatch (Output common mode under mismatch).

Layout
------

``blocks/ota/layout.tcl`` builds all three op-amps. Each structure is tiled with its own guard ring from the options that its subcircuit name gives back (``nevis::diffpair::parse`` and the mirror, resistor-array and capacitor-array equivalents). A core cell, built by ``nevis::rows::build`` from macro rows, holds the second stage and the common-mode pair, the input pair, the current sources and the Miller array, and in ota3 the two replicas in a row of their own above the second stage. The sense strings stand beside the core, and in ota1 and ota3 the loads, which are longer than the Miller array is wide (137 and 89 um), stand on the other side. Every port is labelled on metal2 in the top cell in the order of the ports table, and the inner nets tail, ctail, nref, firstp, firstn and sense are labelled too, so benches can probe them on the extracted netlist.

.. list-table:: Size from ``make`` (``blocks/summary.py``)
   :header-rows: 1

   * - Cell or structure
     - Width x height (um)
     - Area (um2)
   * - ota1
     - 82.69 x 142.92
     - 11,817
   * - ota2
     - 66.38 x 122.76
     - 8,148
   * - ota3
     - 109.09 x 128.64
     - 14,033
   * - Miller array ``miller_w5_l5_8_8``, in every op-amp
     - 47.71 x 47.74
     - 2,278
   * - sense strings ``sense_w0p35_l34_8_8``, in every op-amp
     - 12.18 x 117.56
     - 1,432
   * - loads of ota1 ``loads_nmos_w1_l16_m1_1_1_f2_i``
     - 136.59 x 7.97
     - 1,088
   * - current sources of ota3 ``sources_pmos_w4_l2_m1_1_2_1_4_4_f2_i``
     - 73.65 x 12.63
     - 930
   * - loads of ota3 ``loads_nmos_w4p2_l10_m1_1_1_f2_i``
     - 88.59 x 11.16
     - 989
   * - replica ``replica_pmoslvt_w4_l2_f4``, twice in ota3
     - 30.37 x 11.25
     - 342

The three op-amps take 33,998 um2 against the plan's 9,000 um2. The Miller and sense arrays take a third of it with their dummies and rings. ota3's current sources set the width of its core, which leaves empty space beside the narrower rows above and below them. The shortfall stands in ``signoff/pending``.

The two halves are not drawn as mirror images. In the extracted ota1, firstp has 14.3 fF to the sense node against 0.6 fF for firstn, and OUTP has 20.1 fF to VDD against 4.1 fF for OUTN, and firstp's track from the loads is about 33 um longer than firstn's. These differences cost common-mode and supply rejection, which the rejection rows now hold: at tt ota1's stress view rejects VCM by 96.2 dB and VDD by 105.9 dB, where its schematic gives 153.6 and 189.4 dB (``signoff sim signoff/ctdsm3.toml ota1_ac --corner tt`` without and with ``--schematic``). They also move the systematic offset, which no row measures yet.

Benches
-------

Each op-amp has its own deck, ``benches/ota1_ac.sp``, ``ota2_ac.sp`` and ``ota3_ac.sp``, which sets the integrator around it from ``system/coefficients.toml`` and includes the shared part, ``benches/ota_ac.inc``. The op-amp is closed as its integrator: the input, feedforward and DAC strings from the virtual grounds to VCM, the integrating capacitor from each output to the opposite virtual ground, and the next stage's strings from the outputs to VCM (the next capacitor sits between two ac grounds). For ota3 the bench puts a fixed 0.7 pF on each output for the quantizer. While CLK is low each output also carries the seven comparators' held gates and switches, about 0.46 pF each, whose charge kicks ota3's outputs at each falling edge of CLK. No bench holds this switched load (Results). A resistor of ten times the input resistance across each capacitor sets the operating point. The bias reference feeds IBIAS from its own supply. Strings and capacitors are kit devices, so they follow the corner.

The loop is broken at the gates. Each gate takes its dc from its virtual ground through a 1e12 H inductor and the test signal through a 1 F capacitor, so the operating point is that of the closed integrator while every ac run sees the open loop. Because each gate is driven from an ideal source, the input pair's gate load is off the virtual grounds in the ac runs, and in the common-mode run the gates sit at ac ground, which cuts the path from the outputs through the integrating capacitors to the input pair's common source. ugf_hz, phase_margin_deg and cm_phase_margin_deg leave both out and read high (Results).

.. list-table::
   :header-rows: 1

   * - Figure
     - Method
   * - gain_db
     - differential output over gate voltage at 1 Hz
   * - ugf_hz, phase_margin_deg
     - the loop gain, the returned virtual-ground voltage over the test voltage with its sign turned, where its magnitude last falls through 1, and 180 degrees plus its phase there
   * - cm_phase_margin_deg
     - the sense node follows the VCM pin as h = t / (1 + t), so the common-mode loop gain is t = h / (1 - h), read as for the differential loop
   * - tail_margin_mv
     - VDD minus the tail node, less the saturation voltage of a replica of the tail's fingers at the same gate and drain voltages
   * - out_range_mv
     - the test source climbs a staircase of 120 plateaus of 300 us from the operating point; the gates follow it open loop, and ``benches/ota_range_post.py`` reports the differential output at which the gain per step has fallen to half its greatest value, the lesser of the two directions
   * - supply_ua
     - current from the op-amp's VDD, which includes the bias reference's branch through the IBIAS diode
   * - noise_uv
     - input-referred noise from 20 Hz to 10 kHz from ``.noise`` with the test source as input
   * - vcm_rejection_db
     - the differential gain from the test source over the differential output per volt on the VCM pin, both from ac runs at the same 54 frequencies from 20 Hz to 10 kHz, the least of the ratio
   * - supply_rejection_db
     - the same for a source on the op-amp's VDD and the bias reference's VDD together, as they are joined on chip
   * - cm_shift_mv
     - the output common mode, (OUTP + OUTN)/2, written beside the differential output of the output-range staircase; ``benches/ota_range_post.py`` reports its largest change from the operating point, read at the plateau ends, while the differential output goes to plus and minus the op-amp's swing, with its sign, the larger of the two directions

The swing is each op-amp's out_range row (1080, 1159 and 867 mV), set by the ``swing`` parameter of its deck and printed as range_swing_v. The rejection runs, like the other ac runs, see the loop open at the gates, so the ratio is the disturbance referred to the op-amp's own input. The common-mode shift adds no run.

The output range is not taken from a dc sweep because the kit runs in ngspice's HSPICE compatibility mode (``ngbehavior=hsa``), and in that mode each point of a dc sweep over a circuit holding the bias reference needed gmin stepping. A 180-point sweep took about 4 minutes and at ff ended in an error from a resistor body in the sense strings. The staircase settles for about three time constants of the open loop's dominant pole on each plateau. On ota2 at tt it gives 1295 mV where the dc sweep gave 1288 mV (``signoff sim signoff/ctdsm3.toml ota2_ac --corner tt`` with each version of the bench).

Results
-------

Figures from ``signoff sim signoff/ctdsm3.toml otaN_ac --corner tt,ss,ff`` on the stress views (the extracted netlists with sa and sb from the layouts, ``doc/library.rst``), without mismatch, with the bias reference's current. The rows are in ``signoff/ctdsm3.toml``: ota1_gain is locked, the others are the project's, set from the loop study (``doc/system.rst``, Scaling and Op-amp gain and bandwidth). The output range rows are twice the peak per side plus 20 %, over the start phases of the stability rule (``doc/system.rst``, Scaling). The rejection and common-mode shift rows are reasoned under Rejection and common-mode shift below.

The loop figures ugf_hz, phase_margin_deg and cm_phase_margin_deg read high, because the benches leave out the gate load (Benches). In runs not kept in the project, which broke each loop at the input pins with the gate load kept and the common-mode loop at the common-mode pair's sense gate, every loop stayed stable, but ota1 and ota3 missed their 60 degree cm_phase_margin rows at tt, ss and ff, and ota3 missed its 960 kHz ugf row at ss. The cm_phase_margin_deg figures of ota1 and ota3 are therefore withdrawn from the tables. In the same runs the other unity-gain frequencies and ota2's common-mode margin read lower than in the tables but held their rows. These misses stand in ``signoff/pending``.

.. list-table:: ota1
   :header-rows: 1

   * - Figure
     - Row
     - tt
     - ss
     - ff
   * - gain_db
     - at least 60
     - 65.43
     - 65.39
     - 65.27
   * - ugf_hz
     - at least 1.92 MHz
     - 2.84 MHz
     - 2.41 MHz
     - 3.66 MHz
   * - phase_margin_deg
     - at least 60
     - 72.6
     - 71.7
     - 71.9
   * - cm_phase_margin_deg
     - at least 60
     - withdrawn
     - withdrawn
     - withdrawn
   * - tail_margin_mv
     - at least 100
     - 425
     - 410
     - 475
   * - out_range_mv
     - at least 1080
     - 1441
     - 1289
     - 1385
   * - supply_ua
     - at most 9
     - 7.55
     - 8.32
     - 7.56
   * - noise_uv
     - at most 20
     - 14.1
     - 14.9
     - 13.0
   * - vcm_rejection_db
     - at least 60
     - 96.23
     - 96.43
     - 96.84
   * - supply_rejection_db
     - at least 60
     - 105.87
     - 105.29
     - 106.61
   * - cm_shift_mv
     - within 314
     - -0.12
     - -0.12
     - -0.13
   * - output common mode (mV)
     - VCM is 900, 810, 990
     - 916
     - 824
     - 1006

.. list-table:: ota2
   :header-rows: 1

   * - Figure
     - Row
     - tt
     - ss
     - ff
   * - gain_db
     - at least 30
     - 59.38
     - 59.38
     - 59.20
   * - ugf_hz
     - at least 640 kHz
     - 1.51 MHz
     - 1.28 MHz
     - 1.95 MHz
   * - phase_margin_deg
     - at least 60
     - 67.8
     - 66.4
     - 67.0
   * - cm_phase_margin_deg
     - at least 60
     - 76.9
     - 77.9
     - 74.4
   * - tail_margin_mv
     - at least 100
     - 439
     - 426
     - 488
   * - out_range_mv
     - at least 1159
     - 1330
     - 1284
     - 1194
   * - supply_ua
     - at most 3.5
     - 2.79
     - 3.08
     - 2.80
   * - noise_uv
     - no row
     - 69.4
     - 70.0
     - 68.1
   * - vcm_rejection_db
     - at least 44
     - 77.70
     - 78.12
     - 78.44
   * - supply_rejection_db
     - at least 44
     - 100.38
     - 99.27
     - 102.67
   * - cm_shift_mv
     - within 5857
     - -0.58
     - -0.47
     - -0.69
   * - output common mode (mV)
     - VCM is 900, 810, 990
     - 926
     - 835
     - 1015

.. list-table:: ota3
   :header-rows: 1

   * - Figure
     - Row
     - tt
     - ss
     - ff
   * - gain_db
     - at least 35
     - 62.76
     - 62.69
     - 62.50
   * - ugf_hz
     - at least 960 kHz
     - 1.13 MHz
     - 974 kHz
     - 1.38 MHz
   * - phase_margin_deg
     - at least 60
     - 66.7
     - 65.7
     - 66.5
   * - cm_phase_margin_deg
     - at least 60
     - withdrawn
     - withdrawn
     - withdrawn
   * - tail_margin_mv
     - at least 100
     - 482
     - 475
     - 527
   * - out_range_mv
     - at least 867
     - 1418
     - 1312
     - 1382
   * - supply_ua
     - at most 4
     - 3.27
     - 3.60
     - 3.26
   * - noise_uv
     - no row
     - 18.7
     - 20.2
     - 17.5
   * - vcm_rejection_db
     - at least 51
     - 89.87
     - 90.04
     - 90.15
   * - supply_rejection_db
     - at least 51
     - 101.57
     - 101.10
     - 101.65
   * - cm_shift_mv
     - within 8.8
     - -0.12
     - -0.10
     - -0.13
   * - output common mode (mV)
     - VCM is 900, 810, 990
     - 901
     - 811
     - 991

ota3's unity-gain frequency at ss reads 974 kHz on this bench and 988 kHz without sa and sb. The wiring of its long loads puts 110 fF on each first-stage output. ota3 is measured without the quantizer's switched load (Benches). In runs not kept in the project, ota3 in its integrator with the quantizer sampling missed its ugf, phase_margin and cm_phase_margin rows at tt, ss and ff. With the quantizer holding, its misses are those given above. This load stands in ``signoff/pending`` as a listed miss (nevis:review:S7). ota2's output range at ff is 3.0 % above its row. Without sa and sb it read 1166 mV, 0.6 % above the row. On ota2 at tt the staircase read 0.5 % above a dc sweep (see Benches), and no dc sweep was run at ff. The measured output ranges are well above the 500 mV per side that the loop study assumed when it set g.

The output common modes of ota1 and ota2 sit 14 to 26 mV above VCM, for the reasons given at the head of this datasheet. ota3's sits 0.82, 1.04 and 0.55 mV above VCM at tt, ss and ff. ota3's input noise, which has no row, is a quarter of ota2's, because the flicker noise of its long first-stage loads falls with their gate area.

The rejections lie 33 dB or more above their rows, ota2's rejection of VCM (77.7 dB at tt) the nearest. Every common-mode shift is below 0.8 mV and has the same sign in both directions, so it grows with the square of the output, not in proportion to it.

On the stress views the gains rose by up to 0.27 dB, the unity-gain frequencies fell by up to 3.4 % (ota1 at ff) and the phase margins rose by up to 1.5 degrees (ota2 at ff), against the same benches on the extracted netlists without sa and sb (``signoff sim -D extracted= signoff/ctdsm3.toml otaN_ac --corner tt,ss,ff``). The output ranges moved by -25 to +45 mV, ota2's at ff from 1166 to 1194 mV. The largest effect is on the rejection of VCM, which fell from 101.2 to 77.7 dB in ota2 and from 97.1 to 89.9 dB in ota3 at tt, and from 98.0 to 96.2 dB in ota1. The two halves are not mirror images, so a finger of one half can sit at another distance from the end of its diffusion than its partner in the other half, and the stress model turns that into a systematic mismatch through which a common-mode step reaches the differential output. The rejection of VDD fell by 0.3 to 5.7 dB.

Rejection and common-mode shift
-------------------------------

The specification says nothing of disturbances on the supply or on VCM. The rejection rows assume 10 mV rms within the 10 kHz band on VCM and, separately, on VDD, and let each take a quarter of the power of ota1's noise budget, 10 uV of its 20 uV at ota1's input, so that the two together take half. ota1 must therefore reject each by 60 dB over the band.

An error at the virtual ground of ota2 or ota3 reaches the modulator input divided by the gain of the integrators in front of it. With s = j 2 pi f / fs and the as-built coefficients of ``system/coefficients.toml``, an error e2 at ota2's input and e3 at ota3's input are worth

.. code-block:: text

    e2 |s (1 + s/c2)| / a1
    e3 |G3/(C3 fs) + s| / (g |a1 c2 c3/s^2 + a1 f2/s + k1|)

at the modulator input, where the s terms are the part of the error that reaches the integrator's output directly, and G3/(C3 fs) = 1.594 is the conductance of all five paths into the third virtual ground (c3, f2, in3 and both DACs) over C3 fs. Both grow with frequency, so the band edge sets the rows. The ota1 row is relaxed by the factor and rounded up to a whole dB. ``python -m system.needs`` prints the table, and ``tests/test_needs.py`` checks it against hand figures.

.. list-table::
   :header-rows: 1

   * - Op-amp
     - Modulator input per volt at its virtual ground, 10 kHz
     - Rejection row (dB)
   * - ota1
     - 1
     - 60
   * - ota2
     - 0.156 (-16.11 dB)
     - 44
   * - ota3
     - 0.326 (-9.74 dB)
     - 51

The noise gain of the first integrator, which doubles ota1's own error at the modulator input, is not credited to ota2 and ota3. VCM and VDD reach the three op-amps at once, so their errors add in amplitude, and with every op-amp at its row they would add up to twice ota1's share. The measured rejections lie 27 dB or more above the rows.

ota1's output is the only resistive input of the second integrator, so at dc ota2's input common mode follows ota1's output common mode one for one. ota2's tail sits a source-gate voltage above its inputs, so a rise of its input common mode takes the same amount from its tail margin, whose row is 100 mV. The least room is at ss, where 431.0 mV of tail margin, less the row and the 16.4 mV by which ota1's output common mode already sits above VCM, leaves 314 mV (326.7 mV at tt, 375.1 mV at ff). The ota1_cm_shift row is 314 mV either way. A fall of the same size is not measured against the saturation of ota2's input pair.

ota2 feeds ota3's virtual grounds through the c3 strings alone, 4.6 % of their conductance (f2 17.9 %, in3 20.3 %, the DACs 57.2 %). The row was set when ota3 had 430.7 mV of tail margin at ss, less the row and 60.3 mV of input common mode that ota1 brings through f2 at its own row and ota2 brings with its static offset through c3 (0.179 x (16.4 + 314) + 0.046 x 23.5 mV). That left 270.4 mV, or 5857 mV at ota2's output. ota3 now has 474.8 mV at ss, which leaves more. Either figure is more than the supply, so the ota2_cm_shift row holds any op-amp whose outputs stay between the rails.

ota3 drives the quantizer. A comparator's outer thresholds move with the common mode of its inputs against that of its references, which the ladder holds at VDD/2. ``tests/test_comparator_common_mode.py`` runs ``benches/offset.sp`` on the comparator's stress view with its outer thresholds at the quantizer's plus and minus 337.5 mV, once as it is and once with INP and INN 10 mV above the bench's, the references left at VDD/2. At tt the outer thresholds moved by -20.16 and +20.16 mV, inward, or 2.02 mV per mV, and the test holds this to at most 2.1 mV per mV, the figure the row takes. The same runs at ss and ff, with each corner's models, supply and temperature and the thresholds scaled with VDD (303.75 and 371.25 mV), gave -20.16 and +20.10 mV and -20.10 and +20.10 mV. At tt, 3 mV, -10 mV and 25 mV of input common mode gave the same sensitivity within 0.01 mV per mV, so the move is in proportion. The runs at ss and ff and at other common modes were made on the extracted netlist without sa and sb, on which tt also gave 2.02 mV per mV.

The quantizer's tolerance is 10 mV sigma, or 30 mV at three sigma, offset and ladder together (``doc/system.rst``, Quantizer thresholds). The comparator's 5.19 mV sigma on its stress view (worst of three thresholds, 50 samples at tt) takes 15.57 mV of it at three sigma. Of the 14.43 mV left, half, 7.22 mV, is given to the common-mode shift and half is kept for the ladder. The outer thresholds are crossed at 337.5 mV of differential output, 38.9 % of ota3's 867 mV swing. Taking the shift as growing in proportion to the output, which overstates a shift that grows faster, the ota3_cm_shift row is 7.22 / (2.1 x 0.389) = 8.8 mV either way (``system.needs.quantizer_limit_mv``). Without sa and sb the sigma was 5.08 mV and the row 9.0 mV. The compacted comparator's sigma was 4.75 mV, which would allow a wider row, and the sampled comparator reads -14.72 to +16.40 mV at three sigma over 50 samples at tt (``doc/comparator.rst``), a sigma of 5.19 mV, the figure the row takes; the row is kept at 8.8 mV.

The row holds only the part of the common mode that moves with the signal. Without mismatch ota3's static output common mode sits up to 1.04 mV above VCM (Results), which by the same sensitivity moves both outer thresholds inward by up to 2.2 mV. The split above leaves this out, and no row holds it. Under the quantizer's switched load ota3's common mode has not settled when the comparators decide, so the thresholds move further than the static figure gives. No row holds this either (nevis:review:S7 in ``signoff/pending``). The part that mismatch adds is held with the quantizer in the loop (Output common mode under mismatch).

Output common mode under mismatch
---------------------------------

The common-mode loop settles where the first stage's currents balance, so the common-mode pair must supply whatever the loads draw beyond the fixed part of the tail. Its VCM side feeds the tail, so a current error dI at the first-stage outputs takes an input of 2 dI / gm at the pair, about twice the error's share of the current times n kT/q in weak inversion. The loads, their reference branch and the tail's sources therefore set ota3's output common mode under mismatch as much as the pair's own offset does. The load reference's source enters four times, because both loads mirror it and the pair corrects with one side. ota3 therefore has 4.2 x 10 um loads, 4 x 2 um current-source fingers and a common-mode pair of four fingers a side. More gain in the common-mode loop would raise its unity-gain frequency with it, towards the poles of the sense node and the load reference.

The row quantizer_ota3_mismatch holds the result where it acts, on the loop's SNDR with the quantizer's thresholds at ota3's output common mode (``doc/quantizer.rst``, Common mode under mismatch). Over its 16 samples (``signoff sim signoff/ctdsm3.toml common_mode --corner tt,ss,ff --samples 16``) ota3's output common mode lies between -7.0 and +23.4 mV at tt with a sigma of 10.0 mV, between -6.4 and +22.5 mV at ss (9.6 mV) and between -7.6 and +24.5 mV at ff (10.6 mV).

Cross-checks
------------

Each bench figure was first checked on a behavioural stand-in for ota1 with known gain, poles, common-mode loop, limits, input resistors, tail voltage and supply current (``tests/test_ota_bench.py``, tt). The bench read a unity-gain frequency of 1.983 MHz against 1.985 MHz by hand from the same integrator network, a phase margin of 88.07 against 88.06 degrees, a common-mode margin of 65.52 against 65.53 degrees, 18.04 uV of noise against 18.19 uV from the two 1 MOhm input resistors, a tail margin of 245.75 against 245.8 mV from a separate run of the replica, an output range of 426.8 against 424.3 mV from the tanh limit, and 5.5 uA of supply. The stand-in also carries the current of a 31.83 nF capacitor from VCM and of a 3.183 nF capacitor from VDD into its first stage, whose transconductance is 2 S, so its rejections are 2 S / (2 pi f C), least at 10 kHz. The bench read 60.00 and 80.00 dB against 60.00 and 80.00 dB by hand, and a common-mode shift of 0.00 mV. With the VCM leak replaced by 2 mS from VCM's move through a 10 Hz low-pass, which rejects least at the bottom of the band, it read 66.99 dB against 20 log(1000 x 5^0.5) = 66.99 dB at 20 Hz. The same tests show that the range takes the lesser side in both orders, and that a missing sense node, a loop gain that never falls through unity or a stand-in without the leaks, whose outputs do not move with VCM or VDD, leaves its figure missing, which fails. The stand-in has no gate load, so these checks cannot see that the benches leave it out (Benches).

On the op-amp itself, at tt on the schematic (``tests/test_ota_crosscheck.py``, run in ``make signoff``):

.. list-table::
   :header-rows: 1

   * - Check
     - Bench
     - Second figure
     - Bound
   * - DC gain against an open-loop dc sweep of the gates, with the bench's loads
     - 65.28 dB
     - 65.28 dB
     - 1 dB
   * - unity-gain frequency against gm1 / (2 pi Cc), gm1 of one side's input fingers at the operating point, Cc of 8 units from the kit's formula
     - 3.08 MHz
     - 3.35 MHz
     - 20 %
   * - input pair's noise contribution against 2 q Id / gm1^2 and the flicker term of the model's NOIA in weak inversion
     - 6.51 uV
     - 9.09 uV
     - factor 1.5
   * - supply current against the sum of the mirror's units (15 x 0.5 uA)
     - 7.02 uA
     - 7.5 uA
     - 10 %

The new figures were checked on slipped schematics, at tt on a copy of the project with both planted slips applied and the tilers' subcircuits rebuilt (``tests/test_ota_slips.py``, run in ``make signoff``):

.. list-table::
   :header-rows: 1

   * - Check
     - Bench
     - Second figure
     - Bound
   * - ota2 with the 8 to 6 sense string: common-mode shift at plus and minus 1159 mV against vd (Rp - Rn) / (2 (Rp + Rn)) = vd / 14
     - +81.87 and -83.34 mV
     - +82.79 and -82.79 mV
     - 10 %
   * - ota2 as designed: common-mode shift, same run
     - -0.60 mV
     - 0
     - 2.48 mV (3 % of vd / 14)
   * - ota1 with the 8 to 6 Miller capacitor: rejection of VCM against transients with a 100 uV sine on the test source and a 10 mV sine on VCM at 10 kHz, amplitudes fitted over the last four periods
     - 62.46 dB
     - 62.46 dB
     - 1 dB
   * - the same for a 50 mV sine on VDD and the bias VDD together
     - 97.50 dB
     - 97.48 dB
     - 1 dB

The ota2 runs use the bias reference's schematic and the ota1 runs ideal bias sinks, each for its run time: with the kit's binned models the slipped ota2's staircase took 220 s with ideal sinks, and the slipped ota1's 150 s with the bias reference, against 17 to 40 s otherwise. Bench and sines of one check share their bias. The comparator's sensitivity to its input common mode is checked by ``tests/test_comparator_common_mode.py`` (2.02 mV per mV at tt on the comparator's stress view, at most 2.1), described under Rejection and common-mode shift.

The supply check also reads every pin: VDD delivers 7.02 uA, VSS takes back 6.52 uA, the 0.50 uA of the bias input leaves by IBIAS, and VCM and the gates carry none. The noise check uses a slope factor n of 2.16 from the pair's gm and Id. The pair is in moderate inversion, where the weak-inversion forms overstate both terms, so the ratio of 0.72 sits near the bound.

Planted slips
-------------

Two schematic slips are planted as three faults in ``signoff/ctdsm3.toml``. Each is a patch under ``tests/faults/`` that ``signoff`` applies to a copy of the project, whose build step, ``make -o .venv/bin/python`` (the venv taken as it is), then draws the layout from the slipped schematic. The rebuilt ota2 holds ``sense_w0p35_l34_8_6`` (8 units on OUTP, 6 on OUTN, 34 dummies) and the rebuilt ota1 ``miller_w5_l5_8_6`` (8 units on firstp, 6 on firstn, 22 dummies), and LVS of each against its slipped schematic passes (``signoff run signoff/ctdsm3.toml --only lvs`` in the patched copy), while the unpatched schematic fails it. Only the rows can catch them.

Figures from ``signoff run signoff/ctdsm3.toml``, whose fault check runs each row on the stress view of the slipped layout at tt, ss and ff:

.. list-table::
   :header-rows: 1

   * - Slip
     - Row
     - Design tt / ss / ff
     - Slip tt / ss / ff
     - Caught
   * - ota2, n sense string 8 to 6 units
     - ota2_cm_shift, within 5857 mV
     - -0.58 / -0.47 / -0.69 mV
     - -84.28 / -83.94 / -84.59 mV
     - no
   * - ota2, n sense string 8 to 6 units
     - ota2_out_range, at least 1159 mV
     - 1330.0 / 1284.0 / 1194.2 mV
     - 1154.3 / 1129.9 / 1003.4 mV
     - yes, at every corner
   * - ota1, n Miller capacitor 8 to 6 units
     - ota1_vcm_rejection, at least 60 dB
     - 96.23 / 96.43 / 96.84 dB
     - 62.06 / 60.61 / 64.30 dB
     - no

The sense slip moves ota2's output common mode by vd / 14, +80.9 and -84.3 mV at tt, which uses 1.4 % of the room that ota3's input range leaves it, so the common-mode row does not catch it. The shifted common mode takes one output towards its rail at full swing, and the output range falls below the 1159 mV that the integrator needs at every corner, which the output-range row catches. The Miller slip lowers ota1's rejection of VCM by 32.5 to 35.8 dB, to 0.6 dB above the row at ss. In the same runs it lowers the rejection of VDD from 105.3 to 90.5 dB at ss (93.0 and 96.4 dB at tt and ff), far above the 60 dB row, so no fault entry is made against ota1_supply_rejection. The Miller slip breaks no need that the rows hold, and its entry is a miss of the fault check.

Bias reference
--------------

The op-amps take their IBIAS from the bias reference, ``bias``, described in its own datasheet (``doc/bias.rst``).
