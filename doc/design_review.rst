Design review findings
======================

The plan was reviewed twice before design work. The first review gave findings R1 to R8, the second gave cases N1 to N5, found by reading the plan and the specification. The table keeps each finding in the project's words, with the fix taken and the test or run that covers it. A finding whose covering test belongs to a block that is not built yet says so, and the block's item stands in ``signoff/pending``.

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
     - Op-amp input pairs are pfet_01v8_lvt or nfet_01v8, chosen by headroom at ss and ff. A pfet_01v8_lvt leaf is planned for the op-amps.
     - The ota1_ac bench (tail margin and output range at tt, ss and ff) and the ota1_gain row. Not built yet.
   * - R2
     - Unscaled, the third integrator peaks between samples at 7.5 DAC units at -6 dBFS and 8.7 at -3 dBFS, past both rails, and the outer quantizer thresholds fall where no input pair can compare.
     - high
     - Every weight into the third integrator and every ladder threshold is scaled by g, set by the loop study against the op-amp's measured range. The loop model clips each integrator.
     - The loop study, the stable_tran row and the loop bench with clipping. Not built yet. The comparator's offset bench already measures at the outermost threshold for g = 0.5 (see N3).
   * - R3
     - ngspice drops the temperature coefficient of res_xhigh_po, so the simulated RC spread is 0.74 to 1.32, not the silicon spread of 0.60 to 1.49.
     - high
     - The corner table uses the simulated factors, the study covers RC 0.72 to 1.34, and the silicon spread is stated apart. A capacitor trim is the planned remedy for silicon.
     - A resistor unit test at -40, 27 and 125 C and the study over RC 0.72 to 1.34. Not built yet.
   * - R4
     - A 0.25 % mismatch of the first DAC's elements without shuffling leaves many parts below 68 dB at -6 dBFS.
     - high
     - A data-weighted averaging block rotates the first DAC's elements. The mismatch row is binding.
     - The sndr_loop_mismatch row and the study with and without shuffling over 300 draws. Not built yet.
   * - R5
     - Resistor body, DAC current and area budgets do not close together at the plan's first figures.
     - medium
     - About 300 MOhm of res_xhigh_po at about 110 um2/MOhm, C3 chosen against current and area, the current budget closed at ss.
     - The study's budget tables and the core_area and supply_current rows. Not built yet.
   * - R6
     - The plan's two-core CI estimate was over 60 minutes.
     - high
     - A budget of 0.2 s per clock on one thread for the transistor-level runs, fewer devices or parasitics rather than fewer corners.
     - The CI wall time in every closing note. The transistor-level runs are not built yet.
   * - R7
     - A feedforward string one unit short raises SNDR at tt and diverges only at ff, and a diverging loop that exits with an error is no catch.
     - high
     - A self-contained loop bench that prints a figure when the loop diverges, and two fault entries.
     - The two feedforward fault entries. Not built yet.
   * - R8
     - Magic writes sa = sb = 0, so a missing dummy changes the simulated offset only through a little wiring capacitance, below the spread from redrawn mismatch.
     - medium
     - LVS is the catch that must hold, because a dummy shares diffusion and has its gate on the rail. The offset entry stays and its result is recorded.
     - Fault entries ``pair_dummy_lvs`` and ``pair_dummy_offset`` in ``signoff/ctdsm3.toml``, run in CI. LVS catches the missing dummy. The offset entry does not: the row reads within 20 mV with and without the dummy (figures in the comparator datasheet), and the miss stands in ``signoff/pending``.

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
     - not built yet
     - Rule for the loop study and the loop bench: each DAC string's distributed RC delay enters the model, and coefficients and element values are fitted with it before layout.
   * - N3
     - With g = 0.5 the outermost threshold is 0.77 V differential, where each input pair is steered almost fully to one side. An offset measured at zero reference understates the offset there.
     - fixed
     - The case held. On the extracted comparator over 50 samples at tt, sigma is 2.44 mV at zero threshold and 4.00 and 3.95 mV at plus and minus 0.771 V. The offset bench now searches the flip point at zero and at both outermost thresholds for g = 0.5, and its post script reports the worst of the three with its sign as offset_mv, which the comparator_offset row judges. The comparator datasheet gives all three.
   * - N4
     - A loop model that clips every integrator never diverges, so a sweep that looks only for divergence reports 0 dBFS for a loop that overloads.
     - not built yet
     - Rule for the loop bench: an amplitude is stable when SNDR over all 2^15 clocks is at least 68 dB. The sweep rises from -6 dBFS and reports the last amplitude before the first failure.
   * - N5
     - A 10 us VDD ramp injects enough current through the bias lines' capacitance to start a self-biased reference whose start-up circuit is too weak or miswired.
     - not built yet
     - Rule for the bias block: a bench at tt, ss and ff ramps VDD over 10 ms from the zero-current state and fails unless the bias current reaches its designed value.
