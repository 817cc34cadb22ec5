Design review findings
======================

The plan was reviewed twice before design work. The first review gave findings R1 to R8, the second gave cases N1 to N5, found by reading the plan and the specification. A third review, of the next steps once the op-amps and the bias had landed, gave findings R9 to R16; the rows below hold those whose blocks exist. The quantizer's review gave Q1 to Q5, and a later run Q6, and the review of the sampled comparator before it was drawn gave S1 to S10. The table keeps each finding in the project's words, with the fix taken and the test or run that covers it. A finding whose covering test belongs to a block that is not built yet says so, and the block's item stands in ``signoff/pending``.

First review
------------

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - No.
     - Failing case
     - Severity
     - Fix or reason for none
     - Covered by
   * - R1
     - A pfet_01v8 input pair at 2 to 2.5 uA needs about 1 V of source-gate voltage, so with the virtual grounds at VDD/2 its common source would sit above VDD at every corner.
     - high
     - Op-amp input pairs are pfet_01v8_lvt or nfet_01v8, chosen by headroom at ss and ff. pfet_01v8_lvt finger leaves (1/0.5 and 2/1) are drawn, and ``tile_diffpair``, a pair of 2/1 lvt fingers, passes DRC, LVS and its offset row after rc extraction.
     - The benches ota1_ac, ota2_ac and ota3_ac print the tail margin and output range at tt, ss and ff on the op-amps' stress views, which use a 4 x 2 um pfet_01v8_lvt pair, with rows of at least 100 mV and of each integrator's swing plus 20 %. The tail margins are 410 to 491 mV and ota1_gain reads 65.3 to 65.4 dB (``signoff sim signoff/ctdsm3.toml otaN_ac --corner tt,ss,ff``, doc/opamps.rst).
   * - R2
     - Unscaled, the third integrator peaks between samples at 7.5 DAC units at -6 dBFS and 8.7 at -3 dBFS, past both rails, and the outer quantizer thresholds fall where no input pair can compare.
     - high
     - Every weight into the third integrator and every ladder threshold is scaled by g, set by the loop study against the op-amp's measured range. The loop model clips each integrator.
     - The loop study (``make study``, section swing, and ``system/coefficients.toml``) sets g = 0.21875 and scales a1 and c2 from the peaks at RC 0.72 and -3 dBFS, and its behavioural loop clips every integrator at 500 mV per side (doc/system.rst, Scaling). The stable_tran row and the loop bench are not built yet. The comparator's offset bench measures at the outermost threshold for g = 0.5 (see N3), which lies beyond the chosen design's 0.34 V.
   * - R3
     - ngspice drops the temperature coefficient of res_xhigh_po, so the simulated RC spread is 0.74 to 1.32, not the silicon spread of 0.60 to 1.49.
     - high
     - The corner table uses the simulated factors, the study covers RC 0.72 to 1.34, and the silicon spread is stated apart. A capacitor trim is the planned remedy for silicon.
     - ``tests/test_kit.py`` measures a 0.35 x 13.5 um unit in ngspice at -40, 27 and 125 C (99.36 kOhm, spread 0.04 %, all of it from the heads' own tempco). The study's corners section covers RC 0.60 to 1.49 (doc/system.rst, Corners).
   * - R4
     - A 0.25 % mismatch of the first DAC's elements without shuffling leaves many parts below 68 dB at -6 dBFS.
     - high
     - A data-weighted averaging block rotates the first DAC's elements. The mismatch row is binding.
     - The study's mismatch section, 300 draws with and without DWA (doc/system.rst, First DAC mismatch). The sndr_loop_mismatch row waits for the loop bench.
   * - R5
     - Resistor body, DAC current and area budgets do not close together at the plan's first figures.
     - medium
     - About 300 MOhm of res_xhigh_po at about 110 um2/MOhm, C3 chosen against current and area, the current budget closed at ss.
     - ``system/coefficients.toml`` gives the body, DAC and ladder currents and the array areas from the unit counts at the drawn arrays' pitches (doc/system.rst, Sizing). The drawn res_xhigh_po leaves sit on a 0.56 um pitch, but dummies, rings and ports bring ``tile_resarray_large`` to 145 um2/MOhm, so the resistor and capacitor areas stand in ``signoff/pending`` as budget items. The core_area and supply_current rows wait for the layout and the tran bench.
   * - R6
     - The plan's two-core CI estimate was over 60 minutes.
     - high
     - A budget of 0.2 s per clock on one thread for the transistor-level runs, fewer devices or parasitics rather than fewer corners.
     - The CI wall time in every closing note; two-core CI of 2dc85aa took 25 min 4 s, of b8d5a0e 55 min 47 s, as the machine's pace varied (taskset -c 0,1, ``signoff/pending`` nevis:ci:two_core_margin). The transistor-level runs are not built yet.
   * - R7
     - A feedforward string one unit short raises SNDR at tt and diverges only at ff, and a diverging loop that exits with an error is no catch.
     - high
     - A self-contained loop bench that prints a figure when the loop diverges, and two fault entries.
     - The study's feedforward section predicts both entries at every corner (doc/system.rst, Feedforward strings one unit short). The two fault entries wait for the modulator layout.
   * - R8
     - Magic writes sa = sb = 0, so a missing dummy changes the simulated offset only through a little wiring capacitance, below the spread from redrawn mismatch.
     - medium
     - LVS is the catch that must hold, because a dummy shares diffusion and has its gate on the rail. The offset entry stays and its result is recorded.
     - Fault entries ``pair_dummy_lvs`` and ``pair_dummy_offset`` in ``signoff/ctdsm3.toml``, run in CI. LVS catches the missing dummy. The planned remedy is built: ``blocks/stress.py`` adds sa and sb from the layout to the extracted netlist, and sign-off simulates that stress view (``doc/library.rst``, Stress-aware extraction). The offset entry, which deletes the dummy from layout and schematic alike, is a listed miss in ``signoff/pending``: the row reads -12.82 to +17.58 mV against -14.36 to +14.46 mV with both dummies (50 samples at tt), and -10.16 to +16.98 mV without sa and sb. The nominal flip point at the lower outer threshold moves by 3.6 mV (comparator datasheet, Layout stress).

Second review
-------------

.. list-table::
   :header-rows: 1
   :widths: 5 30 15 50

   * - No.
     - Case
     - Status
     - Fix, rule or test
   * - N1
     - A data-weighted averaging pointer that never advances, or advances by the wrong count, passes every row, because the transistor-level runs have no mismatch and the loop bench models the rotation itself.
     - not built yet
     - Rule for the dwa block and the tran bench: every D[6:0] word of the transistor-level run is compared with the element sequence that the loop model gives for the same codes, and any difference fails the run.
   * - N2
     - A 7 MOhm res_xhigh_po element has about 0.14 pF to substrate, so its current lags by about 0.1 T and the excess loop delay is no longer exactly T/2.
     - study done, loop bench not built yet
     - Rule for the loop study and the loop bench: each DAC string's distributed RC delay enters the model, and coefficients and element values are fitted with it before layout. The study gives every string a first-order lag at its first moment, with the capacitance that the kit's model hangs on each unit, refits the loop products with the lags and sizes again until the unit counts settle (doc/system.rst, String delay). With the model's capacitance the longest lag is 0.030 clock periods, and with Magic's poly figures, about four times larger, the loop's SNDR moves by about 1 dB at most and its stable amplitude drops by 0.5 dB at tt and ff. A test checks the first moment against an ngspice AC run of a 24-unit string.
   * - N3
     - With g = 0.5 the outermost threshold is 0.77 V differential, where each input pair is steered almost fully to one side. An offset measured at zero reference understates the offset there.
     - fixed
     - The case held. On the comparator's stress view over 50 samples at tt, sigma is 2.44 mV at zero threshold and 4.10 and 4.05 mV at plus and minus 0.771 V. The offset bench now searches the flip point at zero and at both outermost thresholds for g = 0.5, and its post script reports the worst of the three with its sign as offset_mv, which the comparator_offset row judges. The comparator datasheet gives all three.
   * - N4
     - A loop model that clips every integrator never diverges, so a sweep that looks only for divergence reports 0 dBFS for a loop that overloads.
     - study done, loop bench not built yet
     - Rule for the loop bench: an amplitude is stable when SNDR over all 2^15 clocks is at least 68 dB. The sweep rises from -6 dBFS and reports the last amplitude before the first failure. ``system/loop.py`` (``stable_amplitude``) applies the rule, with tests in both orders and at 67.99 and 68.0 dB. ``stable_dbfs`` applies it to eight sweeps, with the sine starting at 0, 90, 180 and 270 degrees in bins 113 and 127, and takes the least, and the study's stability figures use it.
   * - N5
     - A 10 us VDD ramp injects enough current through the bias lines' capacitance to start a self-biased reference whose start-up circuit is too weak or miswired.
     - zero-state bench built, missing start-up device caught
     - Rule for the bias block: a bench at tt, ss and ff ramps VDD over 10 ms from the zero-current state and fails unless the bias current reaches its designed value. ``benches/bias_startup.sp`` does this, and its rows bias_unit_current (0.20 to 0.30 uA) and bias_start (within the ramp) pass at tt, ss and ff on the extracted layout (``signoff sim signoff/ctdsm3.toml bias_startup --corner tt,ss,ff``, figures in the bias datasheet). The slow ramp takes the capacitive kick away, but in ngspice the core also starts on it without its start-up device, because the loop amplifies the leakage of the off p mirror, so that bench cannot see a start-up device that is missing. A second bench, ``benches/bias_zero.sp``, holds pgate on VDD and ngate on VSS with VDD already up and times the start from their release. Its row bias_zero_start allows 20 us, a tenth of the 200 us that the modulator's transistor-level benches allow to settle after their VDD ramp. It reads 2.035, 0.933 and 3.942 us at tt, ss and ff on the stress view (2.335, 0.991 and 4.948 us without sa and sb) (``signoff sim signoff/ctdsm3.toml bias_zero --corner tt,ss,ff``). The fault entry ``bias_no_startup`` deletes Xstart from the schematic and rebuilds the layout, and the row then fails at tt, ss and ff, with no start within the 40 us run (``signoff run signoff/ctdsm3.toml --only faults``). Without Xstart the same bench, extended to 8 ms, starts after 2.71, 0.16 and 3.98 ms. Only a missing start-up device is planted, and a miswired one is not.

Review of the next steps
------------------------

R9 to R13 belong to the integrator arrays, the digital path and the modulator's transistor-level benches, which are not built yet, and stand with those blocks in ``signoff/pending``.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - No.
     - Failing case
     - Severity
     - Fix or reason for none
     - Covered by
   * - R14
     - The comparator's offset Monte Carlo runs at tt only, while the rows hold at tt, ss and ff. A two-sample trial read -13.5 to +13.4 mV at ss.
     - medium
     - The locked row comparator_offset_corners holds the same figure and limit over 20 samples at ss and at ff.
     - ``signoff run signoff/ctdsm3.toml --only spec --items='comparator_offset*'`` on the comparator's stress view: -13.16 to +16.33 mV at ss and -11.77 to +14.77 mV at ff, within 20 mV (doc/comparator.rst, Offset). The ss figure leaves 3.7 mV of margin; without sa and sb it read -13.24 to +16.10 mV.
   * - R15
     - Schematic slips of the op-amps and the bias pass sign-off, because each layout is built from its own schematic. Of six drawn at random, four passed every row: ota2's n sense string 8 to 6 units, the bias start-up device removed, ota1's n Miller capacitor 8 to 6 units, and ota2's second-stage pair 2 to 4 fingers.
     - high
     - Own rows on what no row measured, with limits from the modulator's needs: start from the held zero-current state (bias_zero_start, at most 20 us), rejection of VCM and VDD referred to each op-amp's input (at least 60, 44 and 51 dB for ota1, ota2 and ota3), and the output common mode's shift over each integrator's swing (within 314, 5857 and 9.0 mV, the last now 8.8 mV from the comparator's sigma on its stress view). The first three slips are planted as faults, each a patch of the schematic with the layout rebuilt from it.
     - Fault bias_no_startup is caught at tt, ss and ff: the bias has not started 40 us after the release (doc/bias.rst). The sense slip is caught by ota2_out_range at every corner (fault ota2_sense_out_range, 1003 to 1154 mV against 1159 mV on the stress views), while its entry against ota2_cm_shift is a listed miss (84.6 mV against a need of 5857 mV). ota1_miller_vcm_rejection is a listed miss: the Miller slip takes ota1's VCM rejection from 96 dB to 60.6 to 64.3 dB against its 60 dB row (doc/opamps.rst, Planted slips; ``signoff run signoff/ctdsm3.toml``). The second-stage slip changes every figure by less than 2 % and is not planted.
   * - R16
     - The ideal loop's stable amplitude depends on the input's start phase. At RC 0.72 it held -2.0 dBFS with the sine starting at zero phase and -3.5 dBFS when it started mid-cycle.
     - medium
     - ``stable_dbfs`` in ``system/loop.py`` takes the least stable amplitude over the sine starting at 0, 90, 180 and 270 degrees, each in bins 113 and 127. Every stability figure of the study uses it.
     - ``python -m system.study phases``: the ideal loop at RC 0.72 holds -2.0 and -2.5 dBFS at zero phase (bins 113 and 127) and -7.0 dBFS at 90 degrees, so the zero-phase rule overstated it by 5 dB. The as-built loop, clipping at 500 mV per side, holds -2.5 dBFS at RC 0.72 (was -2.0) and -0.5, -0.5 and -2.0 dBFS at tt, ss and ff, unchanged (``python -m system.study corners``, doc/system.rst). Its stability at RC 0.72 rests on the clipping, and the zero-phase scaling leaves x2 a headroom of 1.04, both listed in ``signoff/pending``. The review's -3.5 dBFS for a mid-cycle start was not reproduced.


The second review worked a strongARM with a ladder reference and its kickback and found no fault. The quantizer's benches found one, which the review of the quantizer below takes up.

Review of the quantizer
-----------------------

When the quantizer had landed with its threshold, kickback and mismatch rows open, its extracted netlist was probed by simulation and six schematic slips were drawn at random against the comparator and quantizer rows. Four of the six were caught; the two that passed are Q4 and Q5.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - No.
     - Failing case
     - Severity
     - Fix or reason for none
     - Covered by
   * - Q1
     - One decision at -225 mV input at tt: every tap falls 300 to 400 mV within 30 ns of the rising edge and comparators 2, 3, 5 and 6 trip within 19 mV of zero.
     - high
     - Each comparator samples its four pair gates through transmission gates while CLK is low and holds them on nfet capacitors while CLK is high, so no tap is connected while the pairs draw their channel charge; every tap also holds a nevis::moscap store. Storage alone was tried first and drawn (Threshold attempts in ``doc/quantizer.rst``).
     - ``signoff sim signoff/ctdsm3.toml quantizer --corner tt,ss,ff``: threshold_error_mv 3.14, 3.72 and 3.14 mV at tt, ss and ff, no bubble and no wrong decision in the kickback run. Static flip points within 3.22 mV of their thresholds (``make flips``). quantizer_mismatch_1 to 7 within -18.77 to +22.54 mV over 16 samples at tt (``signoff sim signoff/ctdsm3.toml thresholds --samples 16``).
   * - Q2
     - The tap routes coupled 24.9 fF to CLK, 23.7 fF to INN and up to 42.4 fF to each other, more than each tap had to VSS.
     - high
     - The row router's ``-shield`` puts the taps between VSS tracks and columns, with VSS bridges where other nets cross. The ladder bench prints every tap's capacitance to CLK, INP, INN and the other taps, and quantizer_tap_coupling holds the worst at 4 fF.
     - ``signoff sim signoff/ctdsm3.toml ladder --corner tt,ss,ff``: CLK to tap 6 fell from 24.88 to 0.10 fF with the shields. The sampled comparators brought 4.42 to 4.44 fF from CLK to every tap back inside their cells, and each couples its REFP and REFN, so tap_coupling_ff reads 8.46 fF against 2.3 fF, a listed miss in ``signoff/pending``.
   * - Q3
     - With any tap capacitor the clocked flip points moved 1 to 8 mV with the previous decisions, and the kickback row counted 6 wrong decisions of 14.
     - medium
     - The kickback row is kept as it is. The sequence bench now places a time point every 0.5 ns for 25 ns after the rising edge of every clock within 20 mV of a flip point, because gear steps of up to 20 ns held a balanced latch in its metastable state and turned decisions near a flip point into bubbles and reversals.
     - quantizer_kickback: no wrong decision at tt, ss and ff on the sampled comparators with 10.4 pF stores. The stores alone, drawn and run with the same bench, gave 6 wrong decisions of 14 at every corner (``doc/quantizer.rst``, Threshold attempts).
   * - Q4
     - Comparator 3's REFP moved from tap 2 to tap 1 in the schematic (layout rebuilt, LVS clean) passed every row, with -56.3, -50.6 and -61.9 mV of reference error at its own pins at tt, ss and ff. An exchange of REFP and REFN passed the same way.
     - high
     - The ladder bench finds each comparator's REFP and REFN from the devices of its reference pair in the netlist it is given, not from the tap names. Both slips are planted.
     - Faults ladder_refp_slip (-56.25, -50.63 and -61.88 mV) and ladder_swapped_references (-450, -405 and -495 mV) against quantizer_ladder_error (``signoff run signoff/ctdsm3.toml``).
   * - Q5
     - After compaction the missing reference-pair dummy moved the lower outer flip point by 3.6 mV without mismatch and passed the 20 mV offset row.
     - medium
     - An own row, comparator_systematic_offset, holds the flip point without mismatch at each of the offset bench's three thresholds within 2 mV, the comparator's share of the quantizer's 10 mV threshold budget (``signoff/ctdsm3.toml``).
     - Fault pair_dummy_systematic on the sampled comparator: 4.13, 4.19 and 4.31 mV at tt, ss and ff against 2 mV (caught; 3.49 to 3.55 mV on the comparator before sampling). The entry against comparator_offset, which signoff holds at tt, stays a listed miss at -12.2 to +19.5 mV; at ss the same 50 samples read 21.35 mV and comparator_offset_corners 20.83 mV (``signoff sim signoff/ctdsm3.toml offset --corner tt,ss,ff`` in a copy with the fault built).
   * - Q6
     - ota3's mismatch moved its output common mode up to 166 mV and the thresholds 2 mV per mV; SNDR fell to 40.5 dB at ff.
     - high
     - Larger loads, sources and common-mode pair in ota3.
     - quantizer_ota3_mismatch: at least 74.1 dB.

Review of the sampled comparator
--------------------------------

The change of the comparator to sampled gates was reviewed before it was drawn, against the plan's requirements and the quantizer's rows, with small simulations of the proposed schematic. The review asked for a switch that tracks over the whole range, the tail turned on after the switches open, a layout whose hold nodes see the same coupling on both sides, and benches that see tracking and memory. The rows below keep its findings with what was done.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - No.
     - Failing case
     - Severity
     - Fix or reason for none
     - Covered by
   * - S1
     - pfet switches alone barely conduct at the low side at ff, -40 C: 9 MOhm at 0.73 V and 50 MOhm at 0.65 V, so a held gate on the lowest tap settles over about half a period and INN at its low extreme over several.
     - high
     - Each switch is a transmission gate, the pfet on CLK and an nfet on clkb from an inverter in the comparator.
     - Static flip points within 3.22 mV of their thresholds at tt, ss and ff (``make flips``), and the clocked flip points within 3.72 mV at every corner.
   * - S2
     - The offset bench and the quantizer's static search start every decision from an operating point with CLK low, so the held gates start at their sources and the benches see neither tracking nor memory.
     - high
     - In the runs without mismatch the offset bench searches each threshold after a decision 50 mV below and after one 50 mV above, with the clock's full sampling phase of 781 ns between, and reports the worse. The quantizer's clocked sequence covers the static search's blind spot. The mismatch samples keep one decision from the operating point, to save CI time.
     - comparator_systematic_offset and comparator_history, the worse of the two histories, 0.38, 0.32 and 0.44 mV at tt, ss and ff on the stress view, and comparator_history_cold 0.21 mV at ss, -40 C (``signoff run signoff/ctdsm3.toml``).
   * - S3
     - The plan's clocked figures already failed: no threshold figure, 1 bubble and 4 kickback errors of 14 on the schematic.
     - high
     - Most of it was the bench. Gear steps of up to 20 ns held balanced latches in their metastable state; the sequence now places a time point every 0.5 ns for 25 ns after the rising edge of every clock within 20 mV of a flip point, which gave the same flip points and decisions as 0.25 ns at tt, ss and ff. A run of the first 12 clocks with and without these points turned two reversals into monotonic ramps.
     - quantizer_threshold_error 3.14, 3.72 and 3.14 mV, quantizer_bubbles 0 and quantizer_kickback 0 at tt, ss and ff on the extracted quantizer (``signoff sim signoff/ctdsm3.toml quantizer --corner tt,ss,ff``).
   * - S4
     - The held gates float beside CLK, x, y and the latch while CLK is high; 1 fF of imbalance between the two sides costs about 4 mV at 0.46 pF.
     - high
     - The comparator is drawn in mirrored halves whose map swaps gp with rp and gn with rn, so every net that is its own mirror image couples alike into both sides. The coupling of each held gate to each swinging net is listed in ``doc/comparator.rst``.
     - Imbalance 0 fF for CLK, clkb, clkd, tail and VDD, and plus and minus 1.04 fF for x and y, which cancel while x and y fall together (``build/extracted/comparator.spice``, ``doc/comparator.rst``, Layout). comparator_systematic_offset holds it at 0.38, 0.32 and 0.44 mV.
   * - S5
     - A pfet opens only when CLK passes its source voltage less its threshold, late for the upper taps and high inputs, and the four switches of one comparator open at different instants.
     - medium
     - The tail runs on clkd, two inverters after CLK, so it conducts after the nfets have opened. The benches still drive CLK with a 0.2 ns edge; the clock buffer's own edge is not built yet.
     - clkb falls 81 to 153 ps and clkd rises 200 to 384 ps after CLK crosses VDD/2 (a transient of the stress view, ``doc/comparator.rst``). A slow clock edge is not covered.
   * - S6
     - The held gates fall 64 to 214 mV during evaluation, which cancels only as far as the gate and hold capacitances of the two sides match.
     - medium
     - The hold capacitors and switches are in the mismatch draw of the offset and quantizer mismatch rows.
     - comparator_offset -14.72 to +16.40 mV at tt and comparator_offset_corners within -16.56 to +15.79 mV; quantizer_mismatch_1 to 7 within -18.77 to +22.54 mV over 16 samples at tt (``signoff run signoff/ctdsm3.toml``).
   * - S7
     - Each ota3 output carries seven 0.5 pF held gates while CLK is low, and their charge at the falling edge.
     - medium
     - None yet.
     - Listed miss: ota3 then misses its ugf and both phase-margin rows at tt, ss and ff.
   * - S8
     - A held value lags ota3's output by Ron times C, which adds a signal-dependent delay on top of the excess loop delay of T/2.
     - medium
     - The transmission gates keep the lag to nanoseconds over the whole range (the pfet-only lag at ff was over half a period).
     - Not covered by a row; the loop bench and the transistor-level benches that would see it are not built.
   * - S9
     - The switch gates add about 40 to 55 fF of clock load, whose charge the clock buffer draws and comparator_charge does not see, and the share of 2 uA is already spent.
     - low
     - None; the budget row is kept and updated.
     - Seven comparators take 2.04 uA at tt from comparator_charge (456 fC at 640 kHz), listed in ``signoff/pending`` (nevis:budget:comparator).
   * - S10
     - kT/C noise and leakage over the hold are negligible: about 0.3 mV rms input-referred, shaped by the loop, and the latch decides within 20 ns.
     - low
     - None needed.
     - Reasoned by the reviewer; no run.
   * - S11
     - At ss, 1.62 V, -40 C both switch devices sat below threshold at mid-supply; held gates kept a third of each step (flip points +24.70 and -24.35 mV).
     - high
     - Low-threshold pfets of 0.5/0.35 um.
     - comparator_history_cold, 0.21 mV.
