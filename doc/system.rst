Loop-filter study
=================

The modulator is a third-order continuous-time feedforward loop with a 3-bit quantizer, clocked at 640 kHz with an oversampling ratio of 32. The study in ``system/`` starts from the NTF of the adder-free quadrature modulator reference, recomputes its published coefficients, chooses the implementation NTF against the simulated RC range, and sizes every resistor string and integrating capacitor. Its design inputs are in ``system/design.toml``, and ``make coefficients`` turns them into ``system/coefficients.toml``, which the op-amp, quantizer and integrator blocks take their figures from.

Every figure below was made by ``python -m system.study SECTION`` on the design of ``system/design.toml``, with the section named beside each table, and ``make study`` runs every section in one go into ``build/study.txt``. Seeds are fixed, so a section prints the same figures each time. The sections take about 3.3 hours on one core together, most of it in duty (1.8 hours) and obg (33 minutes), and are not part of CI. CI runs the study's tests (``tests/test_spectrum.py``, ``test_loopfilter.py``, ``test_loop.py``, ``test_design.py``, ``test_study.py`` and ``test_kit.py``), which include the regeneration of ``system/coefficients.toml`` and its comparison with the committed file.

Structure
---------

Time is in clock periods and every state is in units of the DAC's full scale, VREFP - VREFN differential. The state equations are

.. code-block:: text

    x1' = a1 (u - v0)
    x2' = c2 x1
    x3' = g (c3 x2 + f2 x1 + k1 u - (k1 + 2 kd) v0 + 2 kd v1)
    y   = x3 / g

where v0 is the DAC word from half a clock after the sampling edge and v1 the same word one clock after it. The loop products are k3 = a1 c2 c3, k2 = a1 f2, k1 and kd. Every weight is a resistor into a virtual ground, k = 1/(R C fs), so a change of the RC product scales the three integrators alike and changes the loop's time scale, not only its gain. The two are not the same. Sampled once a clock, the ideal loop with an out-of-band gain of 2.2 has a largest |NTF| of 3.367 at RC 0.72, while a loop-gain change of 1/0.72 alone would give 4.125. The as-built loop, with its string lags and rounded weights, gives 2.355 at RC 1.00, 3.488 at RC 0.72 and 3.799 for the gain change (``python -m system.study ntf``). Every NTF pole stays inside the unit circle in these cases, the farthest at a radius of 0.71.

The quantizer compares y with (2k - 8)/7 for k = 1 to 7, and the ladder gives these thresholds scaled by g. The three DACs are the first DAC (weight a1 on v0), the v0 DAC of the third integrator (weight g (k1 + 2 kd)) and its v1 DAC (weight g 2 kd).

Recomputed coefficients
-----------------------

The NTF (z-1)^3 / ((z-0.337)(z^2-0.5898z+0.2801)) of the reference's eq. 1 was recomputed in ``system/loopfilter.py``. H(z) = 1/NTF - 1 is expanded as polynomials. The continuous-time weights of 1/s, 1/s^2 and 1/s^3, and the direct feedback for a DAC pulse that starts half a clock late, are the least-squares solution over 24 samples of the pulse responses computed through the matrix exponential of the integrator chain. Their residual is below 1e-11, so the match is exact.

Made by ``python -m system.study published``. Differences are of the published value against the recomputed one, and a difference above 0.1 % is flagged.

