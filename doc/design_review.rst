.. ============================================================================
.. design_review.rst    findings of the design reviews and their coverage
.. ============================================================================

Design Review of pill_uplink
============================

The plan of the first release went through a design review before any
design work and a second review of the plan and the specification, both by
reading and hand calculation. The first cut was then reviewed on its
extracted top, the revised plan once more, the second cut from a clean
clone, and the CI-time work with the prbs tolerance of the plan. The
ring-layout repair adds its own finding on the extraction loss, and the
device tables of brelo char and the sizer of brelo size add theirs. The
tables below keep each finding with the case that fails, its severity, the
fix taken into the design and the test or run of this project that covers
it. A finding that no test or run covers yet says so.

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
     - ``brelo size ro`` fits its model to schematic runs at codes 0, 32
       and 63 at every corner (study/ring_fit.sp), takes m as the largest
       fit error plus 3 % and back-annotates the extracted wiring
       (doc/sizing.md, sections 1 to 3). size-tail-on-run in
       tests/size.test holds the predicted f(63) below the simulated ring
       with its tail gate on vss at every corner. Row 1 is measured at
       ss_cold on the extracted top in every sign-off run. The annotation
       still misses up to 9.6 % of the loss at code 63, and the sizer's
       point, drawn in a scratch copy, missed row 1 under mismatch, so it
       is not drawn (brelo:cmd:size-ro).
   * - R3
     - high
     - A least-current sizing leaves the tail too little of the ss_cold
       period, so halving the tail width does not fail row 1.
     - The tail sets at least 15 % of the ss_cold period at code 63.
     - The sizer's tail_share constraint (0.640 at the drawn point),
       size-half-tail in tests/size.test (f(63) of a half-width tail below
       915 MHz at ss_cold in the model), and the tail_width_tune fault of
       every sign-off run, caught by tune_high at 692.0 MHz (doc/sizing.md,
       section 8).
   * - R4
     - high
     - Row 4 judges the sigma of 40 samples, which a design at exactly
       0.3333 LSB fails in about half of the draws.
     - Size for 0.26 LSB by the Pelgrom fit of at least 200 samples.
     - The char half: ``brelo char`` fits A_VT and A_beta from 200
       fixed-seed samples of every size into build/char/mismatch.tsv, and
       tests/handcheck.test holds the fitted sigma of the IDAC unit
       (0.5 by 12 um) to a direct 200-sample run at another seed and the
       fitted A_VT to the kit's matching constants (doc/char.md,
       section 4). The sizing bound and the 40-sample run of row 4 wait
       for brelo size and the idac bench (brelo:cmd:size-ro,
       brelo:bench:idac).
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
     - The char half: tests/brelo.test, corner-names (ss at 0 C is
       ss_cold, a pair no target names gets a name of its own),
       corner-runs-default and corner-runs-temps (temperatures default to
       the targets' corners), corner-conflict in both orders, and
       target-uplink (the target's corners are the specification's).
       ``make char`` writes one table a device and corner, and the reader
       fails on a supply, length or width it does not hold
       (tests/table.test). The verify half waits for brelo verify
       (brelo:cmd:verify).
   * - R7
     - medium
     - Drawing the layout inside the sign-off step ran the whole sign-off
       twice in CI, and the tail fault patched a file that layout does not
       read.
     - Layout is its own step, and sizes/pill_uplink.tcl is the one design
       point that netlist and layout read.
     - Partly. ``make`` draws the layout from sizes/pill_uplink.tcl before
       one ``signoff run``, and the tail faults patch that file and build
       with ``make netlist layout``, never a sign-off. The file is not
       held to the sizer by [[rebuilt]], because the sizer's point misses
       row 1 under mismatch (brelo:cmd:size-ro), and brelo layout is not
       built (brelo:cmd:layout).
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
     - Rows tune_high_mismatch and tune_low_mismatch of the project's
       configuration gate every sign-off run. ``brelo size ro`` holds f(63)
       less 3 sigma and f(0) plus 3 sigma of the Pelgrom spread of the tail
       mirror, its diode and the IDAC inside its margin (doc/sizing.md,
       section 5). The spread reads 1.7 to 2.3 times the sampled one, so
       the drawn point misses the low end in the sizer while it meets the
       row (brelo:size:drawn:tune_low_mismatch).
   * - C2
     - high
     - A sizing that keeps only 15 % of the ss_cold period in the tail
       cannot trim to within 26 MHz at ff_hot, because one unit then moves
       the carrier by about 34 MHz there. The case holds for the plan,
       whose widest ring is too slow at ss_cold to leave room for both
       the range and the step.
     - The hand-chosen point sets the step at ff_hot with the LSB
       (0.46 uA) and places f(0) there with B = 20. The sizer must hold the
       step within 26 MHz less its model margin at every corner.
     - Partly. ``brelo size ro`` holds the model's step below the code
       nearest 915 MHz within (1 - m) 26 MHz at every corner. The drawn
       point reads 24.39 MHz at ff_hot against 24.31 MHz
       (brelo:size:drawn:trim_step), and and size-step-ff-hot holds the
       model's step to two schematic runs (28.70 against 30.68 MHz).
       study/carrier.sp (``make study``) gives the step on the extracted
       top. Row T waits for the ook bench (brelo:bench:ook).

3. Review of the First Cut
--------------------------

The first cut (commit 66802c0) was reviewed by running short decks on its
extracted top (Design Review of the First Release, section 3). The
findings and their coverage in this project are listed below.

.. list-table::
   :header-rows: 1
   :widths: 5 8 30 25 32

   * - No.
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - F1
     - high
     - At ss_cold and code 63 the tail diode ran at about 0.27 V of
       overdrive, so the tail saw at most 0.14 V against a Vdsat of 0.24 V
       and the stage-2 switch set the current. Row 1 missed at 861.8 MHz.
     - The tail and its diode are four times as wide at L = 0.5 um, and a
       reservoir on the tail node supplies the stage-2 edges.
     - Partly. Row 1 (tune_high) and tune_high_mismatch are met at
       ss_cold in every sign-off run. study/tail_edge.sp (``make study``)
       puts the tail at the edge of saturation through the edge at code 63
       and ss_cold, with a least margin of -23 mV against -230 mV on the
       first cut. Three attempts on scratch copies (design note, section
       2) gained margin only at a cost to row 1 or row 2; the open item
       brelo:design:tail-saturation holds it.
   * - F2
     - high
     - The IDAC output sat at 0.338 V at ss_cold and 1.2 V and 0.214 V at
       1.05 V, and the full-scale current fell 2.5 % and 21 % below its
       value at 1.4 V.
     - The wider tail diode lifts pbias, which keeps the unit array
       saturated at 1.05 V.
     - study/idac_plateau.sp (``make study``) at all five corners: the
       full-scale current at 1.05 V lies within 0.25 % of its saturation
       plateau. The sizer's saturation rule waits for brelo size
       (brelo:cmd:size-ro).
   * - F3
     - high
     - At tt and code 19 the carrier moved from 655.7 MHz at 1.05 V to
       1135.5 MHz at 1.4 V, and no code reached 915 MHz at 1.05 V.
     - Follows mostly from F1 and F2. The pushing and low-battery rows stay
       stretch rows.
     - Not yet covered. The push bench and the low-battery target are not
       built (brelo:bench:push, brelo:bench:lowbat); the stretch rows of
       row 1 at 1.05 V run in every sign-off run.
   * - F4
     - medium
     - At key-on the tail drain fell from vdd and coupled into pbias, so
       the carrier started at 954.6 MHz and took about 8 ns to settle near
       920 MHz.
     - A steer carries the tail current into vss while en is low, so the
       tail node and its reservoir stay near their running state.
     - study/carrier.sp (``make study``) at tt, ss_cold and ff_hot, at the
       code nearest 915 MHz. The ook bench's band row is not built
       (brelo:bench:ook).
   * - F5
     - medium
     - The schematic wrote one 24 um device where the layout draws eight
       3 um fingers, and the kit's width terms moved f(63) at ss_cold from
       1102.3 to 1072.0 MHz.
     - Every device is written as its drawn fingers.
     - netlist/netlist.tcl, held to the committed netlists by the sign-off
       run, and tests/areas.test.
   * - F6
     - high
     - One 70 ns tune transient at ss_cold took 62.8 s on one core, 37.8 s
       of it in factorisation. vss held 2309 of the 4186 resistors, up to
       5.6e12 ohm, and merging the static nets took the run to 17.1 s.
     - None in the layout. Magic chains every substrate and well contact
       along x, and only fewer tap contacts shrink the reduced vss and
       vdd, which raises the tie resistance; the redraws of the IDAC's
       vss that keep every resistance gave no faster run. The tune bench
       stops at its last measured crossing, and its code 63 pass
       measures 5 periods after 8 settling ones.
     - Partly. ``make speed`` (study/speed.tcl) times each commit's own
       code 63 tune transient at ss_cold side by side on one core each:
       29.28 s of CPU on commit 66802c0 against 7.13 s on commit
       a1970f3, 4.10 times less, in the run of commit a1970f3 on two
       quiet cores. The same run holds the frozen 70 ns transient at 0.97
       between the two netlists, so all of the gain is the window.
       study/tune_window.sp and study/tune_window_samples.sp hold the
       short window within 0.062 % of the long one at every corner and
       supply and within 0.041 % on each part of tune_high_mismatch
       (study run of commit a1970f3). The IDAC's vss stays a dense
       network (brelo:layout:static-nets) and the projected release
       stays above 40 minutes (brelo:ci:budget); design note, sections
       7.2 and 7.4, and the CI budget, section 3.

4. Review of the Revised Plan
----------------------------

The revised plan was reviewed once more by reading and short schematic
runs (Design Review of the First Release, section 4). The findings and
their coverage are listed below.

.. list-table::
   :header-rows: 1
   :widths: 5 8 30 25 32

   * - No.
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - P1
     - high
     - Resistance alone cannot bring the extracted ring within 10 % of
       the schematic: with every wiring resistor shorted the first cut
       still reached only 939.7 MHz.
     - Capacitance rules for the ring layout and a study that attributes
       R and C by net.
     - Not yet covered. The extraction-loss study and the ring redraw are
       later work, the repair of the ring layout.
   * - P2
     - high
     - Anything that speeds the ring also raises f(0) at ff_hot, where
       tune_low_mismatch was met by only 15.3 MHz.
     - B and K are re-chosen with every speed-up, and row T is checked by
       hand.
     - tune_low_mismatch gates every sign-off run. study/carrier.sp gives
       the step from the trimmed code to the code below at tt, ss_cold and
       ff_hot until the ook bench judges row T (brelo:bench:ook).
   * - P3
     - high
     - The locked open list did not name tune_high_mismatch or
       tune_low_mismatch.
     - Both are named in the locked list.
     - ``signoff lock`` in every CI run. Both rows are binding rows of the
       project's configuration and are met.
   * - P4
     - high
     - A finger written with the default areas of an xschem symbol gets
       isolated diffusion, 7.6 % slower at ss_cold and code 63.
     - Each finger carries its drawn, shared junction areas.
     - tests/areas.test, which holds every finger of pill_ring and
       pill_idac to the netlist that signoff extract writes.
   * - P5
     - medium
     - The CI projection left out the fault runs, and its speed-up probe
       merged the ring's own supply.
     - The 40-minute target counts the faults, and the mismatch rows
       simulate only the code they judge.
     - Partly. tune_low.sp and tune_high.sp run one code for the mismatch
       rows, and doc/ci_budget.md counts the fault runs in its projection.
       The static-net redraw was tried and not taken (F6), so the
       projection stays above 40 minutes and brelo:ci:budget is open.

5. Review of the Second Cut
---------------------------

The second cut (commit e3e0293) was reviewed from a clean clone, with its
sign-off run repeated and short decks run on its extracted top and its
fingered schematic (Design Review of the First Release, section 5). The
findings and their coverage are listed below.

.. list-table::
   :header-rows: 1
   :widths: 5 8 30 25 32

   * - No.
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - S1
     - high
     - The studies and ``make budget`` started ngspice without the kit's
       compatibility mode, and the tune deck at ss_cold and code 63 read
       0.19 % higher that way than as the sign-off runs it.
     - Every ngspice run of the project outside the sign-off starts from
       benches/spiceinit, which the study runner copies into each run
       folder as .spiceinit. A log that shows no compatibility mode fails
       the run.
     - tests/study.test: study-signoff runs study/tune_high.sp at ss_cold
       and ``signoff sim`` of the tune_high bench at the same corner and
       holds the two frequencies equal to the digits printed, and
       study-signoff-samples does the same for two mismatched parts.
       study-startup, study-launch-bare and study-figures-nocompat hold
       the start-up file and the mode check. The convergence table of
       the design note, section 7.4, run on commit e3e0293, and the
       studies of sections 2 to 4 and 7.3, run again on commit fec5d48.
       Under the start-up, the IDAC mismatch study drew one part 200
       times, because the corner header fixes the seed; it now runs one
       part a run (study-samples).
   * - S2
     - medium
     - The CI budget mixed absolute times from two machines 2.5 times
       apart, so its projection was not what CI costs.
     - Every cost is a ratio to the sign-off run of ``.ci/run`` made on
       the same machine, with the minutes on 2 cores beside it.
     - doc/ci_budget.md, from the ``.ci/run`` of commit fec5d48 held to
       2 cores and the ``make budget`` run of commit 9375eeb on one core,
       made one after the other on one machine while nothing else
       simulated.
   * - S3
     - high
     - The fingered schematic misses the low end of row 1 at ff_hot, and
       the extracted top loses 20.0 % at ss_cold and code 63 to wiring.
     - The ring layout removes most of the loss, and B and K are
       re-chosen with it.
     - Partly. ``make loss`` (study/loss.tcl) measures the loss net by
       net on the sign-off run's own extraction, and the ring redraw
       brought it from 20.0 % to 17.7 % (L1 below). The 10 % target is
       not met and brelo:layout:extraction-loss holds it open. Row 1 and
       its mismatch rows gate every sign-off run, and f(0) at ff_hot
       meets row 1 on the extracted top.
   * - S4
     - medium
     - tune_high_mismatch is met by 3.8 MHz, so a slowdown of 0.4 % at
       ss_cold and code 63 misses it.
     - The ring redraw widens the margin, and every study runs in the
       sign-off's mode (S1).
     - Partly. tune_high_mismatch gates every sign-off run. The redraw
       took it to 922.0 MHz at LSB 0.47 uA, and the LSB then came down
       to 0.46 uA to keep the step at ff_hot inside row T, which leaves
       916.8 MHz, a margin of 1.8 MHz (design note, section 8.4).
   * - S5
     - low
     - The study runner wrote a corner without its resistor and capacitor
       corner, so a study at ss_cold was not the sign-off's ss_cold.
     - The runner writes each corner's model section as the sign-off
       does, with the passive corner swapped in.
     - tests/study.test: study-header-passive and study-header-low, and
       study-corners-rescap for a corner that moves one of the two alone.

6. Review of the CI-Time Work and the prbs Tolerance
----------------------------------------------------

Commit cbe2e29 was reviewed from a clean clone held to 2 cores, and the
plan's tolerance of the prbs bench was then reviewed by reading (Design
Review of the First Release, section 6). The findings and their coverage
are listed below.

