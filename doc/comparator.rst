Comparator datasheet
====================

The comparator is a strongARM latch with a signal pair and a reference pair on one clocked tail, followed by a NAND set-reset latch. The gates of both pairs are sampled. While CLK is low, transmission gates connect them to INP, INN, REFP and REFN, and while CLK is high hold capacitors keep them, so the pairs' channel charge at the decision is drawn from the hold capacitors and not from the ladder taps. The comparator evaluates on the rising edge of CLK, resets and samples while CLK is low, and holds its decision for the whole period. OUTP is high when INP - INN > REFP - REFN. Seven of them form the modulator's 3-bit flash quantizer, each with its own pair of threshold taps on REFP and REFN. No current flows with CLK low or with CLK high after a decision, apart from leakage.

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
     - signal, common mode near VDD/2, sampled while CLK is low
   * - REFP, REFN
     - input
     - threshold, REFP - REFN is the differential threshold, sampled while CLK is low
   * - CLK
     - input
     - evaluates on the rising edge, resets and samples while low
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
   * - Xsamplegp, Xsamplegn, Xsamplerp, Xsamplern
     - pfet_01v8_lvt
     - 0.5
     - 0.35
     - 1
   * - Xpassgp, Xpassgn, Xpassrp, Xpassrn
     - nfet_01v8
     - 0.5
     - 0.15
     - 1
   * - Xholdgp, Xholdgn, Xholdrp, Xholdrn
     - nfet_01v8
     - 7.5
     - 8
     - 1
   * - Xinvertp, Xdelayp
     - pfet_01v8
     - 0.5
     - 0.15
     - 1
   * - Xinvertn, Xdelayn
     - nfet_01v8
     - 0.5
     - 0.15
     - 1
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

The held gates are gp and gn for the signal pair and rp and rn for the reference pair. Node x collects the drains of the gp and rn devices, node y those of gn and rp. The reference pair is turned over (its A device on y), so each of x and y carries the two dummies of one pair. The tail is kept weak to lengthen the integration before the latch fires. The latch outputs drive the lower nfet of each NAND gate, whose gate load does not depend on the held state.

Each held gate has a transmission gate, a low-threshold pfet (pfet_01v8_lvt, at its least length of 0.35 um) on CLK and an nfet on clkb. The gates sample at mid-supply, where on slow silicon at 1.62 V and -40 C a pfet_01v8 and the nfet, whose source stands 0.81 V above its body, both sit below threshold; there the low-threshold pfet carries the tracking. Near the rails one device of each pair conducts well. The rows comparator_history and comparator_history_cold (Offset) hold the tracking at mid-supply and at the outer thresholds. Xinvertp and Xinvertn make clkb from CLK, and Xdelayp and Xdelayn make the tail's clock clkd from clkb. When CLK rises, the pfets open at once, the nfets one inverter later, and the tail turns on one inverter after that, so that the switches are open when the pairs begin to draw current. The hold capacitor is an nfet_01v8 of 7.5 x 8 um with its source, drain and body on VSS, the finger of ``nevis::moscap``, which holds 458.8 fF at 1.07 V and tt (``doc/library.rst``, nevis::moscap).

A swinging net couples into the held gates while CLK is high. A coupling C_n from a net that moves by dV into held gate n moves the threshold by dV x [(C_gp - C_gn) - (C_rp - C_rn)] / C_hold, about 4 mV per fF of imbalance for a full swing at 0.45 pF.

Layout
------

The cell is 53.31 x 52.23 um (2784 um2) inside a p+ guard ring on VSS. It is built by ``nevis::rows::build`` in mirror mode with ``-cross 1`` and ``-pack 1`` (``doc/library.rst``, Rows and routing). From the bottom, the right half holds:

- an n row of middle segments alone, drawn once across the axis: Xdelayn and Xinvertn, which share their VSS diffusion, and the tail,
- a p row of middle segments alone with its tie: Xdelayp and Xinvertp,
- an n row with the nfets of the signal pair's transmission gates and the hold capacitors of gp and gn, which share a VSS diffusion,
- a p row with the low-threshold pfets of the transmission gates,
- the signal pair,
- an n row with one side of the latch and the n fingers of one NAND gate,
- a p row with the two reset switches of that side, which share their VDD diffusion, the latch's p device and the NAND gate's p fingers.