.. list-table::
   :header-rows: 1

   * - Quantity
     - Reference (Continuous-Time Feedforward Quadrature Delta-Sigma Modulator Design Omitting the Power-Hungry Adders for Low-IF Receivers)
     - Published
     - Recomputed
     - Difference (%)
     - Flagged
   * - H(z) gain
     - eq. 2
     - 2.0732
     - 2.0732
     - 0
     - no
   * - H(z) zero polynomial, z coefficient
     - eq. 2
     - -1.216
     - -1.21606
     - -0.005
     - no
   * - H(z) zero polynomial, constant
     - eq. 2
     - 0.4368
     - 0.43682
     - -0.004
     - no
   * - plain NRZ DAC, 1/s
     - eq. 3, eq. 4 (a3)
     - 1.4131
     - 1.41313
     - -0.002
     - no
   * - plain NRZ DAC, 1/s^2
     - eq. 3, eq. 4 (a2)
     - 1.167
     - 1.16759
     - -0.051
     - no
   * - plain NRZ DAC, 1/s^3
     - eq. 3, eq. 4 (a1)
     - 0.4576
     - 0.45767
     - -0.015
     - no
   * - factored H(s), s coefficient
     - eq. 3
     - 0.8262
     - 0.82625
     - -0.006
     - no
   * - factored H(s), constant
     - eq. 3
     - 0.3239
     - 0.32387
     - 0.009
     - no
   * - half-clock delay, 1/s (b3)
     - eq. 5 and the list after it
     - 2.0537
     - 2.05413
     - -0.021
     - no
   * - half-clock delay, 1/s^2 (b2)
     - eq. 5 and the list after it
     - 1.3958
     - 1.39643
     - -0.045
     - no
   * - half-clock delay, 1/s^3 (b1)
     - eq. 5 and the list after it
     - 0.4576
     - 0.45767
     - -0.015
     - no
   * - direct feedback
     - eq. 5
     - 0.862
     - 0.86205
     - -0.005
     - no
   * - direct feedback (NRZ_CAC)
     - list after eq. 5
     - 0.1862
     - 0.86205
     - -78.4
     - yes

The coefficient list's NRZ_CAC = 0.1862 disagrees with eq. 5 and with the recomputation, which agree with each other. It is taken as a misprint of 0.862.

As a second computation, pydsm's ``synthesizeNTF(3, 32, 0, 3.2)`` gives poles within 3.2e-5 of eq. 1. The continuous-time loop with ideal integrators, simulated by ``system/loop.py``, and pydsm's ``simulateDSM`` on the same NTF give the following SQNR at -6 dBFS over 2^15 clocks (``python -m system.study pydsm``). The means over the three input frequencies differ by 0.1 dB.

.. list-table::
   :header-rows: 1

   * - Signal bin (of 2^15)
     - Continuous-time loop (dB)
     - simulateDSM (dB)
   * - 101
     - 90.29
     - 90.07
   * - 113
     - 90.06
     - 89.73
   * - 127
     - 89.10
     - 89.94

Behavioural loop
----------------

``system/loop.py`` simulates the continuous-time loop exactly between events. Each clock is split into 16 sub-steps, and each half clock is solved at once through the matrix exponential of the loop, with the input sine held over each sub-step. The model holds:

- the state equations above with the g scaling and the two DACs into x3, whose v0 and v1 words switch at the clock's falling and rising edges
- per-element DAC errors, and data-weighted averaging of the element selection, which drives all three DACs as the flip-flops do
- per-comparator threshold offsets
- an op-amp per integrator with finite DC gain and single-pole gain-bandwidth, whose virtual ground is loaded by the conductance of every resistor into it
- clipping of each integrator's output, with the capacitor charge still moving, as when an op-amp saturates
- input-referred white noise whose share in the 10 kHz band is given
- a first-order lag on every resistor string (see String delay)

SNDR is taken from a Hann-windowed coherent record of 2^15 output words after 512 settling clocks, over bins 3 to 512 (10 kHz), with the signal in its bin and one bin on either side (``system/spectrum.py``). A quantized sine of 6, 8, 10 and 12 bits gives the textbook 6.02 N + 1.76 dB within 1 dB in the tests.

An amplitude is stable when its SNDR is at least 68 dB over the whole record and no integrator has run away. The sweep starts at -6 dBFS, rises in 0.5 dB steps to 0 dBFS and reports the last amplitude before the first failure (review case N4). A run that diverges is held at its bound and still gives a figure. The sweep is repeated with the input sine starting at 0, 90, 180 and 270 degrees at the first clock, each in signal bins 113 and 127, and the stable amplitude is the least of the eight sweeps. ``stable_dbfs`` in ``system/loop.py`` applies this rule, and every stable amplitude in this document and the sweep of ``python -m system.loop --sweep`` use it.

The record is coherent, so the start phase does not change the SNDR of a run that stays stable. It does set the step that the loop sees at its first clock, and an ideal loop that runs away after that bounded step is not stable at that amplitude. The stable amplitude of each sweep alone, with the sweep continued down to -12 dBFS where -6 dBFS fails (``python -m system.study phases``):

