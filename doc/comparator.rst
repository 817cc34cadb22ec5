Comparator datasheet
====================

The comparator is a strongARM latch with a signal pair and a reference pair on one clocked tail, followed by a NAND set-reset latch. It evaluates on the rising edge of CLK, resets while CLK is low, and holds its decision for the whole period. OUTP is high when INP - INN > REFP - REFN. Seven of them form the modulator's 3-bit flash quantizer, each with its own pair of threshold taps on REFP and REFN. No current flows with CLK low or with CLK high after a decision, apart from leakage.

The hand-written schematic is ``blocks/comparator/comparator.spice``. The layout script ``blocks/comparator/layout.tcl`` takes every device size from that schematic.

Ports
-----

.. list-table::
   :header-rows: 1

   * - Port
     - Direction
     - Description
   * - INP, INN
     - input
     - signal, common mode near VDD/2
   * - REFP, REFN
     - input
     - threshold, REFP - REFN is the differential threshold
   * - CLK
     - input
     - evaluates on the rising edge, resets while low
   * - OUTP, OUTN
     - output
     - complementary decision, held for the whole period
   * - VDD, VSS
     - supply
     - 1.8 V nominal; VSS is also the guard ring

Devices
-------

.. list-table::
   :header-rows: 1

   * - Instance
     - Device
     - W per finger (um)
     - L (um)
     - Fingers
   * - Xsignal, Xreference
     - ``diffpair_nmos_w3_l0p8_f6`` (nfet_01v8)
     - 3
     - 0.8
     - 6 per side and 2 dummies
   * - Xtail
     - nfet_01v8
     - 0.42
     - 1
     - 1
   * - Xlatchnx, Xlatchny
     - nfet_01v8
     - 1
     - 0.3
     - 1
   * - Xlatchpx, Xlatchpy
     - pfet_01v8
     - 1
     - 0.3
     - 1
   * - Xresetx, Xresety, Xresetlx, Xresetly
     - pfet_01v8
     - 0.5
     - 0.15
     - 1
   * - Xnandp, Xnandn
     - ``nand2`` logic leaf
     - 1
     - 0.15
     - 2 n and 2 p

Node x collects the drains of the INP and REFN devices, node y those of INN and REFP. The reference pair is turned over (its A device on y), so each of x and y carries the two dummies of one pair. The tail is kept weak to lengthen the integration before the latch fires. The latch outputs drive the lower nfet of each NAND gate, whose gate load does not depend on the held state.

Layout
------

The cell is 45.35 x 27.15 um (1231 um2) inside a p+ guard ring on VSS. It is built by ``nevis::rows::build`` in mirror mode with ``-cross 1`` and ``-pack 1`` (``doc/library.rst``, Rows and routing). The right half holds the signal pair at the bottom, above it an n row with one side of the latch and the n fingers of one NAND gate, and at the top a p row with the two reset switches of that side, which share their VDD diffusion, the latch's p device and the NAND gate's p fingers. The left half is its mirror image with x and y, latx and laty, OUTP and OUTN, INP and REFP, INN and REFN swapped. The tail sits on the axis in the n row. The NAND gates are drawn as fingers of the latch rows, and ``nevis::gate nand2`` only writes the cell and subcircuit that the schematic instantiates.

No bridges run at the top. x and y cross the axis in the channel above the pairs, latx and laty in the gate channel of the n row, and OUTP and OUTN in its diffusion channel, which carries OUTN for that. The tracks stay split at the axis, so the two halves are mirror images but for the climbs of the three crossings. Each column is placed near its net's terminals, clear of the device bands, macros and pin stubs that its span crosses. Tracks that lie apart share a row, which saves one in the channel above the pairs, and the inner node of each NAND gate has no stub.

The two pairs side by side set the width, each one diffusion of fourteen 0.8 um gates, 20.4 um with its tie and tracks. The pairs and their channel take 10.9 um of the height, and the two latch rows 13.7 um, of which 9.2 um are the 20 tracks of their four channels. Every column that joins a channel below a latch row to one above it stands beside the wider p row, at least 6.9 um from the axis, so each net's track runs from its terminals near the axis out to its column, and the tracks of one channel overlap and cannot share a row. A cell of about 1000 um2 at this width would need the latch rows and their channels in 8.6 um.

.. list-table:: Wiring capacitance per net, the sum of the capacitors on each net in ``build/extracted/comparator.spice``, which ``make stress`` writes with ``signoff extract``
   :header-rows: 1

   * - Net
     - Wiring (fF)
   * - x, y
     - 20.44, 20.45
   * - latx, laty
     - 13.03, 13.01
   * - OUTP, OUTN
     - 10.74, 10.78
   * - tail
     - 20.27
   * - CLK
     - 9.81