The left half is its mirror image with x and y, latx and laty, OUTP and OUTN, INP and REFP, INN and REFN, gp and rp, gn and rn swapped, so it holds the reference pair with its switches and hold capacitors. The NAND gates are drawn as fingers of the latch rows, and ``nevis::gate nand2`` only writes the cell and subcircuit that the schematic instantiates.

No bridges run at the top. x and y cross the axis in the channel above the pairs, latx and laty in the gate channel of the latch's n row, and OUTP and OUTN in its diffusion channel, which carries OUTN for that. The tracks stay split at the axis, so the two halves are mirror images but for the climbs of the three crossings. Each column is placed near its net's terminals, clear of the device bands, macros and pin stubs that its span crosses. The held gates' columns are placed first (``-first {gp gn}``) and stand next to the pairs, with INP and INN between them and the CLK column. clkb, clkd and the tail stay on the lower rows, and x, y, latx, laty, OUTP and OUTN above the pairs, where the held gates reach only the outer end of the channel above the pairs.

clkb and clkd are charged from VDD once every period, and their wiring takes part of the charge per decision. Their inverters therefore have rows of their own, without the switches, so that the columns of both nets stand 2.4 and 2.9 um from the axis, and the n row of the inverters has no tie, which would push them out by 0.8 um. The substrate of that row is tied by the ring below it. A first layout with the inverters beside the switches, in one n and one p row, had these columns 6.1 and 6.5 um from the axis, and read 517 fC at ff in ``signoff sim signoff/ctdsm3.toml offset --corner tt,ss,ff``, over the 500 fC of comparator_charge.

The two pairs side by side set the width, each one diffusion of fourteen 0.8 um gates. Beyond them stand the columns of gp, gn, INP, INN, CLK, VDD, VSS and the tail on each side, which must pass the pairs to reach the rows below.

.. list-table:: Wiring capacitance per net, the sum of the capacitors on each net in ``build/extracted/comparator.spice``, which ``make stress`` writes with ``signoff extract``
   :header-rows: 1

   * - Net
     - Wiring (fF)
   * - x, y
     - 19.98, 19.97
   * - latx, laty
     - 10.74, 10.71
   * - OUTP, OUTN
     - 9.28, 9.32
   * - tail
     - 37.01
   * - CLK
     - 42.44
   * - clkb, clkd
     - 8.25, 6.56
   * - gp, gn, rp, rn
     - 26.40, 26.62, 26.40, 26.62

The capacitance between each held gate and each swinging net, summed the same way, is listed below in fF. The imbalance is (C_gp - C_gn) - (C_rp - C_rn). Every net that the mirror map keeps (CLK, clkb, clkd, tail, VDD) couples alike into gp and rp and into gn and rn, so its imbalance is zero to the file's last digit. x and y couple into the pairs' own gates through the drain wiring inside each pair, and their imbalances cancel for the common fall of x and y during the integration. latx, laty, OUTP and OUTN have no capacitor to any held gate.

.. list-table:: Coupling of the held gates in fF, ``build/extracted/comparator.spice``
   :header-rows: 1

   * - Net
     - gp
     - gn
     - rp
     - rn
     - Imbalance
   * - CLK
     - 0.084
     - 0.440
     - 0.084
     - 0.440
     - 0.000
   * - clkb
     - 0.028
     - 0.011
     - 0.028
     - 0.011
     - 0.000
   * - clkd
     - 0.000
     - 0.002
     - 0.000
     - 0.002
     - 0.000
   * - tail
     - 0.555
     - 0.705
     - 0.555
     - 0.705
     - 0.000
   * - x
     - 0.535
     - 0.010
     - 0.008
     - 0.519
     - 1.036
   * - y
     - 0.008
     - 0.519
     - 0.535
     - 0.010
     - -1.036
   * - latx, laty, OUTP, OUTN
     - 0
     - 0
     - 0
     - 0
     - 0
   * - VDD
     - 2.423
     - 0.286
     - 2.423
     - 0.286
     - 0.000