.. list-table::
   :header-rows: 1

   * - Start phase (degrees)
     - Signal bin
     - Ideal loop, RC 0.72 (dBFS)
     - Ideal loop, RC 1.00 (dBFS)
     - As built, RC 0.72 (dBFS)
   * - 0
     - 113
     - -2.0
     - -0.5
     - -2.0
   * - 0
     - 127
     - -2.5
     - -0.5
     - -2.0
   * - 90
     - 113
     - -7.0
     - -3.0
     - -2.5
   * - 90
     - 127
     - -6.5
     - -3.0
     - -2.0
   * - 180
     - 113
     - -2.0
     - -0.5
     - -2.0
   * - 180
     - 127
     - -2.5
     - -0.5
     - -1.5
   * - 270
     - 113
     - -4.5
     - -2.0
     - -2.0
   * - 270
     - 127
     - -4.5
     - -2.0
     - -2.0
   * - least
     -
     - -7.0
     - -3.0
     - -2.5

The ideal loop (out-of-band gain 2.2, ideal integrators without clipping, lags or noise) holds -2.0 dBFS at RC 0.72 with the sine starting at zero phase, but only -7.0 dBFS when it starts at 90 degrees, at its positive peak. The as-built loop, with its input noise and its integrators clipping at 500 mV per side, varies by 1 dB over the eight sweeps at RC 0.72.

Implementation NTF
------------------

The out-of-band gain was lowered from the documented 3.2 with pydsm's ``synthesizeNTF(3, 32, 0, H)``. The loop here has ideal integrators, no clipping, lags or noise, so the figures are SQNR (``python -m system.study obg``). Where -6 dBFS is not stable, the sweep is continued down to -12 dBFS in the same steps. The documented NTF gives 90.1 dB at -6 dBFS and is stable to -5.0 dBFS at nominal RC, where the plan's first run had it overload at -3 dBFS, and only to -11.5 dBFS at RC 0.72.

.. list-table::
   :header-rows: 1

   * - Out-of-band gain
     - Stable at RC 0.72 (dBFS)
     - Stable at RC 1.00 (dBFS)
     - SQNR at -6 dBFS, RC 0.72 (dB)
     - RC 1.00 (dB)
     - RC 1.34 (dB)
   * - 3.2
     - -11.5
     - -5.0
     - 98.6
     - 90.1
     - 80.8
   * - 3
     - -11.0
     - -5.0
     - 96.5
     - 88.9
     - 81.2
   * - 2.8
     - -9.0
     - -4.5
     - 97.2
     - 88.7
     - 80.8
   * - 2.6
     - -8.5
     - -4.0
     - 94.8
     - 86.8
     - 79.2
   * - 2.5
     - -8.5
     - -4.0
     - 93.9
     - 85.9
     - 78.0
   * - 2.4
     - -7.0
     - -3.5
     - 94.0
     - 85.5
     - 76.7
   * - 2.3
     - -7.0
     - -3.5
     - 92.8
     - 84.1
     - 77.7
   * - 2.2
     - -7.0
     - -3.0
     - 91.9
     - 82.6
     - 76.2
   * - 2.1
     - -6.5
     - -3.0
     - 90.9
     - 81.1
     - 75.4
   * - 2
     - -5.0
     - -2.5
     - 90.0
     - 80.4
     - 74.0
   * - 1.9
     - -5.0
     - -2.5
     - 88.5
     - 79.9
     - 72.6
   * - 1.8
     - -4.0
     - -2.0
     - 85.8
     - 77.7
     - 71.3
   * - 1.7
     - -3.5
     - -2.0
     - 83.6
     - 76.2
     - 68.2
   * - 1.6
     - -3.0
     - -1.5
     - 81.0
     - 73.8
     - 64.6

An out-of-band gain of 2.2 is chosen, and it leaves 76.2 dB of SQNR at RC 1.34. It was chosen as the largest gain that kept 1 dB of margin above -3 dBFS at RC 0.72 when every sweep started the sine at zero phase, where it was stable to -2.0 dBFS. Over the four start phases the ideal loop at 2.2 is stable only to -7.0 dBFS at RC 0.72 and to -3.0 dBFS at RC 1.00, and no gain in the table holds -3 dBFS at RC 0.72 with 1 dB of margin. The as-built loop, whose integrators clip at 500 mV per side, holds -2.5 dBFS at RC 0.72 over the same phases (see Corners). Its stability at the low end of the RC range therefore rests on the op-amps' clipping, and the choice of 2.2 stands on that. The loop bench, which clips each integrator at its op-amp's measured range, will show whether the wider ranges of the drawn op-amps keep it. The gain was not chosen again, because a new NTF would change every coefficient, string and op-amp row.

