Bias reference datasheet
========================

The bias reference is a self-biased beta multiplier on a res_xhigh_po resistor. It sets one unit current of 0.25 uA at tt and hands it to the op-amps as three cascoded n outputs that sink current: IB1 carries two units, IB2 and IB3 one unit each. The ratios are those of the output mirror's devices, so they can be changed there without touching the core. A start-up device conducts only in the zero-current state and is off once the reference runs, so no branch draws current apart from the four unit branches of the core.

The hand-written schematic is ``blocks/bias/bias.spice``. The layout script ``blocks/bias/layout.tcl`` takes every device size and tile option from that schematic.

Ports
-----

.. list-table::
   :header-rows: 1

   * - Port
     - Direction
     - Description
   * - IB1
     - output, sinks
     - two units (0.5 uA at tt), into an op-amp's diode-connected pfet_01v8
   * - IB2, IB3
     - output, sinks
     - one unit each (0.25 uA at tt)
   * - VDD, VSS
     - supply
     - 1.8 V nominal; VSS is also the guard ring and the resistor's body

Each output holds its current from 0.3 V up to VDD - 0.6 V at every corner (see Figures).

Devices
-------

.. list-table::
   :header-rows: 1

   * - Instance
     - Device
     - W per finger (um)
     - L (um)
     - Fingers
   * - Xpmirror
     - ``bias_pmos_w2_l1_m2_2_2_2_f2_i_r2`` (pfet_01v8), diode on pgate
     - 2
     - 1
     - 4 per device, two interdigitated rows, 4 dummies
   * - Xunit
     - nfet_01v8, diode on ngate
     - 2
     - 1
     - 2
   * - Xwide1, Xwide2
     - nfet_01v8, source on rtop
     - 2
     - 1
     - 10 each
   * - Xresistor
     - ``bias_w0p35_l8p5_5`` (res_xhigh_po), one string of 5 units
     - 0.35
     - 8.5
     - 5 units (312.5 kOhm at tt), 16 dummies
   * - Xstart
     - pfet_01v8, source on pgate, gate and drain on ngate
     - 2
     - 1
     - 1
   * - Xcasbias
     - nfet_01v8, diode on cascode
     - 0.42
     - 1
     - 1
   * - Xnmirror
     - ``bias_nmos_w2_l1_m2_4_2_2_f2_g_i_r2`` (nfet_01v8), gate on outgate
     - 2
     - 1
     - 4, 8, 4 and 4, two interdigitated rows, 4 dummies
   * - Xcascode0 to Xcascode3
     - nfet_01v8, gate on cascode
     - 2
     - 1
     - 2, 4, 2 and 2

The p mirror copies the current of its diode, which carries the wide devices and the resistor, into three branches: the unit device, the output mirror's reference and the cascode bias. The wide devices together have K = 10 times the unit device's width, and in weak inversion the loop settles where the resistor drop equals the difference of their gate-source voltages. The unit current is

    I = n Ut ln(K) / ((1 + d) R)

where n is the subthreshold slope factor of the unit device and d the rise of its threshold per volt of source-bulk voltage. The textbook form without d assumes the wide device's source at its bulk, but here its bulk is the substrate and its source sits 66 to 98 mV above it. The current follows Ut over R. With the resistor's corner factor and a slope factor that rises at -40 C it comes out 1.11 times the tt value at ss and 1.01 times at ff, against the plan's 1.15 and 0.9.

The output mirror's reference is held by Xcascode0, whose drain is the common gate (outgate). Xcasbias, a 0.42/1 diode at one unit, sets the cascode gate 0.10 to 0.16 V above outgate, which holds the drains of the output mirror's devices at 65 to 110 mV. The output devices' drains stay equal to the reference's whatever the output voltage, as long as the output's cascode stays saturated, which the hold figures below show from 0.3 V up.

Start-up
--------