.. list-table::
   :header-rows: 1
   :widths: 5 8 30 25 32

   * - No.
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - T1
     - high
     - A tolerance compared with the default at tt says nothing at
       ss_cold or 1.05 V, and its error does not follow the setting.
     - Every prbs run checks its own tolerance on an 8-bit slice at its
       corner.
     - Not yet covered. The prbs bench is not built (brelo:bench:prbs).
   * - T2
     - high
     - A one that swings 0.58 V at the default reads 0.61 V when loose,
       so bit_errors reads 0 and row 3 passes.
     - Project rows bind the least swing of a one at 0.75 vdd and the
       greatest swing of a zero at 0.25 vdd at every prbs corner.
     - Not yet covered. The prbs bench is not built (brelo:bench:prbs).
   * - T3
     - high
     - A comparison made once goes stale when the ring is redrawn, and
       ``signoff extract`` writes one of two netlists of one layout.
     - The slice runs inside every sign-off run, on that run's own
       extraction, held by a project row.
     - Not yet covered. The prbs bench is not built (brelo:bench:prbs).
   * - T4
     - medium
     - Halving the prbs cost still leaves it over its slot, and the check
       adds cost.
     - The projection counts the slices, and the tolerance is chosen by
       its error, not by the budget.
     - Not yet covered. brelo:ci:budget stays open until the bench is
       measured (doc/ci_budget.md).
   * - T5
     - low
     - ``signoff extract`` of one layout wrote two netlists in four runs,
       and tune_low_mismatch moved by 1.1 MHz between them.
     - Listed as a tool row. Studies name their run and compare on one
       extraction.
     - brelo:tool:extract-repeat, and ``make loss``, which runs every
       variant on the sign-off run's own extraction and holds its
       extracted row to the sign-off's figure (design note, section 8.1).