Within one half, gn sees 0.36 fF more of CLK than gp, 0.15 fF more of the tail and 0.53 fF less of x. The static inputs couple more: INP 4.54 fF into gp and 5.87 fF into gn, INN 0.18 and 5.00 fF, and the same for REFP and REFN on the left. gp and gn couple 7.15 fF to each other. The sums were read back with an AC run of the netlist's capacitors alone, one net driven, which gave the same figures to the third decimal for x, CLK, INN and the tail.

Offset
------

The bench ``benches/offset.sp`` searches the flip point by bisection, 11 steps over plus and minus 60 mV around each of three thresholds: zero, and plus and minus 6/7 x VDD x 0.5, the outermost threshold of the quantizer for g = 0.5. The last interval is 0.06 mV wide and its midpoint is reported, so each flip point is found within 0.03 mV. Every step runs with a 0.1 ns step limit. A decision has settled when one latch node is below 0.2 x VDD and the other above 0.8 x VDD, with OUTP and OUTN at the matching levels.

In the mismatch samples each step is a single decision, a transient from the operating point with CLK low and OUTP held low, and CLK rises at 5 ns. The step ends at 30 ns. A step that is still open at 30 ns, which happens only very near the flip point at the slow corner, is run again to 100 ns on the same time steps.

The runs without mismatch search each threshold three times, with the histories below. A sampled input would start the single decision exactly at its source, so incomplete tracking or a memory of the previous decision is seen only by the histories low and high. In these the bench clocks a first decision with the input 50 mV beyond the threshold, from 5 ns to 30 ns. CLK is then held low for the 640 kHz clock's full sampling phase of 781.25 ns while the input moves to the step's level, so the held gates track for as long as in use, and the second decision starts at 811.25 ns. CLK then stays high, and the decision is judged 25 ns after its clock edge, or 95 ns after it if the latch is still open. The first decision has 25 ns of CLK high against 781 ns in use, a time in which the switches are open and the held gates keep their charge. It is read 0.1 ns before CLK falls. It must have settled on the side of its input, because a first decision on the wrong side would leave the second one without the intended history. The mismatch samples keep the single decision because CI time is tight.

.. list-table:: Histories of the offset search without mismatch
   :header-rows: 1

   * - History
     - Before the judged decision
     - Figures
   * - start
     - operating point with CLK low, OUTP low
     - offset_zero_start_mv, offset_top_start_mv, offset_bottom_start_mv
   * - low
     - a decision at the threshold minus 50 mV, then the 781.25 ns sampling phase with CLK low
     - offset_zero_low_mv, offset_top_low_mv, offset_bottom_low_mv
   * - high
     - a decision at the threshold plus 50 mV, then the 781.25 ns sampling phase with CLK low
     - offset_zero_high_mv, offset_top_high_mv, offset_bottom_high_mv

A step whose judged decision has not settled by the end of its long window, a step whose first decision is unsettled or on the wrong side, and a search that ends on the edge of its window all print nan, which the post script refuses. In the runs without mismatch the post script ``benches/offset_post.py`` prints offset_zero_mv, offset_top_mv and offset_bottom_mv as the worse of the histories low and high, with its sign. The mismatch samples print these three figures from the single decision. In both cases the post script reports the worst of the three thresholds, with its sign, as offset_mv, which the rows comparator_offset, comparator_offset_corners and comparator_systematic_offset judge. The runs without mismatch print the same worst once more as history_mv, which the rows comparator_history, at tt, ss and ff, and comparator_history_cold, at the ss corner's models and 1.62 V but at -40 C, judge within 2 mV. The switches conduct least at mid-supply there, a case that none of the three corners holds. History start does not enter offset_mv or history_mv. It sets the input of the decision-time run, which starts from the operating point as before.

The figures below come from ``signoff sim signoff/ctdsm3.toml offset --corner tt,ss,ff``, which simulates the comparator's stress view, the extracted netlist with sa and sb from its layout (``doc/library.rst``, Stress-aware extraction), over 50 mismatch samples at each corner and with the three histories without mismatch, and at ss and -40 C without mismatch. ``signoff run signoff/ctdsm3.toml`` gave the same figures for every row.

