Quantizer datasheet
===================

The quantizer is the modulator's 3-bit flash: seven instances of the signed-off comparator on one threshold ladder between VREFP and VREFN, with a MOS capacitor store on every tap. Each comparator samples its inputs and its two ladder taps while CLK is low and decides on the held values when CLK rises (``doc/comparator.rst``), so no tap is connected while the pairs draw their channel charge. Comparator k trips when INP - INN exceeds (2k - 8)/7 x g x (VREFP - VREFN), k = 1 to 7, with g = 0.21875 from ``system/coefficients.toml``, so the thresholds sit midway between the DAC levels scaled by g. At tt they are -337.5, -225, -112.5, 0, 112.5, 225 and 337.5 mV. The outputs OUTP1 to OUTP7 form the thermometer code, OUTP1 being the lowest threshold.

The hand-written schematic is ``blocks/quantizer/quantizer.spice`` and the layout script ``blocks/quantizer/layout.tcl`` takes the ladder's counts and the comparators' nets from it.

Ports
-----

.. list-table::
   :header-rows: 1

   * - Port
     - Direction
     - Description
   * - INP, INN
     - input
     - the third integrator's outputs, common mode near VCM
   * - CLK
     - input
     - every comparator evaluates on the rising edge and resets while CLK is low
   * - VREFP, VREFN
     - reference
     - ends of the threshold ladder, the DAC references
   * - OUTP1 to OUTP7
     - output
     - thermometer code, held for the whole period
   * - OUTN1 to OUTN7
     - output
     - complements of OUTP1 to OUTP7
   * - VDD, VSS
     - supply
     - 1.8 V nominal; VSS also holds the ladder's substrate, its dummies and the guard rings

Ladder
------

The ladder is one ``nevis::resarray`` of 64 res_xhigh_po units of 0.35 x 8.5 um in four rows, with dummies and its own guard ring: 26 units from VREFN to tap 0, six steps of 2 units to tap 6, and 26 units to VREFP. Tap j sits (26 + 2j)/64 of VREFP - VREFN above VREFN, so tap 3 is the centre and neighbouring taps are 28.1 mV apart at tt. Comparator k takes REFP from tap k - 1 and REFN from tap 7 - k, so each comparator's references lie symmetric about the centre and each tap drives one REFP and one REFN gate. Every string of the array has its centroid at the array centre, so a linear gradient moves no tap. The resarray tiler takes an odd unit count only for a centre unit, so the loop study's first sizing of 13, six times 1 and 13 units of 34 um, which gives the same g, could not be drawn; the design now holds 2 and 26 units of 8.5 um (``doc/system.rst``, Scaling).

The ladder draws 0.450 uA from VREFP at tt, 0.35 uA at ss and 0.58 uA at ff (coefficients file, and ``ladder_ua`` of the ladder bench).

Every tap holds a store_w7p5_l8_c3_r6_m1 (``nevis::moscap``, ``doc/library.rst``): eighteen nfet fingers of 7.5 x 8 um with their gates on the tap and cap_mim_m3_1 squares above them, 10.4 pF at the middle tap's voltage at tt (the tile_moscap test structure holds the same cell). The stores take up the charge that the comparators' switches put on the taps at each clock edge, so the taps stay within a fraction of a millivolt of the ladder's voltages.

Layout
------

The cell is 387.40 x 133.61 um (51,761 um2, the summary of ``make``). The seven comparators, each in its own p guard ring on VSS, stand in one row above the ladder, which is turned flat in a row of its own inside its ring beside the seven tap stores (``doc/library.rst``, nevis::moscap). The rows engine routes INP, INN, CLK, the seven taps, the outputs and the supplies on met1 tracks and met2 columns. The comparators take 19,489 um2 (2784 um2 each), the ladder 970 um2 and the stores 12,041 um2, so routing and space take 37 %. With the comparator before sampling the cell was 331.69 x 108.53 um (35,998 um2), without the stores and the shields 325.25 x 56.74 um (18,453 um2).

