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

The figures below come from ``signoff sim signoff/ctdsm3.toml offset --schematic`` and ``signoff run signoff/ctdsm3.toml --only spec``, on the same seeds.

.. list-table:: Offset at tt over 50 mismatch samples, mean and population sigma in mV
   :header-rows: 1

   * - Threshold
     - Schematic mean
     - Schematic sigma
     - Extracted mean
     - Extracted sigma
   * - zero
     - 0.55
     - 2.25
     - -0.21
     - 2.43
   * - +0.771 V
     - 0.23
     - 2.80
     - -0.31
     - 4.00
   * - -0.771 V
     - 1.12
     - 3.36
     - -0.28
     - 3.95
   * - worst of the three (offset_mv)
     - 0.96
     - 3.89
     - -0.60
     - 5.08

The comparator_offset row (mean plus and minus 3 sigma within 20 mV) reads -15.98 to +14.78 mV on the extracted layout, in ``signoff run signoff/ctdsm3.toml --only spec``. The schematic reads -10.82 to +12.73 mV in ``signoff sim signoff/ctdsm3.toml offset --schematic``, on the same seeds. At the outer thresholds each pair is steered almost fully to one side, so sigma grows by a factor of 1.6 over the zero threshold on the layout.

The comparator_offset_corners row holds the same figure and limit over 20 samples at ss and at ff. It reads -17.53 to +18.66 mV at ss and -15.52 to +15.61 mV at ff on the extracted layout, in ``signoff sim signoff/ctdsm3.toml offset --corner ss,ff --samples 20``. The ss figure is within 1.3 mV of the limit, the least margin of the three corners. Sigma over 20 samples has a relative spread of about 16 %, so a different draw of seeds could move the ss figure past 20 mV.

.. list-table:: Offset at ss and ff over 20 mismatch samples each, extracted layout, mean and population sigma in mV
   :header-rows: 1

   * - Threshold
     - ss mean
     - ss sigma
     - ff mean
     - ff sigma
   * - zero
     - -0.08
     - 2.82
     - -0.22
     - 2.43
   * - +0.694 V (ss), +0.849 V (ff)
     - 0.50
     - 4.82
     - 0.17
     - 4.05
   * - -0.694 V (ss), -0.849 V (ff)
     - 0.73
     - 4.86
     - 0.38
     - 4.04
   * - worst of the three (offset_mv)
     - 0.56
     - 5.88
     - 0.05
     - 5.06

The outer thresholds scale with VDD, so they sit at 6/7 x 0.81 V at ss and 6/7 x 0.99 V at ff. Sigma at the outer thresholds is 4.8 mV at ss against 4.0 mV at tt and ff. The means and sigmas were computed from the 40 runs' logs of the same command.

A planted fault deletes one dummy finger from the reference pair. LVS catches it. The offset row still passes with it, at -10.86 to +18.55 mV against -15.98 to +14.78 mV with both dummies (``signoff run signoff/ctdsm3.toml --only faults``), because Magic writes sa = sb = 0 and the dummy acts only through a little wiring capacitance, below the spread from redrawn mismatch. The miss is listed in ``signoff/pending``.

The bench was cross-checked with a 5 mV source in series with INP on the extracted netlist: the zero-threshold flip point moved by -5 mV within 0.3 mV (``tests/test_offset_crosscheck.py``, run in ``make test``). The same tests shift INP by 55 mV and by 65 mV, which must give a zero-threshold offset near -55 mV and nan, and cut every step short before the clock edge, which must give nan at all three thresholds.

Timing and supply
-----------------

Figures from ``signoff sim signoff/ctdsm3.toml offset --corner tt,ss,ff --samples 0`` on the extracted layout, without mismatch. The decision time runs from CLK at VDD/2 to the first output crossing VDD/2 at 1 mV over the zero-threshold flip point. The charge is drawn from VDD over one 640 kHz period holding one decision. The static currents are read with CLK held low, and with CLK held high after a decision.

.. list-table::
   :header-rows: 1

   * - Corner
     - Decision time (ns)
     - Charge per decision (fC)
     - VDD current, CLK low (nA)
     - VDD current, CLK high (nA)
     - Nominal offset_mv
   * - tt
     - 11.05
     - 471
     - 5.09
     - 0.78
     - -0.32
   * - ss
     - 20.44
     - 480
     - 17.58
     - 14.43
     - -0.38
   * - ff
     - 6.10
     - 508
     - 3.56
     - 0.17
     - -0.32

On the schematic the same runs give 4.68, 8.81 and 2.63 ns and 285, 290 and 320 fC, so the wiring and junctions of the layout add about 65 % to the charge. Seven comparators at 640 kHz draw 2.1 uA at tt, against the plan's 2 uA share for the comparators, the DWA block, the flip-flops and the clock buffers. That budget item stands in ``signoff/pending``.