Scaling
-------

a1, c2 and g are set from the greatest peak of x1, x2 and x3, over the whole clock period, in four runs at RC 0.72 and -3 dBFS (signal bins 89, 101, 113 and 127), so that each peak is 0.5 V per side divided by a headroom of 1.35. g is then lowered to the nearest value that a ladder of whole units gives, g = 7 n/(2 e + 6 n) with n units between neighbouring taps and e units at each end. The design has n = 2 and e = 26 units of 8.5 um, so g = 0.21875 (7/32). The ladder was first sized with n = 1 and e = 13 units of 34 um, which gives the same g, but ``nevis::resarray`` draws every string about the array's centre and takes an odd count only for a centre unit, so the drawn ladder has twice the units at a quarter of their length (``doc/quantizer.rst``).

x3 peaks at T/2, just before the v0 DAC updates, because x3 integrates k1 (u - v0) and the feedforward paths over the first half clock. Unscaled it reaches 1.84 times the DAC's full scale (12.9 units of a seventh) at RC 0.72 and -3 dBFS, more than the plan's 8.7 units, so g = 0.21875 is below the plan's expected 0.25 to 0.5.

Peak per side of the as-built loop with clipping at 500 mV per side and the input noise below, greatest over three input frequencies (``python -m system.study swing``):

.. list-table::
   :header-rows: 1

   * - Case
     - x1 (mV)
     - x2 (mV)
     - x3 (mV)
   * - RC 0.72, -3 dBFS
     - 400
     - 399
     - 361
   * - RC 1.00, -6 dBFS
     - 195
     - 255
     - 219
   * - RC 0.72, -3 dBFS, four start phases in bins 113 and 127
     - 450
     - 483
     - 361

The first two rows start the sine at zero phase, as the scaling runs do. The third takes the start phases and bins of the stability rule (see Behavioural loop), whose step at the first clock drives x1 and x2 higher. The op-amps must therefore hold at least 540 mV (ota1), 579.5 mV (ota2) and 433.5 mV (ota3) per side, the greatest peak plus 20 %, and their output range rows are twice these, rounded up (1080, 1159 and 867 mV). They held 480, 478 and 433 mV from the zero-phase peaks before the stability rule took the start phases. The scaling itself was not run again over the start phases. Against the 500 mV per side that it assumes, x2's peak leaves a headroom of 1.04, not 1.35.

String delay
------------

The kit's res_xhigh_po model hangs 106 aF/um2 of body capacitance, half at each end of a unit, so a string of n units into a virtual ground is an RC ladder. Its current lags by the first moment R_unit C_unit (n^2 - 1)/6, which ``system/design.py`` gives every path as a first-order lag (review case N2). The loop products are then fitted again by least squares to the target impulse response, with the lags in the loop, and the strings are sized again, until the unit counts settle. The fit's largest residual is 0.026 against first samples near 1.5. An ngspice AC run of 24 units of 34 um at 20 kHz gives the same delay as the first moment, 27.0 ns, within 5 % (``tests/test_design.py``).

With the model's capacitance the longest lag is 0.030 clock periods (dac3b), and the first DAC's is 0.024. Magic's poly figures with the perimeter term give the same bodies about four times the capacitance, and the review's 0.1 T for a 7 MOhm element. With those larger lags and no refit, the loop's SNDR moves by about 1 dB at most and its stable amplitude drops by 0.5 dB at tt and ff (``python -m system.study strings``):

.. list-table::
   :header-rows: 1

   * - String capacitance
     - Longest lag (clocks)
     - SNDR tt / ss / ff (dB)
     - Stable tt / ss / ff (dBFS)
   * - kit model, as fitted
     - 0.030
     - 80.1 / 75.7 / 82.1
     - -0.5 / -0.5 / -2.0
   * - Magic's poly figures
     - 0.113
     - 79.0 / 75.8 / 82.0
     - -1.0 / -0.5 / -2.5

