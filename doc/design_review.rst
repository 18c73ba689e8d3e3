.. ============================================================================
.. design_review.rst    findings of the design reviews and their coverage
.. ============================================================================

Design Review of pill_uplink
============================

The plan of the first release went through a design review before any
design work, and a second review of the plan and the specification
followed. Both worked by reading and hand calculation. This table keeps each finding with the case
that fails, its severity, the fix taken into the design and the test or run
of this project that covers it. A finding that no test or run covers yet
says so.

1. First Review
---------------

The findings of the first review are listed below, most serious first.

.. list-table::
   :header-rows: 1
   :widths: 5 8 30 25 32

   * - No.
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - R1
     - high
     - en falls while stage 2 is still ramping, the ring stops at once and
       no tx crossing follows, so a disable time measured to the last
       crossing is negative or its measure fails.
     - The ook bench drops en at 8 phases, counts only crossings after en
       falls and reports 0 where none follows, computed from saved vectors.
     - Not yet covered. The ook bench is not built (brelo:bench:ook).
   * - R2
     - high
     - A sizer with no switch-limited floor stops 5 % above 915 MHz at
       ss_cold, and the extracted ring with its mirror and wiring misses
       row 1.
     - The starved rise is the tail-on rise plus C V_trip / I_tail, the
       margin is the model error plus 3 %, and extracted R and C are
       back-annotated.
     - Partly. Row 1 is measured at ss_cold on the extracted top in every
       sign-off run. The model test and the schematic runs at three codes
       wait for brelo size (brelo:cmd:size-ro).
   * - R3
     - high
     - A least-current sizing leaves the tail too little of the ss_cold
       period, so halving the tail width does not fail row 1.
     - The tail sets at least 15 % of the ss_cold period at code 63.
     - Not yet covered. The tail_width_tune fault and the model test wait
       for brelo size (brelo:fault:tail-width).
   * - R4
     - high
     - Row 4 judges the sigma of 40 samples, which a design at exactly
       0.3333 LSB fails in about half of the draws.
     - Size for 0.26 LSB by the Pelgrom fit of at least 200 samples.
     - Not yet covered. The idac bench and the Pelgrom fit are not built
       (brelo:bench:idac, brelo:cmd:char).
   * - R5
     - high
     - A wildcard row in the pending list hides a met row that regresses,
       and a wildcard row with nothing under it stops the first landing.
     - The project's list names each open row and fault, with no wildcard.
     - ``signoff lock`` and the whole sign-off run in every CI run
       (``make test``). signoff/pending holds no wildcard row, and a row is
       dropped in the change that first meets it.
   * - R6
     - medium
     - char takes no temperature, so ss_cold and ff_hot would be sized from
       27 C tables, and verify names corners the target does not have.
     - char takes temperatures and keys tables by corner, size fails on a
       missing table, verify maps ss to ss_cold.
     - Not yet covered (brelo:cmd:char, brelo:cmd:verify).
   * - R7
     - medium
     - Drawing the layout inside the sign-off step ran the whole sign-off
       twice in CI, and the tail fault patched a file that layout does not
       read.
     - Layout is its own step, and sizes/pill_uplink.tcl is the one design
       point that netlist and layout read.
     - Partly. ``make`` draws the layout from sizes/pill_uplink.tcl before
       one ``signoff run``. brelo layout and the tail faults are not built.
   * - R8
     - medium
     - The 40-minute sign-off slot rested on no measured count, and ten
       PRBS runs on the extracted top would not fit on 2 cores.
     - Benches save only what they measure and leave the step to ngspice,
       and the IDAC is drawn with few instances.
     - The measured transient of the extracted top in doc/ci_budget.md.
   * - R9
     - medium
     - Ring and IDAC side by side exceed the 3000 um2 of row 5.
     - The ring is stacked above the IDAC.
     - Row 5 (area) in every sign-off run.

2. Second Review
----------------

The second review found the cases below by reading the plan and the
specification. Each entry says which simulation was run on it.

.. list-table::
   :header-rows: 1
   :widths: 5 8 30 25 32

   * - No.
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - C1
     - high
     - Row 1 is judged without mismatch, so a part whose ss_cold f(63)
       sits just above 915 MHz misses the carrier at any code once the
       tail mirror spreads. The case holds for the plan. On the schematic
       of the design point, 20 fixed-seed samples spread f(63) at ss_cold
       by 7.3 MHz (0.66 %) and f(0) at ff_hot by 16.3 MHz (1.6 %) at one
       sigma (``signoff sim signoff/pill_uplink.toml tune --schematic``).
       The spread at ff_hot is the larger because the tail sets most of
       the period there.
     - Row 1 is judged again at 3 sigma of 20 samples, f(63) at ss_cold
       and f(0) at ff_hot, on the extracted top. The sizer must keep this
       spread inside its margin.
     - Row tune_low_mismatch of the project's configuration gates every
       sign-off run. Row tune_high_mismatch runs beside it as a stretch row
       while tune_high is open, because the open list can carry no row of
       the project's own (brelo:check:tune-high-mismatch). The sizer's rule
       waits for brelo size (brelo:cmd:size-ro).
   * - C2
     - high
     - A sizing that keeps only 15 % of the ss_cold period in the tail
       cannot trim to within 26 MHz at ff_hot, because one unit then moves
       the carrier by about 34 MHz there. The case holds for the plan,
       whose widest ring is too slow at ss_cold to leave room for both
       the range and the step.
     - The hand-chosen point uses a faster unstarved ring than the plan's
       widest one and B = 24. A hand run of its extracted ring at ff_hot,
       which is not kept, put one code near 915 MHz at about 21 MHz. The
       sizer must hold the step within 26 MHz less its model margin at
       every corner.
     - Not yet covered. Row T waits for the ook bench (brelo:bench:ook)
       and the sizer's rule for brelo size (brelo:cmd:size-ro).
