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

The cell is 48.71 x 41.51 um (2022 um2) inside a p+ guard ring on VSS. It is built by ``nevis::rows::build`` in mirror mode: the right half holds the signal pair, one side of the latch, the reset switches of that side and one NAND gate, and the left half is its mirror image with x and y, latx and laty, OUTP and OUTN, INP and REFP, INN and REFN swapped. The tail sits on the axis. Tracks are split at the axis, and the bridges that join a net's two columns run in pairs between VSS tracks, so the two sides see the same wiring. Each column is placed near its net's terminals, clear of the device bands, macros and pin stubs that its span crosses. After extraction x carries 23.8 fF of wiring and y 23.9 fF, latx 20.3 fF and laty 20.2 fF.

Offset
------

The bench ``benches/offset.sp`` searches the flip point by bisection, 11 steps over plus and minus 60 mV around each of three thresholds: zero, and plus and minus 6/7 x VDD x 0.5, the outermost threshold of the quantizer for g = 0.5. The last interval is 0.06 mV wide and its midpoint is reported, so each flip point is found within 0.03 mV. Each step is a transient from a held state with OUTP low, with a 0.1 ns step limit, and ends at 30 ns. A step has settled when one latch node is below 0.2 x VDD and the other above 0.8 x VDD, with OUTP and OUTN at the matching levels. A step that is still open at 30 ns, which happens only very near the flip point at the slow corner, is run again to 100 ns on the same time steps. In ``signoff sim signoff/ctdsm3.toml offset --corner tt,ss,ff --samples 0`` three of the 33 steps at ss ran again and none at tt or ff, and none of the 50 samples at tt needed it in ``signoff run signoff/ctdsm3.toml --only spec``. A step that has not settled by 100 ns, or a search that ends on the edge of its window, prints nan, which the post script refuses. The post script ``benches/offset_post.py`` reports the worst of the three, with its sign, as offset_mv.

The figures below come from ``signoff sim signoff/ctdsm3.toml offset --schematic`` and ``signoff run signoff/ctdsm3.toml``, on the same seeds. Sign-off simulates the comparator's stress view, the extracted netlist with sa and sb from its layout (``doc/library.rst``, Stress-aware extraction).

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
     - -0.20
     - 2.44
   * - +0.771 V
     - 0.23
     - 2.80
     - -0.30
     - 4.10
   * - -0.771 V
     - 1.12
     - 3.36
     - -0.27
     - 4.05
   * - worst of the three (offset_mv)
     - 0.96
     - 3.89
     - -0.55
     - 5.19

The comparator_offset row (mean plus and minus 3 sigma within 20 mV, sigma of the sample) reads -16.28 to +15.19 mV on the stress view, in ``signoff run signoff/ctdsm3.toml``, and read -15.98 to +14.78 mV on the extracted netlist without sa and sb. The schematic reads -10.82 to +12.73 mV in ``signoff sim signoff/ctdsm3.toml offset --schematic``, on the same seeds. At the outer thresholds each pair is steered almost fully to one side, so sigma grows by a factor of 1.7 over the zero threshold on the layout.

The comparator_offset_corners row holds the same figure and limit over 20 samples at ss and at ff. It reads -18.09 to +19.43 mV at ss and -15.78 to +15.99 mV at ff on the stress view, in ``signoff run signoff/ctdsm3.toml``, against -17.53 to +18.66 mV and -15.52 to +15.61 mV without sa and sb. The ss figure is within 0.6 mV of the limit, the least margin of the three corners. Sigma over 20 samples has a relative spread of about 16 %, so a different draw of seeds could move the ss figure past 20 mV.

.. list-table:: Offset at ss and ff over 20 mismatch samples each, stress view, mean and population sigma in mV
   :header-rows: 1

   * - Threshold
     - ss mean
     - ss sigma
     - ff mean
     - ff sigma
   * - zero
     - -0.07
     - 2.82
     - -0.22
     - 2.45
   * - +0.694 V (ss), +0.849 V (ff)
     - 0.61
     - 5.01
     - 0.23
     - 4.14
   * - -0.694 V (ss), -0.849 V (ff)
     - 0.84
     - 5.05
     - 0.45
     - 4.13
   * - worst of the three (offset_mv)
     - 0.67
     - 6.09
     - 0.10
     - 5.16

The outer thresholds scale with VDD, so they sit at 6/7 x 0.81 V at ss and 6/7 x 0.99 V at ff. Sigma at the outer thresholds is 5.0 mV at ss against 4.1 mV at tt and ff. The means and sigmas were computed from the 40 runs' logs of the same command.

The bench was cross-checked with a 5 mV source in series with INP on the extracted netlist: the zero-threshold flip point moved by -5 mV within 0.3 mV (``tests/test_offset_crosscheck.py``, run in ``make test``). The same tests shift INP by 55 mV and by 65 mV, which must give a zero-threshold offset near -55 mV and nan, and cut every step short before the clock edge, which must give nan at all three thresholds.