Offset
------

The bench ``benches/offset.sp`` searches the flip point by bisection, 11 steps over plus and minus 60 mV around each of three thresholds: zero, and plus and minus 6/7 x VDD x 0.5, the outermost threshold of the quantizer for g = 0.5. The last interval is 0.06 mV wide and its midpoint is reported, so each flip point is found within 0.03 mV. Every step runs with a 0.1 ns step limit. A decision has settled when one latch node is below 0.2 x VDD and the other above 0.8 x VDD, with OUTP and OUTN at the matching levels.

In the mismatch samples each step is a single decision, a transient from the operating point with CLK low and OUTP held low, and CLK rises at 5 ns. The step ends at 30 ns. A step that is still open at 30 ns, which happens only very near the flip point at the slow corner, is run again to 100 ns on the same time steps. None of the 90 samples of ``signoff run signoff/ctdsm3.toml --only spec --items='comparator_offset*'`` ran a step again.

The runs without mismatch search each threshold three times, with the histories below. A sampled input would start the single decision exactly at its source, so incomplete tracking or a memory of the previous decision is seen only by the histories low and high. In these the bench clocks a first decision with the input 50 mV beyond the threshold, from 5 ns to 30 ns. CLK is then held low for 100 ns while the input moves to the step's level, and the second decision starts at 130 ns. It is judged 25 ns after its clock edge, or 95 ns after it if the latch is still open, in either case before CLK falls again. The reset phase is shorter than the 781 ns of the 640 kHz clock, so the inputs are given less time to track than in use. The first decision is read 0.1 ns before CLK falls. It must have settled on the side of its input, because a first decision on the wrong side would leave the second one without the intended history. The mismatch samples keep the single decision because CI time is tight.

.. list-table:: Histories of the offset search without mismatch
   :header-rows: 1

   * - History
     - Before the judged decision
     - Figures
   * - start
     - operating point with CLK low, OUTP low
     - offset_zero_start_mv, offset_top_start_mv, offset_bottom_start_mv
   * - low
     - a decision at the threshold minus 50 mV, then 100 ns with CLK low
     - offset_zero_low_mv, offset_top_low_mv, offset_bottom_low_mv
   * - high
     - a decision at the threshold plus 50 mV, then 100 ns with CLK low
     - offset_zero_high_mv, offset_top_high_mv, offset_bottom_high_mv

A step whose judged decision has not settled by the end of its long window, a step whose first decision is unsettled or on the wrong side, and a search that ends on the edge of its window all print nan, which the post script refuses. In the runs without mismatch the post script ``benches/offset_post.py`` prints offset_zero_mv, offset_top_mv and offset_bottom_mv as the worse of the histories low and high, with its sign. The mismatch samples print these three figures from the single decision. In both cases the post script reports the worst of the three thresholds, with its sign, as offset_mv, which the rows comparator_offset, comparator_offset_corners and comparator_systematic_offset judge. History start does not enter offset_mv. It sets the input of the decision-time run, which starts from the operating point as before.

.. list-table:: Nominal flip points in mV on the stress view, at zero, the upper and the lower outer threshold
   :header-rows: 1

   * - History
     - tt
     - ss
     - ff
   * - start
     - -0.03, -0.09, -0.09
     - -0.09, -0.15, -0.15
     - -0.03, -0.09, -0.09
   * - low
     - -0.03, -0.09, -0.09
     - -0.09, -0.15, -0.15
     - -0.03, -0.09, -0.09
   * - high
     - -0.15, -0.20, -0.21
     - -0.15, -0.21, -0.21
     - -0.15, -0.21, -0.26
   * - offset_mv
     - -0.205
     - -0.205
     - -0.263

The figures come from ``signoff sim signoff/ctdsm3.toml offset --corner tt,ss,ff --samples 0``. The histories start and low agree, because both leave OUTP low before the judged decision. After a decision above, with OUTP held high, the flip points lie 0.06 to 0.18 mV lower, one to three bisection intervals. None of the 99 steps at any corner ran again. The three runs took 119 s together on one core (under ``taskset -c 6``), against 35 s for the single decision alone. On the schematic a run at tt took 36 s against 7.7 s.

The figures below come from ``signoff sim signoff/ctdsm3.toml offset --schematic`` and ``signoff run signoff/ctdsm3.toml --only spec --items='comparator_offset*'``, on the same seeds. Sign-off simulates the comparator's stress view, the extracted netlist with sa and sb from its layout (``doc/library.rst``, Stress-aware extraction).