The taps are shielded on VSS (``-shield`` with ``-ground VSS``, ``doc/library.rst``, Shielded nets). In the channel above the ladder's row and in the channel above the comparators they take the tracks nearest the row, each between two VSS tracks. Their columns stand left of the comparator row, with a VSS column between neighbours and at both ends, because a column and its two shields do not fit between two comparators. Above the comparators the taps are stacked so that no tap's column crosses another tap's track there. The ladder's tap pins climb their lanes between VSS lanes. Every other net's stub or column that crosses a tap passes over a VSS bridge with the tap on li1 beneath.

Each tap's capacitance to the clock, the inputs and the other taps is the sum of the extracted netlist's capacitors between the two nets (``signoff sim signoff/ctdsm3.toml ladder --corner tt``, figures tap_coupling_ff_j_NET):

.. list-table:: Tap coupling in fF
   :header-rows: 1

   * - Tap
     - CLK
     - INP
     - INN
     - Greatest to another tap
   * - 0
     - 4.42
     - 0.09
     - 0.01
     - 8.46 (tap 6)
   * - 1
     - 4.42
     - 0.08
     - 0.01
     - 8.00 (tap 5)
   * - 2
     - 4.42
     - 0.06
     - 0.01
     - 7.57 (tap 4)
   * - 3
     - 4.43
     - 0.05
     - 0.01
     - 3.35 (tap 2)
   * - 4
     - 4.42
     - 0.06
     - 0.01
     - 7.57 (tap 2)
   * - 5
     - 4.42
     - 0.08
     - 0.01
     - 8.00 (tap 1)
   * - 6
     - 4.44
     - 0.16
     - 0.04
     - 8.46 (tap 0)

Before the shields the greatest couplings were 24.88 fF from CLK to tap 6, 23.62 fF from INN to tap 0 and 42.37 fF between taps 5 and 6, and with the shields and the comparator before sampling 0.43 fF to CLK, INP or INN and 11.14 fF between taps. What remains is inside the cells. Each comparator carries its REFP and REFN to its transmission gates beside each other and beside CLK, the gate of the switches' pfets, so every tap sees 4.24 fF of CLK as the REFN of one comparator and 0.18 fF as the REFP of another (``build/extracted/comparator.spice``), and taps 0 and 6, 1 and 5, and 2 and 4 couple inside comparators 1 and 7, 2 and 6, and 3 and 5. Neighbouring taps couple inside the ladder cell by up to 4.07 fF. The row quantizer_tap_coupling (2.3 fF) is not met and stands in ``signoff/pending``. On the 10.4 pF stores a CLK edge of 1.98 V through 4.44 fF moves a tap by 0.85 mV, while the switches are opening or closing; the clocked sequence below includes it.

Benches
-------

The clocked benches drive INP and INN about a common mode of VDD/2 + 1.3 mV, above ota3's output common mode without mismatch at tt, ss and ff on its stress view (0.82, 1.04 and 0.55 mV, ``doc/opamps.rst``), from ideal sources. VREFP is VDD and VREFN is VSS.

``benches/ladder.py`` (bench ladder) is a command bench that reads each comparator's own reference pins. It flattens the netlist that signoff gives it, the extracted one or the schematic under ``signoff sim --schematic``. A comparator's inner nets appear as xcompare3_y in the flat extracted netlist and as xcompare3.y in the flattened schematic, and either form is taken. For comparator k (instance Xcompare1 to Xcompare7), REFP is the gate net of the transistors between its y and tail nets that does not follow INN, and REFN the gate net of those between x and tail that does not follow INP. A gate that is reached through switches (a held gate) follows the net at the switches' other end, and a device with both ends on one net is a capacitor, not a switch. The bench reads the held gate itself, which the transmission gates hold at the tap while CLK is low. The pair tiler ties each dummy's gate to the pair's bulk, so a transistor whose gate is on its bulk is left out. Exactly one net must remain for each pin. A comparator whose nets or pins are not found, or whose pin has two candidate nets, stops the bench with an error and no figure.

