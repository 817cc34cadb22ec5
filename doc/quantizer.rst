Quantizer datasheet
===================

The quantizer is the modulator's 3-bit flash: seven instances of the signed-off comparator on one threshold ladder between VREFP and VREFN. Comparator k trips when INP - INN exceeds (2k - 8)/7 x g x (VREFP - VREFN), k = 1 to 7, with g = 0.21875 from ``system/coefficients.toml``, so the thresholds sit midway between the DAC levels scaled by g. At tt they are -337.5, -225, -112.5, 0, 112.5, 225 and 337.5 mV. The outputs OUTP1 to OUTP7 form the thermometer code, OUTP1 being the lowest threshold.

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

Layout
------

The cell is 331.69 x 108.53 um (35,998 um2, the summary of ``make``). The seven comparators, each in its own p guard ring on VSS, stand in one row above the ladder, which is turned flat in a row of its own inside its ring beside the seven tap stores (``doc/library.rst``, nevis::moscap). The rows engine routes INP, INN, CLK, the seven taps, the outputs and the supplies on met1 tracks and met2 columns. The comparators take 8,617 um2, the ladder 970 um2 and the stores 12,041 um2, so routing and space take 40 %. Before the taps were shielded the cell was 325.25 x 101.17 um (32,905 um2), and before the stores and the shields 325.25 x 56.74 um (18,453 um2). Before the comparator was compacted (2022 um2, ``doc/comparator.rst``), the floor plan without stores and shields took 24,828 um2.

The taps are shielded on VSS (``-shield`` with ``-ground VSS``, ``doc/library.rst``, Shielded nets). In the channel above the ladder's row and in the channel above the comparators they take the tracks nearest the row, each between two VSS tracks, which adds 16 tracks and 7.4 um to the height. Their columns stand left of the comparator row, 0.92 um apart with a VSS column between neighbours and at both ends, because a column and its two shields do not fit between two comparators. This adds 6.4 um to the width. Above the comparators the taps are stacked 3, 2, 4, 1, 5, 0 and 6 from the row up, so that no tap's column crosses another tap's track there, and above the ladder's row 0 to 6. The ladder's tap pins climb their lanes between VSS lanes. Every other net's stub or column that crosses a tap passes over a VSS bridge with the tap on li1 beneath. The cell holds 193 bridges over 301 crossings, 75 of them between two taps, at the ladder's lanes, the stores' stubs, the tap columns above the ladder's row and the comparators' tap stubs.

The tables give each tap's capacitance to the clock, the inputs, VSS and the other taps before and after the shields, both with the stores, as sums of the extracted netlist's capacitors between the two nets (``make all stress``, then ``signoff sim signoff/ctdsm3.toml ladder --corner tt`` for the tap_coupling_ff_j_NET figures, and the capacitors between each tap and VSS in ``build/extracted/quantizer.spice``). The greatest coupling to CLK, INP or INN fell from 24.88 fF (CLK and tap 6) to 0.43 fF (INN and tap 0), and the greatest between two taps from 42.37 fF (taps 5 and 6) to 11.14 fF (taps 0 and 6). The stores are nfet and mim capacitors, which the netlist holds as devices, so the VSS figures leave out their 10 pF.

.. list-table:: Tap capacitance in fF to CLK, INP, INN and VSS, before / after the shields
   :header-rows: 1

   * - Tap
     - CLK
     - INP
     - INN
     - VSS
   * - 0
     - 0.24 / 0.08
     - 0.12 / 0.08
     - 23.62 / 0.43
     - 167.08 / 262.99
   * - 1
     - 0.17 / 0.06
     - 0.17 / 0.07
     - 0.46 / 0.40
     - 184.38 / 258.69
   * - 2
     - 0.18 / 0.05
     - 0.18 / 0.05
     - 0.79 / 0.36
     - 162.46 / 255.98
   * - 3
     - 0.13 / 0.04
     - 0.13 / 0.04
     - 0.12 / 0.04
     - 159.62 / 250.15
   * - 4
     - 0.18 / 0.05
     - 0.18 / 0.05
     - 0.17 / 0.06
     - 158.15 / 267.42
   * - 5
     - 0.19 / 0.06
     - 0.18 / 0.07
     - 0.16 / 0.42
     - 160.35 / 285.67
   * - 6
     - 24.88 / 0.10
     - 0.13 / 0.16
     - 0.88 / 0.13
     - 174.30 / 305.52