.. list-table:: Rows of the comparator, stress view
   :header-rows: 1

   * - Row
     - Limit
     - tt
     - ss
     - ff
   * - comparator_offset, mean plus and minus 3 sigma over 50 samples (mV)
     - within 20
     - -14.72 to +16.40
     - -15.87 to +17.39
     - -14.21 to +15.99
   * - comparator_offset_corners, the same over the first 20 samples (mV)
     - within 20
     - -15.22 to +15.06
     - -16.56 to +15.79
     - -14.63 to +14.70
   * - comparator_decision_time (ns)
     - at most 50
     - 10.13
     - 18.67
     - 5.55
   * - comparator_charge (fC)
     - at most 500
     - 456.5
     - 472.8
     - 489.2
   * - comparator_systematic_offset (mV)
     - within 2
     - 0.38
     - 0.32
     - 0.44
   * - comparator_history (mV)
     - within 2
     - 0.38
     - 0.32
     - 0.44
   * - comparator_history_cold, ss at -40 C (mV)
     - within 2
     -
     - 0.21
     -

Every row holds. The least margin is that of comparator_offset at ss, 2.6 mV, and of comparator_charge at ff, 10.8 fC.

.. list-table:: Nominal flip points in mV on the stress view, at zero, the upper and the lower outer threshold
   :header-rows: 1

   * - History
     - tt
     - ss
     - ff
     - ss, -40 C
   * - start
     - 0.21, 0.38, 0.38
     - 0.21, 0.32, 0.32
     - 0.26, 0.44, 0.38
     - 0.09, 0.21, 0.21
   * - low
     - 0.21, 0.38, 0.38
     - 0.21, 0.32, 0.32
     - 0.26, 0.44, 0.38
     - 0.09, 0.21, 0.21
   * - high
     - 0.03, 0.09, 0.09
     - 0.09, 0.15, 0.15
     - -0.03, 0.03, 0.03
     - 0.09, 0.21, 0.21
   * - offset_mv and history_mv
     - 0.38
     - 0.32
     - 0.44
     - 0.21

History low gives the flip points of history start. After a decision above, the flip points lie 0.12 to 0.41 mV lower at tt, ss and ff, and at ss and -40 C the three histories agree. The schematic shows a split of similar size, 0.18 to 0.29 mV at tt, ss and ff (``signoff sim signoff/ctdsm3.toml offset --schematic --corner tt,ss,ff --samples 0``), so the split is not a layout effect. Its cause has not been traced.

The fault entry sampling_pfet_history in ``signoff/ctdsm3.toml`` makes the four sampling pfets pfet_01v8 of 0.5/0.15 um in both halves alike (``tests/faults/sampling_pfet.patch``), a slip of the schematic that LVS cannot see, since the fault's build rebuilds the layout from the slipped schematic. comparator_history_cold must fail on it. In ``signoff run signoff/ctdsm3.toml`` the zero threshold's flip point at ss and -40 C read +24.70 mV after a decision 50 mV below it and -24.35 mV after one 50 mV above it, and the outer thresholds 0.21 mV in every history.

The means and population sigmas of the flip points in the mismatch samples, computed from the runs' logs of the same command, are listed below.

.. list-table:: Flip points over 50 mismatch samples, stress view, mean and population sigma in mV
   :header-rows: 1

   * - Threshold
     - tt mean
     - tt sigma
     - ss mean
     - ss sigma
     - ff mean
     - ff sigma
   * - zero
     - 0.26
     - 2.39
     - 0.25
     - 2.60
     - 0.30
     - 2.31
   * - upper outer threshold
     - 0.24
     - 4.12
     - 0.21
     - 4.42
     - 0.31
     - 3.99
   * - lower outer threshold
     - 0.59
     - 3.88
     - 0.55
     - 4.20
     - 0.63
     - 3.75
   * - worst of the three (offset_mv)
     - 0.84
     - 5.13
     - 0.76
     - 5.49
     - 0.89
     - 4.98

The outer thresholds scale with VDD, so they sit at 6/7 x 0.9 V at tt, 6/7 x 0.81 V at ss and 6/7 x 0.99 V at ff. At the outer thresholds each pair is steered almost fully to one side, so sigma grows by a factor of 1.6 to 1.7 over the zero threshold.