The pins are then read at an operating point with CLK low, INP and INN at VDD/2, VREFP at VDD and VREFN at VSS. The bench prints the nets found for each comparator and the figures below. The ideal threshold is (2k - 8)/7 x g x VDD with g from ``system/coefficients.toml``.

.. list-table::
   :header-rows: 1

   * - Figure
     - Meaning
   * - ladder_error_mv_k
     - v(REFP) - v(REFN) of comparator k against its ideal threshold, in mV
   * - ladder_error_mv
     - the worst of the seven, with its sign
   * - ladder_ua
     - current from VREFP into the ladder
   * - tap_coupling_ff_j_NET
     - sum of the netlist's capacitors between tap j and NET (clk, inp, inn or another tap), in fF
   * - tap_coupling_ff
     - the greatest of these, whose pair is named on a line of its own

The schematic holds no capacitors, so on it the bench prints no coupling figure and the coupling row fails as unmeasured rather than passing at zero. The coupling figure counts capacitors only. Through the transistors INP and INN reach every tap with 0.5 to 1.5 fF more than the figure (Cross-checks). The pin slips that the bench catches are given under Planted slips.

``benches/quantizer.py`` is a command bench. It writes its decks from ``benches/thresholds.sp`` and the extracted netlist that signoff gives it, leaving out the devices whose every terminal is on one net (the ladder's 44 dummy units), which carry no current. Its three modes are:

- ``search`` (bench quantizer_search) finds each comparator's static flip point by bisection, ten halvings of plus and minus 300 mV about the ideal threshold, 0.59 mV at the end. Each step is a 30 ns transient from the operating point with CLK rising at 1 ns, all seven comparators deciding together. A step whose latch has not settled, or a search that ends on the edge of its window, gives no figure. ``benches/quantizer_flips.py`` runs it at tt, ss and ff and writes the flip points to ``benches/quantizer_flips.toml``, which is committed.
- ``static`` (bench thresholds) does the same search over plus and minus 48 mV about the committed tt flip point of each comparator in four halvings, 6 mV at the end, with steps of 22 ns, for the mismatch rows. The quantization of the figure adds 3 mV2 to the variance, about 80 mV2 for the outer comparators. A window of 24 mV was too narrow: one of 16 samples of comparator 7 fell outside it.
- the default (bench quantizer) clocks all seven comparators at 640 kHz through a sequence of input levels, one a clock, each reached a quarter period before its rising edge. The ramp goes up through a window of plus and minus 1 mV in 1 mV steps about each comparator's committed static flip point, jumping between windows, and back down the same way. A flip point is the midpoint of the two levels between which the comparator's decision changes. A comparator whose decision changes more than once in a sweep, or between two levels further apart than a step, gives no figure. threshold_error_mv is the worst flip point against its ideal threshold, with its sign. bubbles counts the clocks whose code is not a thermometer code or holds a comparator whose outputs are not complementary. The kickback run then holds each comparator 1 mV past its static flip point, on either side, right after a clock far on the other side of every threshold, so that it and every comparator between toggle; kickback_errors counts the wrong decisions. supply_ua is the mean current from VDD and VREFP over the run after its first clock. The run takes gear steps of up to 20 ns, but every clock whose input lies within 20 mV of a flip point gets a time point every 0.5 ns for 25 ns after its rising edge, from a source of breakpoints in the deck. Points every 0.25 ns gave the same flip points and decisions at tt, ss and ff and took 1.6 times as long. KLU solves the deck's matrix, a fifth faster than ngspice's default solver on the same steps. Without them a latch balanced at its flip point was held in its metastable state by the long steps: at ss comparators near their flip points ended with both latch nodes at 0.775 V for the whole half period, which counted as bubbles, and at tt decisions reversed along the ramp. A run of the first 12 clocks of the sampled design's schematic with the time points gave monotonic ramps where the run without them reversed.

``benches/common_mode.py`` (bench common_mode, cell ota3) is a command bench that puts the quantizer's thresholds at the output common mode of ota3 in its integrator, with the mismatch of the sample in ota3, the bias reference and the comparators. Each run takes three steps.

- ota3's stress view, the netlist that signoff gives the bench, is closed as its integrator with the strings, capacitor count and dc feedback of ``benches/ota3_ac.sp`` and fed by the bias reference's stress view. The virtual grounds and outputs are held at VCM for the operating point and the run settles for 100 us from there, because in the kit's compatibility mode the plain operating point of some samples put the virtual grounds hundreds of volts off. The common mode must move by no more than 0.05 mV over the last 10 us, and the virtual grounds and outputs must lie between the rails, give or take 50 mV, or the run gives no figure. The quantizer's inputs draw no dc current while CLK is low, so the operating point leaves the quantizer out.
- ``benches/common_mode.sp`` holds seven instances of the comparator's stress view, each with its own differential input about ota3's output common mode and its references at the ladder's ideal taps about VDD/2. Each transient is one decision from the operating point with CLK low, and advances the bisection of all seven flip points by one halving, seven halvings over plus and minus 128 mV about each ideal threshold, 2 mV at the end. A step whose latch is still open 25 ns after the clock edge runs again to 95 ns. A search that ends on the edge of its window or meets a latch still open at 95 ns gives no flip point. KLU solves the deck's matrix, about a fifth faster than ngspice's default solver; the 16 samples at each of tt, ss and ff gave the same flip points with either (the search decks of ``signoff sim signoff/ctdsm3.toml common_mode`` at each corner, run with each solver).
- The behavioural loop (``system/loop.py``) runs 2^15 clocks at -6 dBFS with the corner's RC, the input noise and DWA, its thresholds moved by each flip point's error against its ideal threshold, in units of g (VREFP - VREFN).

.. list-table::
   :header-rows: 1

   * - Figure
     - Meaning
   * - cm_mv, diff_mv
     - ota3's output common mode above VCM and its differential output, in mV
   * - flip_mv_k, error_mv_k
     - comparator k's flip point and its difference from the ideal threshold (2k - 8)/7 x g x VDD, in mV
   * - diverged
     - 1 where the loop's integrators ran away
   * - sndr_db
     - the loop's SNDR, nan where a flip point is missing

The bench leaves out the ladder and the tap stores, which the quantizer's other rows hold, and takes the references from ideal sources.

Results
-------

The rows are in ``signoff/ctdsm3.toml``: quantizer_threshold_error (within 10 mV), quantizer_bubbles (none), quantizer_kickback (no wrong decision), quantizer_ladder (at most 1 uA), quantizer_ladder_error (within 1 mV) and quantizer_tap_coupling (at most 2.3 fF) at tt, ss and ff, and quantizer_mismatch_1 to quantizer_mismatch_7, the mean plus and minus three sigma of each comparator's static flip point against its ideal threshold over 16 samples at tt, within the loop study's 30 mV (``doc/system.rst``, Quantizer thresholds), and quantizer_ota3_mismatch (Common mode under mismatch). Every row holds but quantizer_tap_coupling. The threshold rows hold with the inputs driven from ideal sources. With ota3 driving, the thresholds move with ota3's common mode at the decision, which has not settled under the comparators' switched load (nevis:review:S7 in ``signoff/pending``). The figures are from the stress view of the extracted quantizer.

.. list-table:: Ladder, ``signoff sim signoff/ctdsm3.toml ladder --corner tt,ss,ff``
   :header-rows: 1

   * - Figure
     - tt
     - ss
     - ff
   * - ladder_error_mv
     - -0.001
     - -0.000
     - -0.001
   * - ladder_ua
     - 0.450
     - 0.353
     - 0.583
   * - tap_coupling_ff
     - 8.46
     - 8.46
     - 8.46

.. list-table:: Static flip points in mV, ``make flips`` (benches/quantizer_flips.toml)
   :header-rows: 1

   * - Comparator
     - Ideal at tt
     - tt
     - ss (ideal x 0.9)
     - ff (ideal x 1.1)
   * - 1
     - -337.5
     - -334.86
     - -300.53
     - -368.61
   * - 2
     - -225
     - -222.36
     - -199.86
     - -244.86
   * - 3
     - -112.5
     - -110.45
     - -99.20
     - -121.70
   * - 4
     - 0
     - 0.29
     - 0.29
     - 0.29
   * - 5
     - 112.5
     - 111.03
     - 99.79
     - 122.28
   * - 6
     - 225
     - 222.95
     - 199.86
     - 245.45
   * - 7
     - 337.5
     - 335.45
     - 301.11
     - 369.20

The thresholds follow VDD, so the ideal ones are 0.9 times the tt figures at ss and 1.1 times at ff. Every flip point lies within 3.22 mV of its threshold (comparator 1 at ss), on the search's grid of 0.59 mV, and each lies inside it, nearer to zero.

.. list-table:: Clocked sequence, ``signoff sim signoff/ctdsm3.toml quantizer --corner tt,ss,ff``
   :header-rows: 1

   * - Figure
     - tt
     - ss
     - ff
   * - threshold_error_mv
     - 3.14
     - 3.72
     - 3.14
   * - bubbles
     - 0
     - 0
     - 0
   * - kickback_errors
     - 0
     - 0
     - 0
   * - supply_ua, ladder and comparators
     - 2.30
     - 2.26
     - 2.56

On the ramp every comparator changes its decision once in each direction, within 1 mV of its static flip point. Comparator 1 flips 1 mV lower going down than going up at every corner, and comparator 2 at tt and ff likewise, which is the whole of the hysteresis the ramp resolves. threshold_error_mv is comparator 1's up-ramp flip point at every corner: -334.36 mV at tt against -337.5 mV, -300.03 mV at ss against -303.75 mV, 3.72 mV inside, and 3.14 mV inside at ff as at tt. The kickback run decides every comparator the right way 1 mV past its static flip point on both sides after a clock far on the other side of every threshold.

.. list-table:: Static flip points over 16 mismatch samples at tt, ``signoff sim signoff/ctdsm3.toml thresholds --corner tt --samples 16``
   :header-rows: 1

   * - Comparator
     - Sigma (mV)
     - Mean minus 3 sigma (mV)
     - Mean plus 3 sigma (mV)
   * - 1
     - 6.88
     - -18.77
     - 22.54
   * - 2
     - 5.00
     - -10.50
     - 19.53
   * - 3
     - 5.37
     - -14.05
     - 18.15
   * - 4
     - 3.07
     - -8.55
     - 9.89
   * - 5
     - 3.71
     - -11.86
     - 10.43
   * - 6
     - 4.84
     - -15.81
     - 13.21
   * - 7
     - 5.57
     - -16.14
     - 17.29

Every mismatch row holds, the closest comparator 1 at 22.54 mV against the 30 mV bound. The samples draw the comparators' pairs, switches and hold capacitors, the ladder's units and the stores. With 4.6 pF stores, whose devices shift the draw of every later instance, the same command gave sigmas of 3.1 to 6.9 mV and a worst of -24.4 mV, and with the switches' pfets as pfet_01v8 of 0.5/0.15 um, another model with its own draw, sigmas of 3.00 to 9.02 mV and a worst of +29.57 mV, so the margin rests on 16 samples.

Common mode under mismatch
--------------------------

ota3's output common mode moves with the mismatch of its common-mode devices (``doc/opamps.rst``, Output common mode under mismatch), and each comparator's outer thresholds move inward by about 2 mV per mV of input common mode above the references (``doc/opamps.rst``, Rejection and common-mode shift). The move is alike in all seven comparators, so it does not average out as their random offsets do. The row quantizer_ota3_mismatch therefore holds the loop that the thresholds serve: the SNDR at -6 dBFS of the behavioural loop with the flip points of the bench common_mode, at least 68 dB in each of 16 samples at tt, ss and ff.

.. list-table:: Over 16 samples, ``signoff sim signoff/ctdsm3.toml common_mode --corner tt,ss,ff --samples 16``
   :header-rows: 1

   * - Figure
     - tt
     - ss
     - ff
   * - sndr_db, least and mean
     - 79.33, 79.87
     - 73.71, 75.51
     - 81.34, 81.55
   * - sndr_db without mismatch
     - 79.73
     - 75.63
     - 81.53
   * - cm_mv, least and greatest
     - -7.04, +23.40
     - -6.43, +22.49
     - -7.57, +24.55
   * - cm_mv, sigma
     - 10.03
     - 9.58
     - 10.57
   * - error_mv_1, least and greatest
     - -13, +47
     - -13, +43
     - -15, +49
   * - error_mv_4, least and greatest
     - -3, +5
     - -3, +5
     - -3, +3
   * - error_mv_7, least and greatest
     - -47, +15
     - -45, +15
     - -49, +17

The figures without mismatch are from ``signoff sim signoff/ctdsm3.toml common_mode --corner tt,ss,ff --samples 0``, where ota3's output common mode sits 0.82, 1.05 and 0.55 mV above VCM. The outer flip points spread with a sigma of 18.5 to 21.6 mV, twice ota3's common mode with the comparators' own offsets on top, against the loop study's random tolerance of 10 mV. The moves narrow or widen the outer thresholds symmetrically, and the loop loses at most 1.9 dB against its figure without mismatch, at ss, where the RC is largest.

Threshold attempts
------------------

The ladder's taps see a source resistance of up to 1 MOhm and each drives one REFP and one REFN gate of six fingers of 3 x 0.8 um. In the comparator before sampling, the tail of every comparator fell when CLK rose, the pair devices turned on, and their channel charge was drawn through the gates from the taps. Without storage every tap fell by 300 to 400 mV within 30 ns, and comparators 2, 3, 5 and 6 tripped within 19 mV of zero. A difference between the REFP and REFN taps of one comparator moves its threshold one for one, and a fall of the references' common mode against the input's moves the outer thresholds by about 2 mV per mV (``doc/opamps.rst``, Rejection and common-mode shift). The comparators far from their thresholds decide first, and their drains, falling one side first, kick the taps they share with the comparator at its threshold differentially. The attempts are listed in order; each gives the figures of the rows it was run against.

.. list-table::
   :header-rows: 1

   * - Attempt
     - Figures
   * - 1. Ideal capacitors on every tap, in a copy of the search deck on the extracted quantizer at tt
     - Worst static errors of 31, 9.7, 6.2 and 2.6 mV with 2, 8, 16 and 100 pF, fitting 2.6 mV + 56 mV pF / C; 6.2 mV at tt and ff and 5.6 mV at ss with 16 pF. A capacitor from CLK to every tap cancelled the common part of the kick, at best 5.3 mV with 8 pF, and was dropped because it couples the clock into the taps.
   * - 2. A 10.4 pF store on every tap (nevis::moscap), drawn, with the comparator before sampling
     - Static errors 7.9, 7.3 and 8.5 mV at tt, ss and ff. On the clocked sequence no comparator but 4 changed its decision within 1 mV of its static flip point (threshold_error_mv no value), and 6 of the 14 kickback decisions went the wrong way at every corner: the taps' level before each edge crept by 4 to 6 mV over 95 clocks (ideal 8 pF, tt), because the stores recover through the ladder over tens of microseconds.
   * - 3. Comparator sampling its four gates through pfet switches on CLK, schematic, 4 pF on every tap
     - Static errors within 2.1 mV at tt and ff. The sequence gave no threshold figure, 0 to 3 kickback errors and, at ss, 35 bubbles. A review found the pfets nearly off at the low taps at ff, -40 C (9 MOhm at 0.73 V), and the bench's 20 ns steps holding balanced latches metastable.
   * - 4. Transmission gates and a delayed tail, schematic, 4 pF on every tap
     - Static errors within 2.6 mV at tt, ss and ff. On the bench without short steps, 1 kickback error at tt, 1 bubble at ff and 36 at ss; a switch that samples only while the delayed tail is off (non-overlapping) gave the same.
   * - 5. Drawn: attempt 4 with 4.6 pF stores, bench with short steps
     - Static errors within 2.64 mV. threshold_error_mv 3.14 mV at ss, no figure at tt and ff, where comparators 5 to 7 flipped more than 1 mV from their static flip points; kickback errors 0, 0 and 4 at tt, ss and ff.
   * - 6. Drawn: attempt 4 with 10.4 pF stores (the design)
     - threshold_error_mv 3.14 mV, no bubble and no kickback error at tt, ss and ff, with the switches' pfets as pfet_01v8. With pfet_01v8_lvt (the present design, ``doc/comparator.rst``, Devices) 3.14, 3.72 and 3.14 mV, no bubble and no kickback error (Results).

At ff the CLK coupling of 4.4 fF per tap inside the comparators moves each tap by 1.6 mV at every edge on a 4.6 pF store. The taps recover through the ladder over microseconds, so the level at which the switches open sits below the ladder's voltage in common mode, and the outer thresholds move by about 2 mV per mV of it. On 10.4 pF stores the step is 0.8 mV.

Cross-checks
------------

``tests/test_ladder_crosscheck.py`` solves the ladder's tap voltages by hand from the extracted netlist's resistor lengths and the kit's sheet and head resistance (``system/kit.py``), and compares them with an operating point of the stress view at tt. Every tap lies 0.21 mV above the hand figure, within the 1 mV bound; the kit's body model, which ngspice makes voltage dependent, shifts the whole ladder alike.

``tests/test_ladder_bench.py`` runs the pin search and the coupling sum on small hand-written netlists in ``tests/cases/ladder/``, flat and hierarchical, with dummies, a missing pin, two candidate nets, a missing comparator and a garbled capacitor, a sampled quantizer whose held gates are found through their switches and one whose held gate is fed from two nets, and the figures with unequal errors and couplings in both orders and garbled, missing or repeated voltages in the log.

``tests/test_ladder_coupling.py`` compares the summed coupling with an AC run at 1 MHz of the stress view's capacitors alone, in which the seven taps are brought out as ports and held at AC ground by sources at their nominal voltages, one net is driven, and every other net is held at AC ground by a large capacitor, so that the current into the tap's source is the direct coupling. From tap 6 to tap 0 and from CLK to tap 6 the sums of 8.448 and 4.428 fF match the AC run to the file's last digit, within the test's 3 % bound. A second test runs the whole stress view with its transistors and INP or INN driven, and holds the excess of every tap's current over the sum between 0.5 and 1.5 fF, the inputs' path through the switches and the pairs. Before the comparator sampled its gates, the whole stress view gave 24.99 fF from CLK to tap 6 against a sum of 24.88 fF on the layout without shields, and the CLK case failed on the shielded layout, where the 0.1 fF through the tails was as large as the sum of 0.10 fF; the capacitors-alone run replaced it. The figures are from ``pytest -s -m sim tests/test_ladder_coupling.py``.

The sum was also checked by hand on the layout without shields, where CLK and tap 6 ran on neighbouring met1 tracks 0.2 um apart over 251.95 um. Magic's sidewall capacitance for met1 in the kit's technology file, 44 aF/um over the spacing plus 0.25 um, gives 97.8 aF/um and 24.64 fF, against the summed 24.88 fF.

``tests/test_quantizer_bench.py`` runs the bench's reading of codes on an ideal quantizer: flip points just inside and past the kickback margin, the worst error taken with unequal errors in both orders and either sign, a reversal, a bubble, an undecided comparator, a flip outside its window, and missing or garbled tables and decks, which fail. It also holds the short time steps to the clocks within 20 mV of a flip point, just inside and at that distance, and refuses a sequence with none.

``tests/test_common_mode_crosscheck.py`` checks the bench common_mode at tt without mismatch. Its settled output common mode of ota3 matches the operating point that the ac bench's own loop solves (0.8207 mV against 0.8207 mV, within the bench's 0.05 mV), and with the inputs 10 mV above the references its outer flip points lie 21.0 and -19.0 mV from their thresholds, against 20.48 and -19.89 mV from the offset bench's single decision on the same comparator, within the test's 1.1 mV, the search's half step of 1 mV with 0.1 mV to spare (``pytest -s -m sim tests/test_common_mode_crosscheck.py``). ``tests/test_common_mode_bench.py`` reads the integrator from the ac deck, refuses a node just past the rails and a common mode just past 0.05 mV of drift in either sense, keeps a missing flip point as nan, fails on missing, repeated or garbled figures and a missing netlist, and holds the offsets to the loop's full scale, one quantizer step of 112.5 mV at tt being 2/7.