.. list-table:: Offset at tt over 50 mismatch samples, mean and population sigma in mV
   :header-rows: 1

   * - Threshold
     - Schematic mean
     - Schematic sigma
     - Stress view mean
     - Stress view sigma
   * - zero
     - 0.55
     - 2.25
     - 0.04
     - 2.47
   * - +0.771 V
     - 0.23
     - 2.80
     - 0.58
     - 3.60
   * - -0.771 V
     - 1.12
     - 3.36
     - -0.30
     - 3.59
   * - worst of the three (offset_mv)
     - 0.96
     - 3.89
     - 0.05
     - 4.75

The comparator_offset row (mean plus and minus 3 sigma within 20 mV, sigma of the sample) reads -14.36 to +14.46 mV on the stress view, and -14.29 to +14.34 mV on the extracted netlist without sa and sb (the same command with ``-D extracted=``). The schematic reads -10.82 to +12.73 mV in ``signoff sim signoff/ctdsm3.toml offset --schematic``, on the same seeds. At the outer thresholds each pair is steered almost fully to one side, so sigma grows by a factor of 1.5 over the zero threshold on the layout.

The comparator_offset_corners row holds the same figure and limit over 20 samples at ss and at ff. It reads -13.16 to +16.33 mV at ss and -11.77 to +14.77 mV at ff on the stress view, against -13.24 to +16.10 mV and -11.71 to +14.65 mV without sa and sb. The ss figure is within 3.7 mV of the limit, the least margin of the three corners. Sigma over 20 samples has a relative spread of about 16 %, about 2.4 mV on the ss figure.

.. list-table:: Offset at ss and ff over 20 mismatch samples each, stress view, mean and population sigma in mV
   :header-rows: 1

   * - Threshold
     - ss mean
     - ss sigma
     - ff mean
     - ff sigma
   * - zero
     - 0.88
     - 2.26
     - 0.81
     - 2.06
   * - +0.694 V (ss), +0.849 V (ff)
     - 0.64
     - 4.10
     - 0.58
     - 3.70
   * - -0.694 V (ss), -0.849 V (ff)
     - 1.37
     - 3.15
     - 1.27
     - 2.87
   * - worst of the three (offset_mv)
     - 1.58
     - 4.79
     - 1.50
     - 4.31

The outer thresholds scale with VDD, so they sit at 6/7 x 0.81 V at ss and 6/7 x 0.99 V at ff. Sigma at the outer thresholds is 3.2 and 4.1 mV at ss and 2.9 and 3.7 mV at ff, against 3.6 mV at tt. The means and sigmas were computed from the runs' logs of the same command.

The bench was cross-checked with a 5 mV source in series with INP on the extracted netlist, and the zero-threshold flip point of every history must move by -5 mV within 0.3 mV (``tests/test_offset_crosscheck.py``, run in ``make test``). The same tests shift INP by 45 mV and by 65 mV, which must give flip points near -45 mV and nan in every history. A shift of 55 mV turns the first decision meant below the zero threshold over, so history low must print nan while start and high read near -55 mV. Cutting every step short before its judged clock edge must give nan at all three thresholds in every history, and the mismatch samples' path, run on nominal models, must print the flip point of history start exactly. A low pass of 5 kOhm and 10 pF between the bench's INP and the comparator keeps part of the first decision's input after 100 ns. Half the split between histories low and high must then lie between the hand figures for the latch sampling at its clock edge and at its output crossing, within 0.06 mV. On the stress view at tt it was 3.43 mV against 2.98 to 3.63 mV, and on the schematic 3.60 mV against 3.28 to 3.63 mV. The 5 mV, 45 mV, 55 mV, 65 mV and cut-short cases and the samples' path passed on the stress view. The common-mode test (``doc/opamps.rst``) runs the samples' path, so its figures are those of a single decision.

Layout stress
-------------

Each pair is one diffusion of fourteen gates, twelve fingers and a dummy at each end, so a finger's distance to the end of the diffusion runs from 1.66 um at the outer fingers to 7.81 um in the middle, and the kit's stress model raises the threshold of the outer fingers against the inner ones. The abba pattern gives both outer fingers to device A of each pair. The reference pair is turned over, so A is INP's device in the signal pair and REFP's in the reference pair, and the two shifts cancel at the zero threshold. On the stress view the nominal flip points move by up to the bisection's 0.06 mV at tt and not at all at ss and ff, the decision time by under 1 %, and the charge per decision by 0.8, 2.6 and 0.4 % at tt, ss and ff (figures below, against those without sa and sb from ``signoff sim -D extracted= signoff/ctdsm3.toml offset --corner tt,ss,ff --samples 0``).