7. Extraction Loss of the Ring
------------------------------

The ring-layout repair measured where the second cut loses its frequency
to the extracted wiring and redrew the ring. The finding and its coverage
are listed below.

.. list-table::
   :header-rows: 1
   :widths: 5 8 30 25 32

   * - No.
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - L1
     - high
     - At ss_cold and code 63 the extracted top of commit cbe2e29 ran at
       939.9 MHz against 1175.5 MHz for its fingered schematic, 20.0 %
       slow. Shorting every wiring resistor gained 9.3 %, removing the
       capacitance of n2 8.0 %, of n1 4.4 % and of tx 3.0 %, and the
       junction areas already agreed.
     - The stages are painted with straight poly and one gate bar each,
       the drains meet on bands under the pfet rows, sources carry two
       contact strips, and the pins of tx and fb sit over stage 3 and the
       NAND. The LSB came down to 0.46 uA with the faster ring. Twelve
       steps were measured (design note, section 8.3).
     - Partly. ``make loss`` on the sign-off run of commit c56ce5f: the
       loss is 17.7 % (940.6 against 1143.6 MHz), n2 carries 5.94 fF
       against 7.26 fF and tx 4.40 fF against 7.81 fF, and every
       resistor shorted gains 9.0 %. The 10 % target is not met and is
       held open by brelo:layout:extraction-loss. tests/loss.test holds
       the netlist editing.

