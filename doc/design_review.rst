=====================================
nagcalsar design review
=====================================

1 Findings
==========

The review of the plan found the cases R1 to R11 by reading and arithmetic,
before any circuit was built. A second review of the plan, also done by
reading, added the cases C1 to C4, each of which was then run on the
schematic at tt. The table below gives each case, its severity, the fix and
the test or run that covers it. "Covered" means that the named bench is in CI
now and runs at every corner its row names, on the schematic. "Waits" names
the work that will cover it. Figures in the failing-case column come from
the reviews' arithmetic. Figures in the test-or-run column come from the
schematic, in the whole sign-off run that CI made on a clean clone on
2026-12-25, at the nominal device models unless stated.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 27 30

   * - ID
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - R1
     - The DAC moved one decision late, so +0.4 V converted to 881 instead
       of 739.
     - serious
     - After decision k (k = 0 to 8) DAC bit 8 - k moves on the same falling
       edge. Decision 9 moves nothing.
     - Covered by the adc bench (five DC codes, rows dc_codes_typical and
       dc_codes). The logic testbench against floor(512 + V / LSB) waits for
       the logic bench.
   * - R2
     - A successive-approximation trim stops on the last code before the
       flip and leaves up to a whole step.
     - serious
     - Centring unit of one bank LSB on the complementary bank while CAL is
       high, removed at release. Largest step at most 1.4 mV.
     - Covered by the calibration bench (residual_mv, 3 corners x 10 seeds),
       the comparator bench (step_max_mv) and the trim bench (centring_mv,
       -0.28 mV at tt against steps of 0.60 to 0.75 mV).
   * - R3
     - Six trim bits could not give both range and step, because ID/gm of a
       short input pair collapses at ss_cold.
     - serious
     - 8-bit complementary banks behind series capacitors, 5 votes per bit,
       long-channel input pair.
     - Covered by the comparator bench (trim_pos_mv, trim_neg_mv,
       step_max_mv, step_ratio at every corner). The crossing runs outside CI
       wait for the corner work.
   * - R4
     - The shorting network was nearly off at ss_cold, so a reset during a
       conversion left the plates apart when the first trim vote resolved.
     - serious
     - CAL held during reset, long-channel transmission gates with a P-to-N
       short, and a settling wait of 10 cycles after reset release.
     - The calibration bench starts every run from plates 0.9 V apart with a
       one-cycle reset. The run with both cdacs as load and reset at cycle
       15 of a full-scale conversion waits for the corner work.
   * - R5
     - The SR latch loaded the trimmed outputs by its history.
     - serious
     - Equal inverters buffer both latch outputs, and the latch hangs on
       them.
     - Covered by the comparator bench (history_mv).
   * - R6
     - A sampler on-resistance of 2 kOhm gave THD worse than -72 dBc.
     - serious
     - Ron at most 500 Ohm over 0.15 to 1.05 V with body effect at ss_cold.
     - Covered by the sampler bench (ron_max_ohm, thd_db at every corner).
       The model's SNDR row waits for the Python model.
   * - R7
     - The CI estimate counted only the whole-circuit benches.
     - serious
     - Offset by bisection, residual by a short ramp, short whole-circuit
       runs, faults on short benches.
     - Run times are listed in the README.
   * - R8
     - The residual offset must be judged on the extracted comparator, but
       the plan had no layout.
     - serious
     - Comparator layout, extraction and a configuration of kind analog.
     - Waits for the comparator layout.
   * - R9
     - SAMPLE fell on the edge on which the first strobe rose.
     - minor
     - SAMPLE falls on the falling edge of cycle 4.
     - Covered by the adc bench.
   * - R10
     - The calibration bench drove the comparator straight from logic
       bridges, without a DAC load.
     - minor
     - Controls pass through kit cells, and each input sits on a Csum
       cap_cmim whose bottom plate carries the ramp.
     - Covered by the calibration bench.
   * - R11
     - Ripple centred on 1.32 V reached 1.35 V, and oxide stress was
       measured without ripple.
     - minor
     - The ripple lies between vdd_min and vdd_max, and the sampler bench
       runs with it.
     - Covered by the sampler bench (oxide_max_v) and the ripple bench
       (oxide_max_v).
   * - C1
     - The ripple row runs on a matched comparator, whose trim is near
       mid-scale, so it cannot see the supply sensitivity of a large trim.
     - serious
     - The trim bench measures the trip point's change between vdd_min and
       vdd_max at the codes that cancel offsets of +30 mV and -30 mV.
     - Trim bench (trim_supply_mv_per_v), held to 12 mV/V by the row
       trim_supply of the project's own configuration. The case held and
       is still open: the comparator moves a 30 mV trim by 23.1 mV/V at tt,
       12.4 at ss_cold and 40.5 at ff_hot on the schematic, listed in
       signoff/pending; a narrower tail and weaker PMOS pair met the row in
       the trim bench but not yet in the whole macro's runs (Design
       failures, section 14).
   * - C2
     - A one-cycle reset during operation starts calibration with the top
       plates still apart.
     - serious
     - The sequencer waits 10 cycles after reset release before the first
       trial, so settling does not count on reset time. CAL_DONE comes 61
       cycles after release.
     - Covered by the calibration bench, which starts from plates 0.9 V apart
       with a one-cycle reset (61 cycles to CAL_DONE and a residual of
       -0.08 mV at tt). The case held for the plan, which counted reset time
       in the settling budget.
   * - C3
     - A fast gate boost overstresses the switch oxide on the top-plate side
       after a full-scale step.
     - serious
     - The gate's turn-on is slowed so that the top plate follows.
     - Covered by the sampler bench, whose samples 3 to 9 alternate
       full-scale steps, with the gate voltage measured to both switch
       terminals (oxide_max_v, 1.49 V at tt). The case held for a fast
       boost.
   * - C4
     - A NAND latch behind the output inverters is forced high by the two
       lows of reset and loses a 0 decision.
     - serious
     - Cross-coupled NOR gates after the inverters.
     - Covered by the comparator bench (hold_errors), held to 0 by the row
       decision_hold of the project's own configuration. The case held for
       the plan's NAND latch.