Planted slips
-------------

Each slip below is a patch of the quantizer's schematic. The fault's build rebuilds the layout from the slipped schematic, so LVS compares like with like and passes. Each fault entry in ``signoff/ctdsm3.toml`` expects quantizer_ladder_error to fail.

.. list-table::
   :header-rows: 1

   * - Fault
     - Patch
     - Slip
   * - ladder_end_strings
     - ``tests/faults/ladder_end_strings.patch``
     - both 26-unit end strings shortened to 22 units
   * - ladder_refp_slip
     - ``tests/faults/ladder_refp_slip.patch``
     - comparator 3's REFP on tap 1 in place of tap 2
   * - ladder_swapped_references
     - ``tests/faults/ladder_swapped_references.patch``
     - comparator 6's REFP and REFN exchanged (tap 1 and tap 5)

The two pin slips carry no context lines, so they still apply when lines are added around the comparators. The figures below were read in a copy of the project with the patch applied and the fault's build run, by ``signoff sim signoff/ctdsm3.toml ladder --corner tt,ss,ff``. In the copies of the two pin slips, ``signoff run signoff/ctdsm3.toml --only spec --items=quantizer_ladder_error`` failed the row and ``signoff run signoff/ctdsm3.toml --only lvs`` passed, while the same spec run of the clean project passed the row. The faults group of ``signoff run`` was not run for them, because it also runs every bench of the clean project.

.. list-table:: ladder_error_mv under each slip
   :header-rows: 1

   * - Fault
     - tt
     - ss
     - ff
   * - ladder_end_strings
     - -48.2
     - -43.4
     - -53.0
   * - ladder_refp_slip
     - -56.25
     - -50.63
     - -61.88
   * - ladder_swapped_references
     - -450.00
     - -405.00
     - -495.00

Under ladder_refp_slip, comparator 3 reads one tap spacing, a thirty-second of VDD, below its threshold, and every other comparator stays within 0.003 mV. Under ladder_swapped_references, comparator 6 reads -225 mV in place of +225 mV at tt. The first ladder bench read the taps by name (tap k - 1 and tap 7 - k), which neither pin slip moves.

Every tap spacing under ladder_end_strings becomes a fifty-sixth of VREFP - VREFN and the thresholds grow by a seventh. signoff's LVS merges series resistors and does not compare their bodies. A first version of the slip shortened the end strings to 24 units; that ladder, 60 units in four rows of 15, built, but the quantizer's LVS found VREFN shorted to VSS, the ladder's ring net, so the fault's build failed. The cause was not found and stands in ``signoff/pending``.