8. Device Tables
----------------

Building ``brelo char`` turned up the findings below. The figures of D1,
D4 and D6 come from runs of earlier forms of brelo char during this work,
whose outputs are not kept, and the others from the ``.ci/run`` of commit
0ad72f1 (doc/char.md).

.. list-table::
   :header-rows: 1
   :widths: 5 8 30 25 32

   * - No.
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - D1
     - high
     - A width axis of even log steps crossed the kit's bin edges at 1 and
       3 um, where the model's slope in W breaks. nfet_01v8_lvt at tt,
       0.15 um, 0.8 V on the gate and 0.6 V on the drain, interpolated at
       1.0 um between 0.85 and 1.2 um, read 3.9 % above an .op at 1.0 um,
       and pfet_01v8 at ff_hot and 3.0 um read 2.0 % high.
     - Every width where one bin meets the next is charted, and the
       widths between are spaced evenly in log W, at most 1.5 times
       apart.
     - tests/handcheck.test, handcheck-id-width and
       handcheck-id-width-pfet, within 1 % (doc/char.md, section 3), and
       plan-widths and plan-spacing in tests/brelo.test.
   * - D2
     - medium
     - nfet_03v3_nvt has model bins from 0.5 to 0.908 um only, so it
       cannot be an IDAC unit of 4 to 16 um, and a deck at such a length
       does not run.
     - Its unit lengths are charted at 0.9 um, and the table says so in
       a note.
     - plan-clipped in tests/brelo.test. ``brelo size ro`` keeps the
       IDAC unit an nfet_01v8_lvt of 0.5 by 12 um and offers no native
       device, so the clipped tables are not read.
   * - D3
     - medium
     - ngspice's operating-point capacitances of the kit's fingers leave
       the overlap out. For a 1 by 0.15 um nfet_01v8_lvt finger at 0.6 V
       on gate and drain, .op reads 0.570 fF of cgg against 1.064 fF by
       AC.
     - Capacitances are charted by AC analyses at each bias point.
     - handcheck-cgg and handcheck-cdd, against the charge of a 20 mV
       ramp in a transient, within 2 %, and handcheck-cgg-op, which
       prints the .op figure.
   * - D4
     - medium
     - A control-language save of 4400 ammeters on one line, in the
       mismatch run of an earlier form of char, failed with "save: too
       many args" and no error line, and the run then saved all 22009
       vectors.
     - Saves go 100 vectors a line, and a log with that complaint fails
       the run.
     - The log check of lib/brelo/ngspice.tcl, with log-save and
       saves-lines in tests/ngspice.test.
   * - D5
     - low
     - The fitted A_VT of pfet_01v8 at its least length is 5.20 mV um
       against the kit's constant of 5.856 mV um.
     - None. The fit describes the current spread, and a direct
       200-sample run of a 0.5 by 0.15 um finger reads within 3 % of it.
     - handcheck-avt-pfet_01v8, a listed miss, and handcheck-sigma-switch
       (doc/char.md, section 5).
   * - D6
     - medium
     - At 0 V on the drain BSIM4 swaps source and drain on the sign of a
       residue. The drain capacitance of a 1.44 by 16 um nfet_01v8_lvt
       finger at fs and 0 V on the gate read 20.5 fF in one run and
       -1.1 fF in another, where the same bias converged to -4e-41 and
       1e-30 A of drain current.
     - The AC points at 0 V on the drain are taken at 1 mV, and the
       tables say so in a note.
     - deck-process in tests/brelo.test holds the 1 mV column of the AC
       points and collect-write in tests/collect.test the note. ``make
       char-speed`` on commit 2f4a350 held the tables of two runs of
       different netlists to each other within 10 ppm.