Two fault entries delete the dummy at the inner end of the reference pair's row. ``pair_dummy_lvs`` edits the built layout alone, and LVS catches it. ``pair_dummy_offset`` deletes the same dummy from the schematic's copy of the pair as well (``tests/faults/drop_dummy.py`` with the library and schematic paths), so the layout still matches and the stress view is rebuilt from the edited layout; signoff simulates a project netlist only if it matches the schematic. The finger that lost its dummy then lies 0.43 um from the end of its diffusion instead of 1.66 um, and every finger of that row 1.23 um closer to that end. On the stress view the entry is not caught, and it stands in ``signoff/pending`` as a listed miss. The comparator_offset row reads -12.82 to +17.58 mV over 50 samples at tt, against -14.36 to +14.46 mV for the design (``signoff run signoff/ctdsm3.toml --only spec --items=comparator_offset`` on a copy with the fault built). Part of the move comes from the mismatch of every device extracted after the deleted one, which is drawn again. The nominal flip points, free of that redraw, move as follows.

.. list-table:: Nominal flip points in mV at zero, the upper and the lower outer threshold, without mismatch, single decision from the operating point (history start)
   :header-rows: 1

   * - Netlist
     - tt
     - ss
     - ff
   * - design, without sa and sb
     - -0.03, -0.15, -0.09
     - -0.09, -0.15, -0.15
     - -0.03, -0.09, -0.09
   * - design, stress view
     - -0.03, -0.09, -0.09
     - -0.09, -0.15, -0.15
     - -0.03, -0.09, -0.09
   * - dummy deleted, without sa and sb
     - 1.96, 2.49, 2.49
     - 2.26, 2.55, 2.55
     - 1.96, 2.61, 2.61
   * - dummy deleted, stress view
     - 1.32, 0.09, 3.49
     - 1.55, 0.15, 3.55
     - 1.26, 0.20, 3.55

Without sa and sb the missing dummy acts only through the junction and overlap capacitance that it added to y, and moves the three flip points by 2.0 to 2.7 mV. With them the lower outer threshold, where the reference pair is steered fully to one side, moves by 3.6 to 3.7 mV and the upper by 0.2 to 0.3 mV. Without sa and sb the row reads -10.16 to +16.98 mV over 50 samples at tt with the dummy deleted, against -14.29 to +14.34 mV for the design (the same command with ``-D extracted=``). Runs: ``signoff sim signoff/ctdsm3.toml offset --corner tt,ss,ff --samples 0`` with and without ``-D extracted=`` on the design and on a copy with the fault built.

Timing and supply
-----------------

Figures from ``signoff sim signoff/ctdsm3.toml offset --corner tt,ss,ff --samples 0`` on the stress view, without mismatch. The decision time runs from CLK at VDD/2 to the first output crossing VDD/2 at 1 mV over the zero-threshold flip point of history start (Offset). The charge is drawn from VDD over one 640 kHz period holding one decision. The static currents are read with CLK held low, and with CLK held high after a decision.

.. list-table::
   :header-rows: 1

   * - Corner
     - Decision time (ns)
     - Charge per decision (fC)
     - VDD current, CLK low (nA)
     - VDD current, CLK high (nA)
     - Nominal offset_mv
   * - tt
     - 9.16
     - 439
     - 5.02
     - 1.32
     - -0.205
   * - ss
     - 17.13
     - 452
     - 22.26
     - 21.52
     - -0.205
   * - ff
     - 5.02
     - 472
     - 3.24
     - 0.26
     - -0.263

The rows comparator_decision_time and comparator_charge in ``signoff/ctdsm3.toml`` hold the decision time to at most 50 ns and the charge to at most 500 fC at every corner, so a change that acts on both halves of the latch or on the tail alike, which keeps LVS clean, is still seen. On the schematic the same runs give 4.68, 8.81 and 2.63 ns and 285, 290 and 320 fC, so the wiring and junctions of the layout add 47 to 56 % to the charge. Without sa and sb the static currents were 4.58 and 0.78 nA at tt and 16.92 and 14.43 nA at ss, so the stress view raises the leakage, most at ss with CLK high. Seven comparators at 640 kHz draw 1.97 uA at tt, nearly all of the plan's 2 uA share for the comparators, the DWA block, the flip-flops and the clock buffers. That budget item stands in ``signoff/pending``.