.. list-table:: Capacitance in fF between taps, pairs above 1 fF
   :header-rows: 1

   * - Taps
     - Before
     - After
   * - 0 and 6
     - 36.97
     - 11.14
   * - 1 and 5
     - 28.47
     - 10.66
   * - 2 and 4
     - 20.06
     - 10.21
   * - 0 and 1
     - 25.19
     - 5.89
   * - 4 and 5
     - 36.12
     - 4.84
   * - 5 and 6
     - 42.37
     - 4.83
   * - 2 and 3
     - 27.52
     - 3.41
   * - 3 and 4
     - 27.39
     - 2.81
   * - 1 and 2
     - 17.27
     - 1.84
   * - 0 and 4
     - 7.13
     - 1.74
   * - 2 and 6
     - 6.07
     - 0.58
   * - 1 and 3
     - 1.75
     - 0.04
   * - 3 and 5
     - 1.87
     - 0.04
   * - 2 and 5
     - 4.79
     - 0.03

Six pairs stay above the 4 fF of quantizer_tap_coupling, and none of them is routing alone. Each comparator couples its REFP and REFN by 4.54 fF inside its own cell (``build/extracted/comparator.spice``), so taps 0 and 6 (comparators 1 and 7), taps 1 and 5 (2 and 6) and taps 2 and 4 (3 and 5) keep 9.07 fF of the comparators' and 1.1 to 2.1 fF elsewhere. The two stubs of each pair rise 0.46 um apart from the comparator's pins, too close for a VSS stub between them. Neighbouring taps couple inside the ladder cell, by 4.07 fF for taps 0 and 1 and 2.50 fF for taps 4 and 5 and for taps 5 and 6 (Magic's extraction of the flattened ladder cell alone with ``ext2spice cthresh 0``, its ports summed by tap), and the met2 from their pins leaves the ladder 0.46 to 0.56 um apart, which no shield fits between.

Benches
-------

The clocked benches drive INP and INN about a common mode of VDD/2 + 1.3 mV, the largest of ota3's output common modes above VCM at tt, ss and ff on its stress view (1.22, 1.18 and 1.27 mV, ``doc/opamps.rst``), from ideal sources. VREFP is VDD and VREFN is VSS.

``benches/ladder.py`` (bench ladder) is a command bench that reads each comparator's own reference pins. It flattens the netlist that signoff gives it, the extracted one or the schematic under ``signoff sim --schematic``. A comparator's inner nets appear as xcompare3_y in the flat extracted netlist and as xcompare3.y in the flattened schematic, and either form is taken. For comparator k (instance Xcompare1 to Xcompare7), REFP is the gate net of the transistors between its y and tail nets other than INN, and REFN the gate net of those between x and tail other than INP. The pair tiler ties each dummy's gate to the pair's bulk, so a transistor whose gate is on its bulk is left out. Exactly one net must remain for each pin. A comparator whose nets or pins are not found, or whose pin has two candidate nets, stops the bench with an error and no figure.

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

The schematic holds no capacitors, so on it the bench prints no coupling figure and the coupling row fails as unmeasured rather than passing at zero. The coupling figure counts capacitors only. The pairs' gate capacitance through their tails adds 0.8 to 1.2 fF from INP and from INN to every tap, which the figure leaves out (Cross-checks). The pin slips that the bench catches are given under Planted slips.

``benches/quantizer.py`` is a command bench. It writes its decks from ``benches/thresholds.sp`` and the extracted netlist that signoff gives it, leaving out the devices whose every terminal is on one net (the ladder's 44 dummy units), which carry no current. Its three modes are:

- ``search`` (bench quantizer_search) finds each comparator's static flip point by bisection, ten halvings of plus and minus 300 mV about the ideal threshold, 0.59 mV at the end. Each step is a 30 ns transient from the operating point with CLK rising at 1 ns, all seven comparators deciding together. A step whose latch has not settled, or a search that ends on the edge of its window, gives no figure. ``benches/quantizer_flips.py`` runs it at tt, ss and ff and writes the flip points to ``benches/quantizer_flips.toml``, which is committed.
- ``static`` (bench thresholds) does the same search over plus and minus 24 mV about the committed tt flip point of each comparator in three halvings, 6 mV at the end, with steps of 22 ns, for the mismatch rows. The quantization of the figure adds 3 mV2 to the variance, about 50 mV2 for the outer comparators.
- the default (bench quantizer) clocks all seven comparators at 640 kHz through a sequence of input levels, one a clock, each reached a quarter period before its rising edge. The ramp goes up through a window of plus and minus 1 mV in 1 mV steps about each comparator's committed static flip point, jumping between windows, and back down the same way. A flip point is the midpoint of the two levels between which the comparator's decision changes. A comparator whose decision changes more than once in a sweep, or between two levels further apart than a step, gives no figure. threshold_error_mv is the worst flip point against its ideal threshold, with its sign. bubbles counts the clocks whose code is not a thermometer code or holds a comparator whose outputs are not complementary. The kickback run then holds each comparator 1 mV past its static flip point, on either side, right after a clock far on the other side of every threshold, so that it and every comparator between toggle; kickback_errors counts the wrong decisions. supply_ua is the mean current from VDD and VREFP over the run after its first clock.

Results
-------

The rows are in ``signoff/ctdsm3.toml``: quantizer_threshold_error (within 10 mV), quantizer_bubbles (none), quantizer_kickback (no wrong decision), quantizer_ladder (at most 1 uA), quantizer_ladder_error (within 1 mV) and quantizer_tap_coupling (at most 4 fF) at tt, ss and ff, and quantizer_mismatch_1 to quantizer_mismatch_7, the mean plus and minus three sigma of each comparator's static flip point against its ideal threshold over 16 samples at tt, within the loop study's 30 mV (``doc/system.rst``, Quantizer thresholds). The coupling row's bound follows from the tap storage planned, about 8 pF per tap, on which a full-swing edge of 1.98 V (ff) through 4 fF moves a tap by 1 mV, a tenth of the threshold error row. The two ladder rows hold. The threshold, kickback and mismatch rows do not, and stand in ``signoff/pending``. The coupling row does not hold either. With the taps shielded it reads 11.14 fF, taps 0 and 6, of which 9.07 fF lie inside comparators 1 and 7 (Layout).

.. list-table:: Ladder, ``signoff sim signoff/ctdsm3.toml ladder --corner tt,ss,ff``
   :header-rows: 1

   * - Figure
     - tt
     - ss
     - ff
   * - ladder_error_mv
     - -0.002
     - -0.002
     - -0.003
   * - ladder_ua
     - 0.450
     - 0.353
     - 0.583
   * - tap_coupling_ff
     - 11.14
     - 11.14
     - 11.14

The same bench on the schematic (``signoff sim signoff/ctdsm3.toml ladder --corner tt --schematic``) reads -0.0002 mV at tt and gives no coupling figure. Every comparator reads its drawn taps in both views. The greatest couplings, which do not change with the corner, are between taps, and the greatest between a tap and an input or the clock is 0.43 fF (INN and tap 0). Without the shields the same bench read 42.37 fF for taps 5 and 6, 24.88 fF for CLK and tap 6 and 23.62 fF for INN and tap 0 (Layout).

.. list-table:: Greatest tap couplings, same run
   :header-rows: 1

   * - Pair
     - fF
   * - tap 0 and tap 6
     - 11.14
   * - tap 1 and tap 5
     - 10.66
   * - tap 2 and tap 4
     - 10.21
   * - tap 0 and tap 1
     - 5.89
   * - tap 4 and tap 5
     - 4.84
   * - tap 5 and tap 6
     - 4.83

.. list-table:: Static flip points in mV, ``make flips`` (benches/quantizer_flips.toml)
   :header-rows: 1

   * - Comparator
     - Ideal at tt
     - tt
     - ss (ideal x 0.9)
     - ff (ideal x 1.1)
   * - 1
     - -337.5
     - -329.6
     - -295.8
     - -362.8
   * - 2
     - -225
     - -217.1
     - -195.2
     - -239.0
   * - 3
     - -112.5
     - -105.8
     - -95.7
     - -116.4
   * - 4
     - 0
     - -0.3
     - -0.3
     - -0.3
   * - 5
     - 112.5
     - 105.8
     - 95.7
     - 116.4
   * - 6
     - 225
     - 217.1
     - 195.2
     - 239.0
   * - 7
     - 337.5
     - 329.6
     - 295.8
     - 362.8

The thresholds follow VDD, so the ideal ones are 0.9 times the tt figures at ss and 1.1 times at ff. With the tap stores and the shields every comparator trips within 8.5 mV of its ideal threshold, towards zero, at every corner (7.9 mV at tt, 7.9 mV at ss and 8.5 mV at ff at worst). The same search on the layout with the stores but without the shields (``signoff sim signoff/ctdsm3.toml quantizer_search --corner tt,ss,ff``) gives the same points for comparators 2 to 6, but comparators 1 and 7 at -337.8 and 337.8 mV at tt, -303.5 and 303.5 mV at ss and -372.1 and 372.1 mV at ff, within 0.9 mV of ideal. Before the stores, the stored file held points that had little to do with the ladder (-375.9, -12.0, -1.5, 0.3, 2.6, 12.6 and 377.1 mV at tt), because the pairs' channel charge moved the unbuffered taps by hundreds of mV (Kickback).

The stores and the shields act on the taps at the clock's edge as follows, in a copy of the search deck at tt with the input held at -200 mV and a 31 ns transient, on the stress views with and without the shields. Without the shields the rising clock lifts tap 6, REFN of comparator 1 and REFP of comparator 7, by 4.07 mV within 0.3 ns, which is 24.88 fF of 1.8 V on the tap's 10.78 pF (4.15 mV by hand). With the shields tap 6 moves by -0.06 mV in that time. Over the next 30 ns every tap falls by 6.3 to 10.1 mV with the shields and by 6.3 to 10.1 mV without them, but for tap 6, which falls by 10.9 and 7.0 mV. Comparators 1 and 7 are the two that tap 6 feeds, and the only two whose flip points move with the shields. Before the stores, the same deck lifted tap 6 by 258 mV within 0.3 ns without shields and moved it by -3.9 mV with them, and every tap then fell by 239 to 406 mV.

The clocked sequence below was run on the layout before the stores and the shields, with the flip points of that layout, and has not been run again. On the clocked sequence (``signoff sim signoff/ctdsm3.toml quantizer --corner tt,ss,ff``) no comparator but comparator 4 changes its decision inside its window about the static flip point, so threshold_error_mv has no value at any corner and the row fails. In a run with windows of plus and minus 2 mV, comparators 1 to 3 tripped more than 2 mV below their static flip points and comparators 5 to 7 more than 2 mV above, at every corner, and comparator 4 between 0.29 and 0.54 mV at tt; the windows were narrowed to 1 mV afterwards to save CI time. The code stays a thermometer code on every clock of the ramp and kickback runs (bubbles 0). In the kickback run the six comparators other than comparator 4 decide the wrong way 1 mV past their static flip points on one side (comparators 1 to 3 just below, 5 to 7 just above), 6 wrong decisions of 14 at each corner.

.. list-table:: Clocked sequence, ``signoff sim signoff/ctdsm3.toml quantizer --corner tt,ss,ff``
   :header-rows: 1

   * - Figure
     - tt
     - ss
     - ff
   * - threshold_error_mv
     - no value
     - no value
     - no value
   * - bubbles
     - 0
     - 0
     - 0
   * - kickback_errors
     - 6
     - 6
     - 6
   * - supply_ua, ladder and comparators
     - 2.05
     - 2.00
     - 2.31
   * - mean ladder current over the run (uA)
     - 0.45
     - 0.35
     - 0.58

The comparators draw 1.60, 1.65 and 1.72 uA over the run. The comparator's own bench gives 439 fC per decision at tt with its set-reset latch flipping every period (``doc/comparator.rst``), 1.97 uA for seven at 640 kHz; on the ramp most latches hold their state from clock to clock, which accounts for the lower figure.

.. list-table:: Static flip point against its ideal threshold over 16 samples at tt, ``signoff sim signoff/ctdsm3.toml thresholds --corner tt --samples 16`` with four halvings (3 mV), before the search was cut to three for CI time
   :header-rows: 1

   * - Comparator
     - Mean (mV)
     - Sigma (mV)
     - Mean plus and minus three sigma (mV)
   * - 1
     - -42.13
     - 7.08
     - -64.05 to -20.21
   * - 2
     - 212.05
     - 1.90
     - 206.15 to 217.95
   * - 3
     - 110.47
     - 1.75
     - 105.05 to 115.89
   * - 4
     - 0.11
     - 1.83
     - -5.56 to 5.77
   * - 5
     - -109.68
     - 1.49
     - -114.29 to -105.06
   * - 6
     - -212.78
     - 2.34
     - -220.03 to -205.52
   * - 7
     - 40.68
     - 7.42
     - 17.70 to 63.65

Only comparator 4 meets its mismatch row. The sigmas of comparators 2, 3, 5 and 6 lie below the comparator's own 4.75 mV and near the search's bins, since their flip points are set by the kick more than by their pairs.


Kickback
--------

The ladder's taps see a source resistance of up to 1 MOhm and each drives one REFP and one REFN gate of six fingers of 3 x 0.8 um. When CLK rises, the tail of every comparator falls, the pair devices turn on, and their channel charge is drawn through the gates from the taps. In a transient of the first design's seven comparators with the input held at -200 mV, tap 0 moved by +56 mV 1 ns after the edge and tap 6 by +193 mV, and both taps fell by about 290 mV over the following 100 ns and stayed there while CLK was high. The input pairs, driven from ideal sources, see none of this. Both parts act on the decision: a difference between the REFP and REFN taps of one comparator moves its threshold one for one, and a fall of the references' common mode against the input's moves the outer thresholds by about 2 mV per mV (``doc/opamps.rst``, Rejection and common-mode shift).

Ideal capacitors from every tap to VSS, added to a copy of the search deck on the present design at tt, give the following errors of comparators 1, 2 and 3 (4 to 7 mirror them):

.. list-table::
   :header-rows: 1

   * - Tap capacitor
     - Comparator 1 (mV)
     - Comparator 2 (mV)
     - Comparator 3 (mV)
   * - none
     - -38.4
     - 213.0
     - 111.0
   * - 2 pF
     - -8.5
     - 30.8
     - 24.3
   * - 8 pF
     - -0.9
     - 9.7
     - 7.9
   * - 100 pF
     - 2.1
     - 2.6
     - 2.1

A tap capacitor of about 8 pF per tap would meet the 10 mV row with no margin. Seven of them are 56 pF, about 28,000 um2 of cap_mim_m3_1 before dummies, nearly three times the area plan's share for the whole digital path and quantizer, so none is drawn. Other changes were tried on the first design in copies of the benches, none kept: capacitors of 2 pF between the symmetric taps instead of to VSS (comparator 2 still 187 mV off), inputs driven through 100 kOhm and 7 pF so that they are kicked like the taps (comparator 1 -39.8 mV, comparators 2 and 3 within 6 mV), a gate of the pair's size on every tap with source and drain on CLK to return the channel charge (no flip point found for comparator 1), and in the comparator alone, a separate clocked current source for each pair, which lowered the outer thresholds' sensitivity to common mode from 2.04 to 1.26 mV per mV. The way forward is a comparator whose reference reaches the pair without loading the ladder's taps while it decides, for instance references sampled onto capacitors during reset, with pairs whose linear range covers the outer thresholds.


Cross-checks
------------

``tests/test_ladder_crosscheck.py`` solves the ladder's tap voltages by hand from the extracted netlist's resistor lengths and the kit's sheet and head resistance (``system/kit.py``), and compares them with an operating point of the stress view at tt. Every tap lies 0.21 mV above the hand figure, within the 1 mV bound; the kit's body model, which ngspice makes voltage dependent, shifts the whole ladder alike.

``tests/test_ladder_bench.py`` runs the pin search and the coupling sum on small hand-written netlists in ``tests/cases/ladder/``, flat and hierarchical, with dummies, a missing pin, two candidate nets, a missing comparator and a garbled capacitor, and the figures with unequal errors and couplings in both orders and garbled, missing or repeated voltages in the log.

``tests/test_ladder_coupling.py`` compares the summed coupling with an AC run of the stress view at tt at 1 MHz, in which the seven taps are brought out as ports and held at AC ground by sources at their nominal voltages while one net is driven. The current into the tap's source gives the capacitance. On the layout without shields, from CLK to tap 6 the sum was 24.88 fF and the AC run gave 24.99 fF, within the test's 3 % bound. Driven from INP or INN, every tap takes 0.8 to 1.2 fF more than the sum, through the gate capacitance of the pairs and their tails (INN to tap 0 24.48 fF against 23.66 fF without shields), and the test holds this excess between 0.5 and 1.5 fF. The figures are from ``pytest -s -m sim tests/test_ladder_coupling.py``. On the shielded layout the INP and INN cases pass with an excess of 0.82 to 1.17 fF, but the CLK case fails. Its sum is 0.10 fF and the AC run gives 0.21 fF, because the 0.1 fF that CLK adds through the tails is now as large as the coupling itself.

The sum was also checked by hand on the layout without shields, where CLK and tap 6 ran on neighbouring met1 tracks 0.2 um apart over 251.95 um. Magic's sidewall capacitance for met1 in the kit's technology file, 44 aF/um over the spacing plus 0.25 um, gives 97.8 aF/um and 24.64 fF, against the summed 24.88 fF.

``tests/test_quantizer_bench.py`` runs the bench's reading of codes on an ideal quantizer: flip points just inside and past the kickback margin, the worst error taken with unequal errors in both orders and either sign, a reversal, a bubble, an undecided comparator, a flip outside its window, and missing or garbled tables and decks, which fail.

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