9. Sizing
---------

Building ``brelo size ro`` turned up the findings below. The figures come
from the ``.ci/run`` of commit 065a082, and those of the sizer's points on
the extracted top from scratch copies drawn during this work, which are
not kept (doc/sizing.md, section 4).

.. list-table::
   :header-rows: 1
   :widths: 5 8 30 25 32

   * - No.
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - E1
     - high
     - The back-annotated model reads the extracted top high at code 63 by
       5.5 to 9.6 %, so the sizer trusts a point that the extracted top
       does not give. Its point of a 20-finger tail at LSB 0.69 uA, drawn
       in a scratch copy, read 914.2 MHz in tune_high_mismatch.
     - The sizer's point is not drawn, and sizes/pill_uplink.tcl stays
       hand-chosen. The extraction-loss study puts the loss that the
       annotation misses in the supplies, the device terminals and the
       tail node (design note, section 8.2).
     - brelo:cmd:size-ro, and row 6 in every sign-off run.
   * - E2
     - high
     - One pair of coefficients for all corners left fit errors of up to
       9.7 %, following process and temperature, and the starved term at
       half the supply over the uncorrected tail current left 21 % at
       ss_cold and code 0.
     - The starved term charges n2 to the tail node's trip level with the
       tail's drain correction, and each corner has its own pair of
       coefficients. The largest error is 3.50 %.
     - build/pill_uplink/search/size.txt of every ``make size``, the
       fit table of doc/sizing.md, section 2, and size-fit-recovers.
   * - E3
     - medium
     - A prediction fitted again after the Cp fault takes up most of the
       missing Cp in its edge coefficient, so coil_cp_dropped would pass
       row 6.
     - The prediction of the drawn point runs from the coefficients that
       the search stored (``make predict``), and the fault builds with
       that.
     - None now: with Cp across the loop terminals the model holds no Cp
       to leave out, and the fault is not planted
       (brelo:fault:coil-cp-dropped).
   * - E4
     - medium
     - The ring script drew the mirror for 30 tail fingers only. With 20
       the reservoir and steer ran past the cell's east edge (DRC), and
       with 15 the tail bar's drop fell off the bar (LVS).
     - The cell's width takes the steer's end, and the drop sits on the
       first tail column over the bar. The drawn point's layout is
       unchanged shape for shape.
     - The tail_width faults, drawn at 11 fingers in every sign-off run.
       Tails of 15 and 20 fingers passed DRC and LVS in scratch copies
       during this work, which no CI run repeats.
   * - E5
     - medium
     - At 1.05 V, ss_cold and code 63 the stage-2 switch passes the tail
       current only with the tail node close to the supply, so no point of
       the grid keeps the tail saturated at the target's lowest supply
       (138 mV short at the search's point).
     - None yet. The sizer sets the constraint aside as out of reach and
       names it.
     - brelo:size:saturation and brelo:design:tail-saturation.
   * - E6
     - medium
     - The first form of the trip level took two passes between the
       switch and the tail and did not converge where the switch was
       weak. It kept the ideal tail current with the tail node at the
       supply, so a weak switch read fast and the saturation margin was
       only the knee.
     - The level is found by bisection, where the switch's current and
       the tail's meet, and the tail's current falls with its drain
       voltage.
     - size-tail-saturation in tests/size.test, which read the tail
       16.8 mV short at 1.2 V in the ``.ci/run`` of commit 712c1d1,
       against the 23 mV of study/tail_edge.sp, within a factor of 2.
   * - E7
     - low
     - In the supply probe's deck, a measure named ``last`` given as the
       ``to=`` bound of a mean ended the window 16 ps after its start, and
       the mean current read 0.
     - Measure names of the test decks carry a prefix (t_first, t_last).
     - size-supply-probe, which fails on a mean current of 0.

10. Loop Model
--------------

The repair of the loop model found the fault below. Its figures come
from the sign-off run made for commit d7257d3.

.. list-table::
   :header-rows: 1
   :widths: 5 8 30 25 32

   * - No.
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - M1
     - high
     - Cp split to vss; across the terminals, as the paper states, f(0)
       at ff_hot read 931.8 MHz.
     - Cp across the terminals in benches and model; B 24, 22-finger
       tail.
     - tune_low and its mismatch row, every sign-off run.

11. Conditions of Use
---------------------

A documents issue filed on the design note found the gap below.

.. list-table::
   :header-rows: 1
   :widths: 5 8 30 25 32

   * - No.
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - U1
     - medium
     - No iref tolerance, settling time or trim conditions were stated,
       so a user could key early or trim once.
     - Three statements, design note sections 1 and 4.
     - None; iref error and settling time are not characterised.