Layout stress
-------------

Each pair is one diffusion of fourteen gates, twelve fingers and a dummy at each end, so a finger's distance to the end of the diffusion runs from 1.66 um at the outer fingers to 7.81 um in the middle, and the kit's stress model raises the threshold of the outer fingers against the inner ones. The abba pattern gives both outer fingers to device A of each pair. The reference pair is turned over, so A is INP's device in the signal pair and REFP's in the reference pair, and the two shifts cancel at the zero threshold. On the stress view the nominal flip points move by less than the bisection's 0.06 mV at tt and ss and by up to 0.06 mV at ff, the decision time by under 1 %, and the charge per decision by 0.7, 2.6 and 0.2 % at tt, ss and ff (figures below, against those without sa and sb from ``signoff sim -D extracted= signoff/ctdsm3.toml offset --corner tt,ss,ff --samples 0``).

Two fault entries delete the dummy at the inner end of the reference pair's row. ``pair_dummy_lvs`` edits the built layout alone, and LVS catches it. ``pair_dummy_offset`` deletes the same dummy from the schematic's copy of the pair as well (``tests/faults/drop_dummy.py`` with the library and schematic paths), so the layout still matches and the stress view is rebuilt from the edited layout; signoff simulates a project netlist only if it matches the schematic. The finger that lost its dummy then lies 0.43 um from the end of its diffusion instead of 1.66 um, and every finger of that row 1.23 um closer to that end. On the stress view the entry is caught: the comparator_offset row reads -15.05 to +20.65 mV at tt, past its 20 mV limit by 0.65 mV (``signoff run signoff/ctdsm3.toml``, fault entry). The margin is thin, and part of the move comes from the mismatch of every device extracted after the deleted one, which is drawn again. The nominal flip points, free of that redraw, move as follows.

.. list-table:: Nominal flip points in mV at zero, the upper and the lower outer threshold, without mismatch
   :header-rows: 1

   * - Netlist
     - tt
     - ss
     - ff
   * - design, without sa and sb
     - -0.21, -0.32, -0.32
     - -0.32, -0.38, -0.38
     - -0.21, -0.26, -0.32
   * - design, stress view
     - -0.21, -0.32, -0.32
     - -0.32, -0.38, -0.38
     - -0.15, -0.26, -0.26
   * - dummy deleted, without sa and sb
     - 1.73, 2.14, 2.14
     - 1.90, 2.14, 2.14
     - 1.67, 2.20, 2.20
   * - dummy deleted, stress view
     - 1.03, -0.26, 3.14
     - 1.20, -0.26, 3.08
     - 1.03, -0.15, 3.19

Without sa and sb the missing dummy acts only through the junction and overlap capacitance that it added to y, and moves the three flip points by 1.9 to 2.5 mV. With them the lower outer threshold, where the reference pair is steered fully to one side, moves by 3.5 mV and the upper not at all. Without sa and sb the row reads -10.86 to +18.55 mV over 50 samples at tt with the dummy deleted, against -15.98 to +14.78 mV for the design, a miss (``signoff run -D extracted= signoff/ctdsm3.toml --only =spec --items=comparator_offset`` on a copy with the fault built). The earlier entry, which deleted the dummy from the layout alone, read the same and was listed as a miss. Runs: ``signoff sim signoff/ctdsm3.toml offset --corner tt,ss,ff --samples 0`` with and without ``-D extracted=`` on the design and on a copy with the fault built.

Timing and supply
-----------------

Figures from ``signoff sim signoff/ctdsm3.toml offset --corner tt,ss,ff --samples 0`` on the stress view, without mismatch. The decision time runs from CLK at VDD/2 to the first output crossing VDD/2 at 1 mV over the zero-threshold flip point. The charge is drawn from VDD over one 640 kHz period holding one decision. The static currents are read with CLK held low, and with CLK held high after a decision.

.. list-table::
   :header-rows: 1

   * - Corner
     - Decision time (ns)
     - Charge per decision (fC)
     - VDD current, CLK low (nA)
     - VDD current, CLK high (nA)
     - Nominal offset_mv
   * - tt
     - 11.07
     - 474
     - 5.53
     - 1.45
     - -0.32
   * - ss
     - 20.35
     - 492
     - 22.91
     - 23.63
     - -0.38
   * - ff
     - 6.09
     - 509
     - 3.65
     - 0.28
     - -0.26

On the schematic the same runs give 4.68, 8.81 and 2.63 ns and 285, 290 and 320 fC, so the wiring and junctions of the layout add about 65 % to the charge. Without sa and sb the static currents were 5.09 and 0.78 nA at tt and 17.58 and 14.43 nA at ss, so the stress view raises the leakage, most at ss with CLK high (23.63 nA). Seven comparators at 640 kHz draw 2.1 uA at tt, against the plan's 2 uA share for the comparators, the DWA block, the flip-flops and the clock buffers. That budget item stands in ``signoff/pending``.