The bench is cross-checked with a 5 mV source in series with INP on the extracted netlist, and the zero-threshold flip point of every history must move by -5 mV within 0.3 mV (``tests/test_offset_crosscheck.py``). The same tests shift INP by 45 mV and by 65 mV, which must give flip points near -45 mV and nan in every history. A shift of 55 mV turns the first decision meant below the zero threshold over, so history low must print nan while start and high read near -55 mV. These runs, and the one that cuts every step short below, cut the histories' sampling phase to 100 ns, to save CI time; the search and its windows are the same. Cutting every step short before its judged clock edge must give nan at all three thresholds in every history, and the mismatch samples' path, run on nominal models, must print the flip point of history start exactly. These five tests pass on the present stress view (``pytest -m sim tests/test_offset_crosscheck.py``). The sixth fails. It puts a low pass of 5 kOhm and 10 pF between the bench's INP and the comparator and cuts the histories' sampling phase to 100 ns, so that the low pass has not settled, and half the split between histories low and high must lie between hand figures for the latch sampling the filtered input at its clock edge and at its output crossing, within 0.06 mV. It reads 5.04 mV against 2.92 to 3.63 mV. The hand figures take the latch to see the filtered input directly, while a hold capacitor of about 0.46 pF now shares its charge with the filter's 10 pF at every reset, which the figures leave out. The cause has not been traced further, and the test stays in and fails. The common-mode test (``doc/opamps.rst``) runs the samples' path, so its figures are those of a single decision.

Layout stress
-------------

Each pair is one diffusion of fourteen gates, twelve fingers and a dummy at each end, so a finger's distance to the end of the diffusion runs from 1.66 um at the outer fingers to 7.81 um in the middle, and the kit's stress model raises the threshold of the outer fingers against the inner ones. The abba pattern gives both outer fingers to device A of each pair. The reference pair is turned over, so A is gp's device in the signal pair and rp's in the reference pair, and the two shifts cancel at the zero threshold.

Two fault entries delete the dummy at the inner end of the reference pair's row. ``pair_dummy_lvs`` edits the built layout alone, and LVS catches it. ``pair_dummy_offset`` deletes the same dummy from the schematic's copy of the pair as well (``tests/faults/drop_dummy.py`` with the library and schematic paths), so the layout still matches and the stress view is rebuilt from the edited layout; signoff simulates a project netlist only if it matches the schematic. The finger that lost its dummy then lies 0.43 um from the end of its diffusion instead of 1.66 um, and every finger of that row 1.23 um closer to that end. The entry stands in ``signoff/pending`` as a listed miss. Its figures were measured on the comparator before its gates were sampled and have not been run again on the present layout.

Timing and supply
-----------------

Figures from the runs without mismatch of ``signoff sim signoff/ctdsm3.toml offset --corner tt,ss,ff`` on the stress view and of ``signoff sim signoff/ctdsm3.toml offset --schematic --corner tt,ss,ff --samples 0``. The decision time runs from CLK at VDD/2 to the first output crossing VDD/2 at 1 mV over the zero-threshold flip point of history start (Offset). The charge is drawn from VDD over one 640 kHz period holding one decision. The static currents are read with CLK held low, and with CLK held high after a decision.

.. list-table::
   :header-rows: 1

   * - Corner
     - Decision time (ns)
     - Charge per decision (fC)
     - VDD current, CLK low (nA)
     - VDD current, CLK high (nA)
     - Nominal offset_mv
   * - tt
     - 10.13
     - 456
     - 5.85
     - 1.41
     - 0.38
   * - ss
     - 18.67
     - 473
     - 25.03
     - 23.33
     - 0.32
   * - ff
     - 5.55
     - 489
     - 3.86
     - 0.29
     - 0.44

The rows comparator_decision_time and comparator_charge in ``signoff/ctdsm3.toml`` hold the decision time to at most 50 ns and the charge to at most 500 fC at every corner, so a change that acts on both halves of the latch or on the tail alike, which keeps LVS clean, is still seen. On the schematic the same runs give 4.97, 9.31 and 2.78 ns and 263, 272 and 289 fC, so the wiring and junctions of the layout add 69 to 74 % to the charge. clkb and clkd are new among the nets that VDD charges every period, while CLK comes from the bench's source. Seven comparators at 640 kHz draw 2.04 uA at tt, more than the plan's 2 uA share for the comparators, the DWA block, the flip-flops and the clock buffers. That budget item stands in ``signoff/pending``.