Whether the extracted strings carry the larger capacitance is for the loop bench to measure.

Sizing
------

Each string is a series of res_xhigh_po units of 0.35 um width. The first integrator's strings use 34 um units (250.6 kOhm). A first-DAC element has 28 units on each side, 333 um2 of body, so by the kit's matching figure of 4.64 %/sqrt(w l), with w and l in um, each side's string has 0.25 % mismatch (one sigma) and the differential element, whose weight is the mean of its two sides, has 0.18 %. The second and third integrators' strings and the threshold ladder use 8.5 um units (62.5 kOhm), because their weights need about 1 % resolution. The capacitor unit is a 10 x 10 um cap_mim_m3_1 (206 fF). The third integrator's capacitor count is the one in 20 to 26 that rounds its five paths best. The tables below are read from ``system/coefficients.toml`` (``make coefficients``).

.. list-table::
   :header-rows: 1

   * - Path
     - Unit
     - Units per side
     - Resistance per side
     - As-built weight
   * - input to x1 (a1)
     - 34 um
     - 4
     - 1.002 MOhm
     - a1 = 0.6305
   * - first DAC, per element
     - 34 um
     - 28
     - 7.016 MOhm
     - a1 = 0.6305
   * - x1 to x2 (c2)
     - 8.5 um
     - 30
     - 1.874 MOhm
     - c2 = 1.0114
   * - x2 to x3 (c3)
     - 8.5 um
     - 66
     - 4.124 MOhm
     - g c3, c3 = 0.3363
   * - x1 to x3 (f2)
     - 8.5 um
     - 17
     - 1.062 MOhm
     - g f2, f2 = 1.3055
   * - input to x3 (k1)
     - 8.5 um
     - 15
     - 0.937 MOhm
     - g k1, k1 = 1.4795
   * - v0 DAC into x3, per element
     - 8.5 um
     - 55
     - 3.437 MOhm
     - g (k1 + 2 kd) = g 2.8245
   * - v1 DAC into x3, per element
     - 8.5 um
     - 116
     - 7.248 MOhm
     - g 2 kd, kd = 0.6696

.. list-table::
   :header-rows: 1

   * - Capacitor
     - Units per side
     - Capacitance per side
   * - C1
     - 12
     - 2.47 pF
   * - C2
     - 4
     - 0.82 pF
   * - C3
     - 25
     - 5.15 pF

The rounding of the third integrator's weights to whole units is below 0.7 % on every path. The quantizer's LSB is 112.5 mV differential and its taps sit 0, 56.25, 112.5 and 168.75 mV either side of VCM.

Budgets:

.. list-table::
   :header-rows: 1

   * - Item
     - Design
     - Plan
   * - DAC current from VREFP at ss (three DACs)
     - 2.82 uA (0.70, 1.43, 0.68)
     - 4 uA
   * - DAC current from VREFP at tt, ff
     - 3.60 uA, 4.66 uA
     -
   * - ladder current at ss, ff
     - 0.35 uA, 0.58 uA
     - 1 uA
   * - resistor body, both sides
     - 270 MOhm
     - about 300 MOhm
   * - resistor area, both sides, units alone
     - 28,100 um2
     - 35,000 um2 with dummies
   * - integrating capacitors, both sides, units alone
     - 16.9 pF, 15,300 um2
     - about 15 pF, 15,000 um2 with dummies
   * - input-referred noise at 27 C
     - 47.6 uV rms
     -

The areas count the units alone at the pitches of the drawn arrays: res_xhigh_po units with 2.16 um heads on a 0.56 um pitch, and mim units in the 15.93 by 11.75 um places of ``tile_caparray``. Dummies, rings and port wiring come on top. In the test structures they take 70 % more than the resistor units alone (``tile_resarray_large``, 7,130 um2 for 196 units of 34 um) and 65 % more than the capacitor units (``tile_caparray``, 19,800 um2 for 64 units), which would put both arrays over the plan's shares. The short 8.5 um units spend a third of their length in heads.

The noise is the input and first-DAC resistors of both sides (25.8 uV rms in 10 kHz at 27 C) and ota1's budget of 20 uV rms input-referred over 20 Hz to 10 kHz, flicker included, which appears at the modulator input doubled by the noise gain of the first integrator.