Xstart is a pfet_01v8 from pgate to ngate with its gate on ngate. In the zero-current state pgate sits near VDD and ngate near VSS, so Xstart conducts as VDD rises. It pulls pgate down and ngate up, and the loop takes over. A single Xstart passes 10 nA at a source-gate voltage of 0.80 V at tt, 0.61 V at ss and 0.94 V at ff (DC runs of the device alone). In the running state pgate - ngate is 0.37 V at tt, 0.42 V at ss and 0.40 V at ff, far below the threshold, and Xstart carries about 2 pA or less at the three corners (a DC run of the single device at each corner's node voltages). The reference therefore has no always-on branch.

The bench ``benches/bias_startup.sp`` ramps VDD from 0 V to its corner value over 10 ms from the zero-current state, with no initial condition or node set, and holds it for 2 ms. Each output is loaded by a diode-connected pfet_01v8 of 2/1 with two fingers per unit, as an op-amp's bias input would be. At 12 ms it prints the unit current (``iref_ua``), read at IB2, because the core's branches have no pin, and the time at which that current first reached 90 % of its final value (``start_ms``). It also prints the current into the bias VDD pin alone (``supply_ua``), the three output currents and the errors of IB1 and IB3 against two and one times IB2 (``ratio_pct``). A unit current under a tenth of the design value prints nan for both start figures, which fails the rows. From 12 ms to 16 ms a source in series with each load pulls its output below 0.2 V and then pushes it past VDD - 0.4 V, and the bench prints the output's current at 0.3 V and at VDD - 0.6 V against its current into the load (``hold_pct``, six values).

The reference reaches 90 % of its current at VDD = 1.14 V at tt, 0.96 V at ss and 1.18 V at ff, well within the ramp.

Note that the core also starts on this ramp with Xstart removed, at tt, ss and ff (runs of the schematic deck from ``signoff sim signoff/ctdsm3.toml bias_startup --schematic`` with the Xstart line commented out). The off p mirror's leakage into ngate is enough for the loop, whose gain is K at low currents, to lift itself. At ff the start moved from 5.92 to 6.38 ms, and at tt and ss by less than 0.04 ms. The ramp bench therefore shows that the reference starts, but not that Xstart is sound. The zero-state bench below does.

Start from the zero-current state
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The bench ``benches/bias_zero.sp`` holds the reference in its zero-current state with VDD already at its corner value, releases it and times the start. Two switches hold pgate on VDD and ngate on VSS until 1 us, and then open. The outputs are loaded as in bias_startup. The run lasts 40 us after the release, and the post script ``benches/bias_zero_post.py`` reads the unit current at IB2 from it. It prints the time from the release until that current stays at or above 90 % of its final value (``start_us``), the final value itself (``iref_ua``) and the current at the release (``held_pa``). A final current under a tenth of the design value, or one that moves by more than 1 % over the last 4 us of the run, has not started, and ``start_us`` prints nan, which fails the row. A current at the release that is not below that tenth fails the run, because the state was not held.

An open switch has 1e15 ohm and passes 2 fA at most. With Xstart removed and the two nets held, the devices on pgate carry 38 pA at tt, 537 pA at ss and 40 pA at ff, and those on ngate 7.6, 19.5 and 9.1 pA (operating points of the extracted netlist with the two nets held by sources instead of switches). A start without Xstart therefore rests on the devices' own leakage, and not on the switches.

The integration is gear with a 20 ns step limit, because trapezoidal steps leave the load current alternating by about 3 % from step to step after the release. With a 5 ns limit the start comes out 2.7 to 2.9 % later at every corner (2.40, 1.02 and 5.09 us at tt, ss and ff).

Within 0.1 us of the release Xstart pulls pgate from VDD to 1.39 V and ngate up to 0.39 V, and its current then falls as pgate - ngate nears its threshold (tt, the bench deck on the extracted netlist). The loop regenerates from this weak state. pgate reaches its running value of 0.90 V about 2.3 us after the release, and IB2 carries almost nothing until outgate has risen with it. Without Xstart the reference stays at its held current for the whole run. Extended to 8 ms, the same bench on the extracted netlist with the start-up device deleted reaches 90 % after 2.71 ms at tt, 0.16 ms at ss and 3.98 ms at ff.

The row bias_zero_start allows 20 us. The modulator's transistor-level benches ramp VDD over 10 us and then allow 128 clocks of 640 kHz (200 us) to settle before the record, and the bias must be up early in that window, so that the op-amps and integrators settle after it. The row takes a tenth of the window. A start that rests on leakage does not count, and the fastest such start, 0.16 ms at ss, lies eight times beyond the row.

The fault entry ``bias_no_startup`` in ``signoff/ctdsm3.toml`` applies ``tests/faults/no_startup.patch``, which deletes Xstart from the schematic, rebuilds the layout and its stress view from the patched schematic and runs the row on it. The layout script leaves the start-up row out when the schematic holds no Xstart device, so the rebuilt cell has one pfet_01v8 less. Every net that the bench holds is labelled in the top cell, and the script stops if pgate or ngate lacks its label, so both keep their names on the layout copy. ``signoff run signoff/ctdsm3.toml`` reports the fault caught at tt, ss and ff. In the fault's runs the unit current 40 us after the release is 9.78 pA at tt, 95.1 pA at ss and 9.81 pA at ff, its held value, and ``start_us`` prints nan.

Layout
------

The cell is 46.92 x 68.84 um (3230 um2, the summary of ``make``) inside a p+ guard ring on VSS. It is built by ``nevis::rows::build`` from four rows. The bottom device row holds the multiplier, Xwide1, Xunit and Xwide2 side by side, so the unit device sits at the centre of the wide one. The next row holds the four cascodes and the cascode bias, and above it a p row with its own n-well holds the start-up device. The top macro row holds the resistor array in its p ring beside ``bias_mirrors``, a cell of two macro rows made by ``nevis::rows::build`` that stacks the output mirror in its p ring under the p mirror in its n ring, so that the two mirrors take about the resistor's height. The output mirror has three dummy fingers at each row end (``-dummies 3``, in its name ``_d3``). With one, its IB1 device, which holds every finger next to the end dummies, came out 3.23 % below twice IB2 at tt and 3.58 % at ff on the stress view, past the bias_ratio row, because those fingers lie nearest the ends of their diffusion (``doc/library.rst``, nevis::mirror). Every tile prints its centroids on its centre.

Figures
-------

Figures from ``signoff sim signoff/ctdsm3.toml bias_startup --corner tt,ss,ff`` on the stress view (the extracted netlist, parasitics "c", with sa and sb from the layout). The zero-state start is from ``signoff sim signoff/ctdsm3.toml bias_zero --corner tt,ss,ff``, also on the stress view. Without sa and sb the unit current was 0.2517, 0.2787 and 0.2533 uA and the ratio errors below 0.01 %.

.. list-table::
   :header-rows: 1

   * - Figure
     - Row limit
     - tt
     - ss
     - ff
   * - Unit current ``iref_ua`` (uA)
     - 0.20 to 0.30
     - 0.2476
     - 0.2735
     - 0.2461
   * - Start ``start_ms`` (ms)
     - at most 10
     - 6.28
     - 5.89
     - 5.87
   * - Zero-state start ``start_us`` (us)
     - at most 20
     - 2.035
     - 0.933
     - 3.942
   * - Bias supply ``supply_ua`` (uA)
     - at most 2
     - 1.019
     - 1.119
     - 1.022
   * - IB1 (uA)
     -
     - 0.4917
     - 0.5439
     - 0.4889
   * - IB2 (uA)
     -
     - 0.2476
     - 0.2735
     - 0.2461
   * - IB3 (uA)
     -
     - 0.2470
     - 0.2730
     - 0.2454
   * - Ratio error ``ratio_pct``, worst (%)
     - -2 to 2
     - -0.69
     - -0.59
     - -0.66
   * - Output hold ``hold_pct``, at 0.3 V (%)
     - -2 to 2
     - -0.53
     - -0.43
     - -0.86
   * - Output hold ``hold_pct``, at VDD - 0.6 V (%)
     - -2 to 2
     - 0.23
     - 0.10
     - 0.42

The unit current range of the bias_unit_current row follows from the corner factors. With the plan's factors of 1.15 at ss and 0.9 at ff, a 0.25 uA design spans 0.225 to 0.288 uA, and the row adds about 4 % at the top and 11 % at the bottom for mirror error and the rise of n at -40 C. The bias supply of 1.11 uA at ss meets the plan's 2 uA share of the modulator's budget. The outputs, 1.0 uA at tt, are counted in the op-amps' shares.

Cross-check
-----------

``tests/test_bias_crosscheck.py`` (marked ``sim``, run in ``make signoff`` after ``make extract``) runs the bench deck on the stress view at tt, with the VSS pin sensed as well.

.. list-table::
   :header-rows: 1

   * - Check
     - Simulated
     - Hand figure
   * - Unit current against n Ut ln(K) / ((1 + d) R), with K = 10 read from the extracted finger widths, R = 312.4 kOhm from the extracted string's five units by the model's sheet and head resistance (``system/kit.py``), and n = 1.570 and d = 0.240 from DC runs of one unit device (n from its gate voltages at I and I/K, d from a 0.1 V source lift at I/K)
     - 0.2475 uA
     - 0.2414 uA (+2.6 %)
   * - The same without d, n Ut ln(K) / R
     - 0.2475 uA
     - 0.2993 uA (-17.3 %)
   * - Bias supply against the four unit branches of the p mirror (2:2:2:2), 4 x 0.2475 uA
     - 1.0193 uA
     - 0.9902 uA (+2.9 %)

The test asserts the first and third rows within 10 %. It also checks the signs: current flows into the VDD pin and into every output, and the current out of the VSS pin (2.0055 uA) equals their sum within 0.1 %.

``tests/test_bias_zero_crosscheck.py`` (marked ``sim``) runs the zero-state bench on the stress view at tt, and a second run that reaches the zero state another way. It drops the switches, holds pgate at VDD and ngate at VSS by an initial condition (``.ic`` without ``uic``, so the operating point is solved with both nets held), releases them at time zero, steps at 5 ns instead of 20 ns and measures with ngspice's own ``meas`` rather than the post script.

.. list-table::
   :header-rows: 1

   * - Check
     - Bench
     - Second run
   * - Zero-state start, switches against an initial condition
     - 2.049 us
     - 2.113 us (-3.0 %)
   * - Final unit current
     - 0.24755 uA
     - 0.24755 uA
   * - Current at the release
     - 9.82 pA
     - 9.81 pA

The test asserts the start within 10 % and the final current within 0.1 %. The 2.6 % difference is the step limit's (see Start from the zero-current state).