Corners
-------

The as-built loop at the sign-off corners (RC and input noise of each corner, from the kit's unit figures), at the study's ends of the simulated range and at the silicon range, with clipping at 500 mV per side and ideal op-amp gain (``python -m system.study corners``):

.. list-table::
   :header-rows: 1

   * - Point
     - RC
     - Noise (uV rms)
     - SNDR at -6 dBFS (dB)
     - Stable to (dBFS)
   * - tt
     - 1.000
     - 47.6
     - 80.1
     - -0.5
   * - ss
     - 1.306
     - 51.1
     - 75.7
     - -0.5
   * - ff
     - 0.742
     - 45.2
     - 82.1
     - -2.0
   * - RC 0.72
     - 0.72
     - 47.6
     - 81.6
     - -2.5
   * - RC 1.34
     - 1.34
     - 47.6
     - 75.4
     - -0.5
   * - silicon, RC 0.60
     - 0.60
     - 47.6
     - 72.6
     - below -6
   * - silicon, RC 1.49
     - 1.49
     - 47.6
     - 73.5
     - -0.5

The simulated corners meet sndr_loop (68 dB) and stable_loop (-3 dBFS) with margin, and the stretch of 75 dB by 0.7 dB at ss. Over the silicon range the loop is not stable even at -6 dBFS at RC 0.60, and it gives 73.5 dB at RC 1.49, which the capacitor trim of the plan's later steps is meant to recover.

First DAC mismatch
------------------

300 draws at tt and -6 dBFS with input noise, each with its own first-DAC element errors of 0.25 % (one sigma per differential element), v0 and v1 DAC errors per differential element from the same matching figure (0.26 % and 0.18 %), and comparator threshold offsets of 5.08 mV sigma, the comparator's worst-of-three figure without sa and sb (5.19 mV on its stress view; the section was not run again). Seed 20261219 (``python -m system.study mismatch``).

The first DAC's 0.25 % is the figure of one side's string, not the 0.18 % of the differential element (see Sizing). The draws therefore overstate the first DAC's mismatch by a factor of sqrt(2), and the figures below are pessimistic. They were not rerun with 0.18 %.

.. list-table::
   :header-rows: 1

   * - Element selection
     - Median (dB)
     - Least (dB)
     - 5th percentile (dB)
     - Below 68 dB
     - Below 75 dB
   * - thermometer code
     - 67.1
     - 56.8
     - 59.6
     - 174 of 300
     - 289 of 300
   * - data-weighted averaging
     - 79.5
     - 78.0
     - 78.6
     - 0 of 300
     - 0 of 300

Without shuffling more than half of the parts fail 68 dB, as review finding R4 found. With data-weighted averaging the least draw is 2.1 dB below the matched loop's 80.1 dB.

Feedforward strings one unit short
----------------------------------

Each string into the third integrator built one unit short, at the sign-off corners with their noise (``python -m system.study feedforward``). This predicts whether the planted fault of the specification can be caught, and changes no sizing.

.. list-table::
   :header-rows: 1

   * - String
     - Weight factor
     - SNDR tt / ss / ff (dB)
     - Stable tt / ss / ff (dBFS)
   * - none (honest)
     - 1
     - 80.1 / 75.7 / 82.1
     - -0.5 / -0.5 / -2.0
   * - c3, 66 to 65 units
     - 1.0154
     - 79.8 / 75.3 / 81.8
     - -0.5 / -0.5 / -2.0
   * - f2, 17 to 16 units
     - 1.0625
     - 79.7 / 75.4 / 82.1
     - -1.0 / -0.5 / -2.5
   * - k1, 15 to 14 units
     - 1.0714
     - 79.9 / 75.6 / 81.9
     - -1.0 / -0.5 / -2.0

No string one unit short moves SNDR by more than 0.5 dB or the stable amplitude by more than 0.5 dB at any corner. The lowest stable amplitude is -2.5 dBFS, with f2 one short at ff, so neither fault entry (sndr_loop, stable_loop) is expected to fail on the honest design. With 17 units in f2, one unit is a 6 % change, where the review's three-unit string was 50 %. The misses are listed in ``signoff/pending``.

Clock duty cycle
----------------

The v0 DACs switch on the falling clock edge, so the duty cycle sets the excess loop delay. 32 sub-steps per clock, SNDR as the mean over three input frequencies at tt, and the stable amplitude at ff, where the loop is closest to its limit (``python -m system.study duty``):

.. list-table::
   :header-rows: 1

   * - Duty cycle (%)
     - SNDR at -6 dBFS, tt (dB)
     - Stable at ff (dBFS)
   * - 37.5
     - 79.3
     - below -6
   * - 40.6
     - 79.8
     - below -6
   * - 43.75
     - 79.2
     - -1.5
   * - 46.9
     - 78.9
     - -1.5
   * - 50
     - 79.3
     - -2.0
   * - 53.1
     - 79.3
     - -3.0
   * - 56.25
     - 79.3
     - below -6
   * - 59.4
     - 79.6
     - below -6
   * - 62.5
     - 79.5
     - below -6

SNDR at tt does not move over 37.5 to 62.5 %, but stability at ff holds -3 dBFS only from 43.75 to 53.1 %, and at 53.1 % without margin. The clock must therefore hold its duty cycle within about -6 and +3 percentage points of 50 %, a tighter tolerance than the review's runs found.

Op-amp gain and bandwidth
-------------------------

One integrator at a time is given a finite op-amp, the others staying ideal, and the SNDR at -6 dBFS and tt without noise is averaged over three input frequencies. The gain sweep uses a gain-bandwidth of 100 fs, the bandwidth sweep a DC gain of 80 dB (``python -m system.study opamp``). The matched loop gives 82.2 dB. The figure is the least swept value from which every larger one stays within 1 dB.

.. list-table::
   :header-rows: 1

   * - Integrator
     - DC gain for 1 dB loss
     - Gain-bandwidth for 1 dB loss
   * - 1 (ota1)
     - 35 dB
     - 3 fs (1.9 MHz)
   * - 2 (ota2)
     - 30 dB or less (lowest swept)
     - 1 fs (640 kHz)
   * - 3 (ota3)
     - 35 dB
     - 1.5 fs (960 kHz)

The SNDR of a single record scatters by about 0.5 dB, so these are figures to within one sweep step. The locked ota1_gain row of 60 dB is well above what the loop needs.

Quantizer thresholds
--------------------

Each comparator's threshold is moved by a random error, referred to the comparator's differential input, in 16 draws at tt with input noise and no DAC mismatch. The stable amplitude is swept at ff with the draw that holds the largest error (``python -m system.study thresholds``).

.. list-table::
   :header-rows: 1

   * - Threshold error sigma (mV)
     - Median SNDR at tt (dB)
     - Least SNDR at tt (dB)
     - Stable at ff (dBFS)
   * - 0
     - 79.7
     - 79.0
     - -2.0
   * - 5
     - 79.4
     - 78.7
     - -2.0
   * - 10
     - 79.1
     - 77.2
     - -2.0
   * - 15
     - 78.4
     - 77.2
     - -2.5
   * - 20
     - 77.8
     - 76.3
     - -2.5
   * - 30
     - 76.7
     - 74.2
     - -3.5

The quantizer's tolerance is a threshold error of 10 mV sigma, or 30 mV at three sigma, offset and ladder together, for which the median SNDR loses less than 1 dB and the loop at ff stays stable to -2.0 dBFS. This is the figure the quantizer's mismatch row holds. The comparator's own sigma on its stress view, 4.75 mV since its layout was compacted (5.19 mV before), uses about half of it. At 30 mV sigma the largest draw holds only -3.5 dBFS at ff.

Resistor temperature
--------------------

ngspice drops the body temperature coefficient of res_xhigh_po (review finding R3). ``tests/test_kit.py`` measures one 0.35 x 13.5 um unit at -40, 27 and 125 C and finds 99.36 kOhm within 0.04 %, where silicon would move by +17 % and -22 %. The 0.04 % that remains is the heads' own coefficient, which the model keeps. The same tests compare the hand formulas of ``system/kit.py`` with ngspice for a resistor and a MiM unit at the nominal, high and low corners, and find the corner factors 1.150 and 0.850 for resistance and 1.136 and 0.873 for a 10 x 10 um capacitor.
