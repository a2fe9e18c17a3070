..
   ---------------------------------------------------------------------------
   design_review.rst - findings of the design review and their fixes
   ---------------------------------------------------------------------------

======================
Design review findings
======================

1. Review
=========

The design review is a reading of the plan, the architecture of ``celltiming``, against the statement of work by
reviewers who had no part in the plan. They work concrete cases through it step by step, recompute its budgets and
report only the faults that they can show, each with its failing case. The plan is then fixed. Findings R1 to R14
came from the review of revision 1, R16 to R21 from a second reading of revision 2, and R22 to R26 from a reading
of revision 3 with the first landed code. R15, R27 and R28 are measurements that changed the plan. R29 came from
the first sweep of fa_1, R30 from the tests of step 2a, R31 from building step 2b, R32 from building step 3 and
R33 to R35 from building step 3b, R36 to R38 and R41 to R45 from a third review of the landed combinational
work, R51 to R54 from building step 4a, and R55 to R58 from building step 4b. R39 came from the third review and
was built with step 4b. R59, R62 and R63 came from a fourth review of the landed sequential work and decide which
cells a written library holds. R60 and R64 came from the same review: R60 measures the ceiling of CI's ngspice
work, and R64 lets the constraint window follow the slews. R46 and R47 were built with the constraint tables of
step 4c, and R65 came from their first run.
Every later change to the architecture gets the same review.

2. Findings
===========

Severity is high where a wrong number could ship or CI could never pass, medium where a run fails loudly or a
budget is missed, and low otherwise. Where a fix is not built yet, the part stands in signoff/pending, the list of
unmet figures that CI prints, until the step of the order of work (the architecture, section 16) that builds it
lands. The six cases of the second review of the plan are R16 to R21, and all six hold.

Every finding is given in the table below with its failing case, severity, fix and the test or run that covers
it.

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 27 25

   * - id
     - failing case
     - severity
     - fix
     - test or run
   * - R1
     - At the late end of the D setup_rising window of edfxtp_1 at tt, Q never moves. The CLK to Q measure then
       prints a failure, the error rule fails the session, and no flop could ever get a constraint.
     - high
     - Every step first decides capture by a level test at the settle time and prints captured=0 or 1. CLK to Q
       is measured only when captured=1, and the parser accepts a missing CLK to Q only on a captured=0 line.
     - Unit tests ConstraintSearchRead.MissingClkQOnlyWhereNotCaptured, ConstraintSearchRead.GarbledFieldsFail
       and ConstraintSearchRead.PassedAgainstTheCriterionFails (a pushout step with captured=0 that claims to
       pass). Every search of decks/constraint.sp runs the window's low end first, where Q does not move, in
       ConstraintMeasure.MadeUpFlopMatchesTheHandCalculation and in the D points of dfrtp_4 in CI.
   * - R2
     - The DE setup_rising fall_constraint and DE hold_rising rise_constraint of edfxtp_1 have no Q edge to
       push out, because next_state (D&DE)|(IQ&!DE) keeps IQ in the correct outcome. Neither the reference
       nor any step has a CLK to Q.
     - high
     - Where the correct outcome leaves Q still, the criterion is pass-fail with a glitch bound on Q (a share of
       vdd from spec/defaults.toml). The criterion is stated per table in the database and the report.
     - Not built yet (DE constraints, step 4d).
   * - R3
     - A DE rising edge on edfxtp_1 can store 1 (D=1, IQ=0) or 0 (D=0, IQ=1), and the two values can differ by
       about 100 ps (the kit's D setup differs by 124 ps between data edges). A search at one stored level can
       write the smaller value, and signoff's arcs check, which tries both levels, then fails.
     - high
     - A pin whose next_state is not unate is searched in every state in which its edge changes what is
       captured. The larger value is written entry-wise and every state is kept in the database and the report.
       For DE these are the two stored levels.
     - Not built yet (DE and SCE constraints, step 4d).
   * - R4
     - Magic's bounding box of a21oi_2 is 3.60 um by 3.20 um (11.52 um2) against the LEF SIZE of 3.22 um by
       2.72 um (8.7584 um2), so area from the box is 22% to 32% high across the cells. The .mag holds
       FIXED_BBOX 0 0 644 544.
     - high
     - Area is taken from FIXED_BBOX and checked against the kit LEF's SIZE, and ``celltiming netlist`` fails a
       cell whose two areas differ. Both signoff configurations name the kit LEF, so the area item of
       signoff's liberty check runs.
     - Unit tests NetlistArea.A21oi2MagAgreesWithLef, NetlistArea.MissionCellsMagAgreesWithLef and
       NetlistPrepare.AreaJustPastToleranceFails. The area item of signoff's liberty check in CI.
   * - R5
     - OpenSTA 3.1.0 ends with a segmentation fault (rc 139) on a file that holds only the cell group of
       a21oi_2. Neither a bare cell group nor a header joined to cell groups by cat is a readable Liberty.
     - high
     - Every file is a complete one-cell library. ``celltiming merge`` checks that the headers agree, merges
       the lu_table_templates by name and size, and writes one library.
     - ``make check`` runs sta/check_read.sh on every one-cell and merged library in CI. Unit tests
       LibertyMerge.MergesCellsAndTemplates, LibertyMerge.DisagreeingHeadersFail and
       LibertyMerge.TemplateOfOneNameTwoSizesFails.
   * - R6
     - The CMake build folder that signoff copies with the project points at the original tree. ``cmake
       --build`` in the copy rebuilt nothing and exited 0, so a planted fault would pass its check and count as
       not caught.
     - high
     - Each [[fault]] builds afresh in build/fault with relative paths and runs that binary. Its build calls the
       Makefile target ``fault-binary``.
     - The Makefile target ``fault-binary``. No [[fault]] exists yet because the first comes with the
       bisection (step 4b), so the four faults stand in signoff/pending.
   * - R7
     - a21oi_2 at tt from the rc and the plain netlist wrote the same files in build/db and build/lib. Under
       ``make -j2`` the two runs race, and one set of tables could meet both bounds.
     - high
     - The netlist kind is part of every per-cell path and every make unit (build/db/KIND, build/lib/KIND,
       build/run/KIND).
     - CI characterises a21oi_2 from both kinds and signs off each. The CI run of 14a90a8 gave kit medians of
       7.72% (rc) and 8.42% (plain), as reports/summary.md gives them.
   * - R8
     - An edit to continuous/parameters_fet_ss.spice leaves the deck, the netlist and sky130.lib.spice
       unchanged. Every ss session would then be a cache hit and stale tables would ship.
     - high
     - The cache key hashes every file reached through .lib and .include, followed recursively, with the
       .spiceinit and the ngspice version line. A session's output is stored only after every check of it
       passed.
     - Unit tests CacheTest.EditTwoLevelsDeepIsAMiss and CacheTest.SimulatorVersionLine.
       LoadDelayModule.OffGridSessionIsNotCached runs a session whose CT lines parse but do not match the
       requested grid, and expects no cache entry and a fresh simulation on the rerun;
       SessionRunner.RejectedRecordsAreNotCached does the same at the runner.
   * - R9
     - If extracted a21oi_2 at tt missed the 10% median, the merge would already hold it and signoff's
       reference check would fail. A present row in signoff/pending could never take effect, so CI would fail
       instead of listing the cell.
     - high
     - ``celltiming merge`` leaves out the cell or corner that a ``liberty:CELL/CORNER/present`` or
       ``liberty:CORNER/present`` row names. A run of signoff on the cell alone, which does not gate CI, renews
       the error in the row. Mapping and timed paths use only what is present.
     - Unit tests LibertyMerge.PresentRowRemovesExactlyThatCell and LibertyMerge.CornerRowWritesNothing. The
       run that renews a left-out cell's error is not built yet, because no cell is left out today.
   * - R10
     - edfxtp_1 at tt takes about 2 hours on one core while the second idles. A session without ``destroy
       all`` grows 9 MB a transient, or about 18 GB for 2,000 transients.
     - medium
     - The unit of parallel work is one session (one sweep, or one constraint table of one pin), started by
       ``-j`` up to make's slots or the core count. Every transient ends with ``destroy all``
       (decks/load_delay.sp).
     - Unit test SessionRunner.OneFailureDoesNotStopTheOthers, and the CI log prints a line as each session
       ends. Peak memory, measured with /usr/bin/time on two sessions of the a21oi_2 rc run at commit
       14a90a8, was 84 MB after 14 transients and 105 MB after 49. That is about 0.6 MB a transient, so it is
       not quite flat.
   * - R11
     - With both criteria on every 3x3 entry, the constraints of edfxtp_1 need 144 searches of 14 steps at
       3.4 s, or 1.9 hours. With the rest of the sample and the faults, CI needs about 5 core-hours against
       the 60 minutes of the statement of work.
     - medium
     - The Liberty's criterion runs on every entry and the other criterion at a fixed list of points. Each
       search starts from its neighbour's result plus or minus 100 ps.
     - Built with the tables (R46): the entry above, or before it in the first row, centres the bracket, and
       a bracket that does not straddle gives way to the full window. ConstraintRefine.
       EntriesStartFromTheirNeighbours; ConstraintSearchRead.BracketThatStraddlesIsBisected and
       BracketThatDoesNotStraddleFallsBackToTheFullWindow; ConstraintMeasure.
       TableSessionBracketsAndAgreesInBothModes on ngspice.
   * - R12
     - Faults 3 and 4 would each rerun about 1,000 transients (about 57 minutes each), because no command
       measures a single point.
     - medium
     - ``celltiming measure`` runs one point in one session, and every fault's command uses it.
     - Not built yet (``celltiming measure`` comes with the first fault, step 4b).
   * - R13
     - Six cells at six corners in two kinds take about 65 core-hours before the cuts, which fits no step of
       the order of work.
     - medium
     - The full library is a batch run per corner outside CI and outside any one issue. An issue is judged on
       the CI sample plus the corner it names, and every committed figure names its run.
     - reports/summary.md names the run of each figure (the CI run and the styles run of 14a90a8, and the
       batch run of a21oi_2 rc at ss_n40C_1v62 from e7f61ce). No corner has its full batch run yet, and the
       corners stand in signoff/pending (step 6).
   * - R14
     - Step 4 of the first order of work (clock to Q, D, DE, scan and three faults) needs about 5.7 hours of
       extracted flow runs alone, against about three hours a step.
     - medium
     - The order of work is split into steps 2a and 2b and steps 4a to 4d.
     - The project's issues follow the split steps.
   * - R15
     - All 588 delay and slew entries of a21oi_2 at tt_025C_1v80, swept with decks written for this probe,
       miss the kit median with Magic RC on every net: 10.3% with signoff's own RC extraction and 13.4% with
       extresist tolerance 10, both slower than the kit. The plain netlist gave 8.6%, C only 3.3% and RC on
       signal nets with ideal rails 7.7%.
     - high
     - Resistance is extracted on signal nets only, and the rails and wells keep their capacitance
       (extract/extract_rc.tcl), as cell characterisation does. The report gives the median of every extraction style side by side.
     - signoff's reference check on the rc library in CI. reports/summary.md gives the median of each style
       for a21oi_2 at tt_025C_1v80 from the CI run and the styles run of 14a90a8 (rc 7.72%, plain 8.42%,
       C only 4.87%, RC on every net 11.71%).
   * - R16
     - sdfxtp_1 captures SCD when SCE=1 and D when SCE=0. SCE rising with D=0 and SCD=1, searched at stored 0
       and stored 1, tests the late capture of 1 twice and never the late capture of 0 (D=1, SCD=0), so a
       larger setup there would ship unseen. A state with D equal to SCD captures the same value at every
       offset, so its search cannot straddle and fails.
     - high
     - SCE is searched at D=0/SCD=1 and D=1/SCD=0, each with the stored level opposite to the capture, and
       the larger value is kept. D equal to SCD is never searched. The stored-level rule stays for DE.
     - Not built yet (SCD and SCE constraints, step 4d). A run of SCE setup and hold in both data states,
       both in the report, is planned to show it.
   * - R17
     - A direct run at 15 fF, between grid loads of 10 and 20 fF, misses by 8%. Refinement makes 15 fF a grid
       point, the same run then agrees with its own entry, and nothing is run inside 10 to 15 fF or 15 to
       20 fF.
     - high
     - Interval midpoints refine the grid for at most three rounds. After the last round a second set of
       points, drawn once with a fixed seed and never used by refinement, judges the final tables with a point
       in every interval of each axis and in the last interval of both.
     - Unit tests RefineLoop.SplitsExactlyTheMissingCells, RefineLoop.CellJustInsideThresholdIsNotSplit,
       RefineLoop.CellJustPastThresholdIsSplit, RefineLoop.UnequalMissesInBothOrders and
       RefineLoop.StopsAfterMaxRounds show the refinement. The judging set is built: RefineUnseen.
       NoUnseenPointWasARefinementPoint keeps refining points out of it, RefineUnseen.OneValueInsideEveryInterval
       shows a point in every interval, and RefineUnseen.BoundJustInsidePassesAndJustPastSplits and
       RefineUnseen.MissAfterLastUnseenRoundIsMeasured show the gate. CI runs it on a21oi_2 in both kinds.
   * - R18
     - A 3x3 setup table checked at one slew pair in its last interval agrees within 4 ps, while its first
       interval is 20 ps off at the centre. No run visits that cell, and signoff compares constraints only to
       1.35x, so a setup error of four times the specification's 5 ps could ship.
     - high
     - A slew pair that refinement never used is run in each of the four interpolation cells of every
       constraint table, and a miss adds grid points.
     - Built as R46 describes: one fixed-seed pair inside every cell of the settled grid, judged against 5 ps,
       and a miss there is a measured miss rather than a split. ConstraintRefine.
       JudgingPairsOnePerCellAndNoneOnARefinementPoint and JudgingPairJustInsideAndJustPastTheBound.
   * - R19
     - Every hold bisection ends one step wide, but the other criterion ran only at two entries and one point
       off the grid. At a middle entry a pushout hold of 40 ps against 10 ps by pass-fail is neither compared
       nor printed, and this holds for seven of the nine entries of each hold table.
     - high
     - At every hold entry the captured flag of the final failing step decides. Captured=0 means that the
       criteria agree within the step, and captured=1 continues the pass-fail search from that step and prints
       the difference.
     - Built. The continuation runs in a window of the bracket's width below the failing offset, and the
       report's "other" column says searched, continued or agreed at every entry. ConstraintMeasure.
       TableSessionBracketsAndAgreesInBothModes and AgreementContinuationMustMatchTheCapturedFlag. The
       dfrtp_4 rc table run of reports/summary.md section 12 prints the difference at every hold entry.
   * - R20
     - The constraints of edfxtp_1 in CI need 36 searches for D, 72 for DE, 24 for the other criterion and 12
       at points off the grid. 144 searches of 9 transients at 3.4 s take 73 core-minutes, against 60 planned
       for all ngspice work.
     - medium
     - dfrtp_4 carries the full constraint tables in CI, and edfxtp_1 (D, DE) and sdfxtp_1 (SCD, SCE) run at
       single points. ngspice work in CI stays under the ceiling that R60 measures, and CI prints what it spent.
     - Not built yet (dfrtp_4 tables with step 4c, the single flop points with steps 4b and 4d). CI prints
       the time of each session but no total of transients and session-minutes yet.
   * - R21
     - In fault 4 the loaded CLK to Q is 400 ps, the unloaded one 330 ps and the pushout 10%, so the limit of
       363 ps is met by no offset and the search aborts. In fault 2 the capacitor moved to the output no
       longer loads the pin, so no capacitance matches. Both end with no value, which any unrelated breakage
       would also give.
     - medium
     - Each fault is judged against a stated tolerance on a figure that exists without a converged search.
       Fault 4 uses the pushout limit over the loaded CLK to Q, and fault 2 the pin's own 50% edge time at a
       fixed capacitance.
     - signoff's ``faults`` check in CI. Fault 2 is caught on the pin's 50% time ("does not reproduce the
       pin's edge"). Fault 4 is caught on the limit over the CLK to Q of a direct loaded run ("times the loaded
       CLK to Q, not"), which `celltiming measure setup_hold` judges before it reads either search. Fault 1 is
       caught on the captured level of a direct run at the returned offset ("does not capture at the returned
       offset").
   * - R22
     - The CI sample of revision 3 adds up to about 109 core-minutes before clock to Q, the unseen points, the
       faults and the paths. a21oi_2 at tt in both kinds took 35.6 (measured in the CI run of 14a90a8),
       a21oi_2 at ss_125C_1v62 needs about 18, the constraints of dfrtp_4 about 43 and the points of edfxtp_1
       and sdfxtp_1 about 12. Four fault builds of all 58 units add about 12 minutes.
     - medium
     - Settled grids are kept in the control files and swept directly in CI, and fault copies build the
       celltiming target alone. A flop's sample is cut to fit after one measured session, and CI prints its
       transients and session-minutes. No CI failure on a session-minute ceiling is set, because a timed test
       is noisy on shared machines, so the size is planned by count and measured at each review.
     - The Makefile target ``fault-binary`` configures build/fault with relative paths and builds the
       celltiming target alone. No [[fault]] calls it yet. Settled grids and CI's totals of transients and
       session-minutes are not built yet (steps 2b and 4c).
   * - R23
     - A quadratic through the kit's dfrtp_4 setup fall_constraint row (107.0, 321.2 and 628.0 ps at D slews
       of 0.01, 0.5 and 1.5 ns) leaves the chord by 21.9 ps at 1.0 ns. Refining constraint tables as planned,
       the pair that causes a split would then judge its own table, and no round limit was stated.
     - high
     - Constraint tables refine at the centres of interpolation cells for at most three rounds. A separate
       fixed-seed set with one pair in every final cell judges them.
     - Built with R46's cap on the points of an axis in place of the round limit. ConstraintRefine.
       JudgingPairsOnePerCellAndNoneOnARefinementPoint keeps centres out of the judging set.
   * - R24
     - The rising_edge and clear arcs of dfrtp_4 enter the written library at step 4a, while paths through
       flops were planned for step 5. Until then the path check is either an accuracy row in signoff/pending,
       which fails CI, or not written.
     - high
     - Each gate lands with the part it judges. Step 4a times paths from CLK through CLK to Q and
       combinational cells to the next D pin.
     - The path gate in CI times dfrtp_a21oi_dfrtp (CLK to Q of dfrtp_4, three a21oi_2, the D pin of a second
       dfrtp_4) and dfrtp_clear_a21oi_dfrtp (RESET_B to Q through the clear arc, then the same cells), rc at
       tt_025C_1v80, so every arc of the CI library lies on a timed path. Unit tests in
       tests/unit/timed_path_test.cpp, path_sta_test.cpp, path_deck_test.cpp and path_check_test.cpp.
   * - R25
     - refine.cpp threw after the third round, no per-cell .lib was written, and the merge needed every
       per-cell .lib, so a present row could never take effect. This was first exposed by a21oi_2 rc at
       ss_125C_1v62, where the tt grid had already needed two rounds.
     - high
     - At the round limit the .lib and the report are written with the worst error, and the database marks
       the table missed. The merge fails only where a missed cell has no present row.
     - Unit tests RefineLoop.MissAfterLastRoundIsMeasured, Database.MissedTableRoundTrips,
       LibertyMerge.MissedCellWithoutPresentRowFails and LibertyMerge.MissedCellWithPresentRowIsLeftOut.
   * - R26
     - For the hold_rising rise_constraint of dfrtp_4 at a CLK slew of 0.5 ns, the kit gives +34.3 ps at a D
       slew of 0.01 ns and -62.7 ps at 0.5 ns. A bracket of -65.7 to +134.3 ps puts the pushout boundary 3 ps
       inside its failing end. If pass-fail fails more than 3 ps lower, every failing step has captured=1 and
       the straddle rule fails the cell.
     - medium
     - The continuation widens its failing end by the width of the bracket, then to the full window, before
       the straddle rule applies.
     - Built as a widening of the continuation's window by its own width, which doubles it at most
       ``max_window_widenings`` times (to 1.6 ns below the bound) in place of one bracket's width and then the
       full window. ConstraintMeasure.TableSessionBracketsAndAgreesInBothModes widens it at a 5 ns data slew,
       where the two bounds lie 250 ps apart.
   * - R27
     - With ss_100C_1v60 added to the units of ``make lib`` on the first landing's flow, signoff's reference
       check gave a21oi_2 10.04% for rc (4,328 entries, signed -9.8%, cell_fall -14.8%) and 17.7% for plain
       (signed -17.7%). At tt_025C_1v80 the same flow gave 7.72% (signed +5.6%) and 8.42% (signed -7.5%).
       Matched by table index, the kit's ratio of ss to tt exceeds the models' by about 15% in both kinds
       (cell_fall about 29%), so the shift does not come from extraction. The A1 to Y deck of the rc netlist
       with the older models of libs.tech/ngspice gives 4.1% at tt and 3.6% at ss_100C_1v60, against 11.5% and
       11.2% with libs.tech/combined, so the kit's tables follow the older models.
     - high
     - Step 6 begins with a study of the shift (ratios, resistor temperature and other physics that applies at
       every corner). A cell that misses at ss_100C_1v60 is left out and listed with its error, and no bound
       is widened.
     - Not built yet (step 6). The study's report and ss_100C_1v60 in the CI sample are planned to show it.
   * - R28
     - For a21oi_2 rc at ss_n40C_1v62, from a clean clone of 67c40f4, the output at 0.194 pF is still 1.5% to
       2.0% of vdd from its rail when the half period (1.0 ns plus two ramps plus 40 ns/pF) ends. Four of five
       sessions fail and the corner cannot be characterised.
     - medium
     - A point whose output has not settled is rerun with its half period doubled, a fixed number of times,
       and the CT line records the window used. A point still unsettled after the last doubling fails.
     - Unit tests DeckLoadDelay.SettlesAfterOneDoubling and DeckLoadDelay.NeverSettlesFails. The batch run
       of a21oi_2 rc at ss_n40C_1v62 from e7f61ce swept to the end (28 of 922 points doubled once) and ended
       in SIGNOFF PASS, as reports/summary.md gives it.
   * - R29
     - fa_1 has two outputs. The first fa_1 sweep, on a95f150, stopped before any session ran: the deck writer found port SUM, while A to COUT was measured, neither an input nor the
       measured output nor a supply, so it could give SUM no source and no load. The plan said nothing of a
       cell's other outputs.
     - medium
     - The deck leaves every other output of the cell open, with no source and no load, and its comment line
       names them (``(none)`` for a one-output cell). An open output that is no port, the measured output or a
       side input fails.
     - Unit tests DeckLoadDelay.FullAdderOtherOutputLeftOpen and DeckLoadDelay.OpenOutputFaultsFail. The fa_1
       sweeps of the batch run in reports/summary.md use it.
   * - R30
     - A control file whose function names a pin that the netlist lacks (mux2_8 with A1 spelt A2) was caught
       only by the deck writer, whose message names a port of a deck and not the control file; a port of the
       netlist that the control file does not name was caught the same way.
     - low
     - After reading the subcircuit, ``celltiming`` compares every pin and pg_pin of the control files with the
       netlist's ports, both ways, before any deck is written; the message names the pin and the outputs whose
       function uses it.
     - Unit tests SpecCellPorts.FunctionPinTheNetlistLacksFails, SpecCellPorts.PortTheControlFileLacksFails
       and SpecCellPorts.PgPinOrRepeatedPortFails.
   * - R31
     - The unseen points of R17 need direct runs of every state. Step 2b of the order of work asks for them in
       one session per cell, but the load-delay deck holds the side levels of one state as fixed sources, and
       its measures name one related pin and one output.
     - low
     - The unseen points of a state run in one session of their own, beside its sweep and midpoint sessions,
       so the deck template is unchanged. This costs one model read (7 to 10 s) for each state beyond the first.
       A miss at an unseen point splits both intervals that hold it, the new points are swept and a new set is
       drawn (seed and round fixed), at most twice, so the final tables are never judged by a point that chose
       their grid.
     - Unit tests RefineUnseen.BoundJustInsidePassesAndJustPastSplits and
       RefineUnseen.MissAfterLastUnseenRoundIsMeasured. The CI run in reports/summary.md section 6 gives the
       cost.
   * - R32
     - Step 3 replaces the cell by an ideal capacitor and bisects it until the pin's edge is reproduced. Run as
       two decks, the cell's edge would be measured in one session and each capacitor in another, so every
       step would pay a model read. Fault 2 (the capacitor on the output) must also be caught by a figure
       that exists without a converged search (R21).
     - low
     - One deck holds two branches driven by the same ramp through the same resistance: the cell, and the
       ideal capacitor alone. Every step simulates both, and the bisection runs in the deck's ``.control``
       block. Fault 2's check runs the same deck once with the window set to the written capacitance less and
       more 2%, with no midpoint step, and fails unless the cell's 50% time lies between the capacitor's.
     - Unit tests DeckInputCap.CapPinIsTwoFemtofarads (2.00 fF by hand), the Bisection tests and the
       InputCapCharge tests. The ``faults`` check of signoff/ci_rc.toml catches the planted fault.
   * - R33
     - Step 3b holds each path's side inputs at fixed levels by case analysis, and the second estimate sums the
       stage lookups of the groups those levels select. In OpenSTA 3.1.0 a driver pin's slew is the largest
       over every arc into the pin, also arcs that the case levels disable. Arcs from the held pins are taken at
       a zero input slew, and the disabled groups of the path's own pin at the real one. In a21oi_chain4 (rc, tt,
       falling input of 0.0165 ns) u1/Y then rose with a slew of 0.1217 ns, the B1 group's, where the selected A1
       group gives 0.1106 ns, and the own lookups fell 1.9% to 4.1% short of OpenSTA at three of eight points.
     - medium
     - sta/paths.tcl disables the side pins' arcs of every stage with ``set_disable_timing``, because those
       inputs never switch. The slew that OpenSTA passes on from the path's own pin is still the largest over
       that pin pair's written groups. The own estimate takes the same rule, and its header says so. The path
       error is judged on OpenSTA's figure as it stands, so this pessimism counts against the 10% bound.
     - The own lookups agree with OpenSTA to the printed 1 fs on a21oi_chain4 (rc, tt) at all eight points.
       Unit tests in tests/unit/path_check_test.cpp work the estimate out by hand.
   * - R34
     - The ngspice deck of a path and OpenSTA must see the same circuit, but nothing tied the chained netlist to
       the Verilog and the SPEF that OpenSTA reads. A wire placed in one tool alone, a case level on a pin that
       leaves the stage unsensitised, or a stage whose sense is booked wrongly would still give two numbers to
       compare.
     - medium
     - Both tools start from one control file (tests/cases/paths/paths.toml) and one Verilog netlist. The
       chain is followed from the start port, and every side input must be held by a case level that
       sensitises its stage and selects exactly one written ``when``. OpenSTA must leave exactly that arc
       enabled, and its end arrival must equal the end pin's arrival of the edge that the stage senses give.
       The committed SPEF must be byte for byte what the wire writer gives for the control file, and the deck
       places the same ladder.
     - Unit tests in tests/unit/timed_path_test.cpp, path_sta_test.cpp and path_deck_test.cpp. Every run of
       ``celltiming paths`` checks the SPEF and the arcs.
   * - R35
     - From step 3b no accuracy gate may stand in signoff/pending, but the list was printed by a grep that
       cannot fail, and the rows sow:check/timed_paths and sow:check/constraints_direct still stood there.
     - low
     - ``celltiming pending`` prints the list for ``make pending`` and fails on a row whose key names an
       accuracy gate: signoff's ``reference`` check, or a sow:check row for the kit median, the unseen points,
       the timed paths or the constraint check. It also fails on a missing or empty list and on one without its
       header line. The constraint check moved into the row of the D setup and hold tables, with which it lands.
     - Unit tests PendingPrinter and PendingGateRows (tests/unit/pending_printer_test.cpp).
   * - R36
     - The entry-wise slowest table (the group with no ``when``) was judged at midpoints and at unseen points by
       code that no test reached: with both calls deleted in a copy, every unit test passed. Where two states'
       delays cross inside a grid cell, the bilinear value of the entry-wise maximum lies above the maximum
       there, so the slowest table can miss while every state's own table passes.
     - medium
     - No change to the judge. Tests now reach both calls with two states whose delays cross inside one cell.
     - Unit tests RefineSlowestTable.CrossingStatesSplitWhereOnlyTheSlowestMisses (the midpoint split) and
       RefineSlowestTable.CrossingStatesMissAtAnUnseenPointAfterTheLastRound (a measured miss of the slowest
       table alone), each in both orders of the states. Each fails with its call deleted in a copy.
   * - R37
     - After the last refinement round a table was marked missed where a midpoint error passed 0.8 of the
       bound, the trigger of refinement, so a table within 5% or 2 ps could be left out of the library.
     - medium
     - The trigger only decides where to split. After the last round a table is marked missed only where a
       midpoint error passes the bound itself, and the worst miss is taken over those errors. A cell within the
       bound is accepted when it is judged, so that a later unseen split never runs its midpoint again.
     - Unit tests RefineLastRound.WithinTheBoundIsWritten (0.9 and 0.999 of the bound),
       RefineLastRound.JustPastTheBoundIsMissed (1.001), RefineLastRound.UnequalErrorsInBothOrders (0.9 against
       1.001 and 1.05 against 1.2 of the bound) and RefineLastRound.CellWithinTheBoundIsNotCheckedAgain (an
       unseen split never runs the midpoint of a cell accepted after the last round again).
   * - R38
     - The decks name the netlist by its absolute path, and the cache key hashed the deck text as written, so
       the same cell in two clones at different paths gave two keys and a cache on shared storage was never
       shared between checkouts.
     - low
     - The key hashes the deck text with the checkout's root (the folder make runs in) replaced by a token,
       only where the root is a whole folder of a path. Included files are still followed as written and
       hashed by content, and the deck that ngspice runs is unchanged.
     - Unit tests CacheTest.TwoCheckoutsGiveOneKey (the load-delay deck of a21oi_2 from two clones),
       CacheTest.FlowCacheIsRootedAtTheCurrentFolder, CacheTest.OtherNetlistInTheSecondCheckoutIsAMiss,
       CacheTest.RootOnlyAsAWholeFolder and CacheTest.EmptyOrRelativeRootFails. Two clones of 6fca8a9 at
       different paths sharing one cache folder: all 18 sessions of a21oi_2 (plain, tt) in the second came
       from the first's entries.
   * - R39
     - Every constraint group of the shipped sky130A Liberty states ``violation_delay_degrade_pct : 10``. A
       spec file at another percentage gives constraints that differ from the kit's by construction, and the
       comparison with the kit cannot then tell the method from the criterion.
     - medium
     - [constraint] pushout_pct of spec/defaults.toml is 10. The cell report gives the spec's percentage
       beside each kit group's violation_delay_degrade_pct and states whether they are the same, how far
       they differ, or that the kit states none.
     - Each of the 18 shipped Liberty files of sky130_fd_sc_hd holds 479 ``violation_delay_degrade_pct``
       attributes, all 10, read with grep on 2026-12-21. Unit tests CellReport.SamePercentageAsTheKit,
       CellReport.PercentageDiffersFromTheKitInBothOrders and CellReport.KitStatesNoPercentage. The cell report of dfrtp_4 (rc) in CI ends its setup and hold
       section with that line.
   * - R41
     - The timed-path estimate passes on each stage's largest transition over the pin pair's written groups,
       but both tests made the unconditional group the largest. A copy that took the unconditional group's
       transition alone passed every path test.
     - low
     - No change to the estimate. Tests put the larger transition in either group, in either order.
     - Unit tests PathEstimate.TransitionFromTheSlowerGroupInBothOrders and
       PathEstimateConditionalSlower.OwnLookupsMatchSta (OpenSTA on a library whose conditional group is 10%
       slower). The first fails in a copy that takes the unconditional group's transition alone.
   * - R42
     - The 1% bound of the own lookups against OpenSTA had no case at its limit, and no test showed that a
       failing row fails ``celltiming paths``. With the bound set to 100, every test passed.
     - medium
     - The judging of a paths run is one function, check_path_results, which the command calls and which
       throws naming every path past either bound.
     - Unit tests PathCheck.EstimateBoundOfOnePercentOnBothSides (plus and minus 0.99% and 1.01%),
       PathCheck.RunWithEstimatePastBoundFailsNamingThePath, PathCommand.EstimatePastBoundExitsOneNamingThePath
       and PathCommand.EstimateInsideBoundExitsZero (the binary with stand-in ngspice and sta scripts). Each
       fails with the bound at 100; the last two also fail with the call removed from the command.
   * - R43
     - reports/summary.md and the comment on kEstimateBoundPct said that the 1% check catches a swapped edge
       or doubled delay tables. It compares OpenSTA's reading with the project's lookups of the same file, so
       a library written with doubled tables agrees to 2e-4%.
     - low
     - The comment and the summary say that the 1% check catches a misreading by OpenSTA or the Tcl, and that
       only the 10% bound against ngspice catches an error in the written tables. The ngspice delays of
       a21oi_chain4 (rc, tt) and the library read are recorded in tests/cases/paths/ by
       tools/record_path_arrivals.sh.
     - Unit tests PathGate.WrittenTablesPassTenPercent (worst +2.28%), PathGate.DoubledDelayTablesFailTenPercent
       (all eight delays miss), PathGate.SwappedDelayTablesFailTenPercent (seven of eight miss; input rise at
       the smaller slew and end load moves -6.6% and passes) and PathGate.RecordedDelaysAreThoseOfThePath.
   * - R44
     - ``celltiming measure input_cap``, the check of planted fault 2, had no test of its own limits: no cell
       time just inside or past either end of the capacitor window, and no missing database or pin.
     - medium
     - The window, the judge of an edge and the choice of the window's two steps are functions of their own
       (src/measure/input_cap_check.cpp), which the command calls. The database is read before the cell is
       set up, so a run before characterisation names the missing file.
     - Unit tests InputCapJudge.CellJustInsideEachEndOfTheWindowPasses, CellJustPastEachEndOfTheWindowFails,
       CellTimeBelowTheLowEndOrAboveTheHighEndFails and WindowWithItsEndsSwappedHoldsNoTime, InputCapWindow.*,
       InputCapSteps.*, InputCapDatabase.MissingDatabaseFails and MissingOrOutputPinFails, and
       InputCapCommand.SearchedCapacitancePassesAndThreeTimesItFails (the command on the kit netlist of
       a21oi_2, the only test that fails with the judge's call deleted from the command).
   * - R45
     - extract.sh, extract_rc.tcl and check_op.sh held the sky130A paths themselves, so a moved or second kit
       needed edits in three scripts while ``celltiming netlist`` read the same kit from [kit].
     - low
     - ``celltiming kit pdk_root|magicrc|mag|model_lib`` prints each path from the [kit] table and fails
       naming a missing file. The scripts take their kit paths from it, and Magic gets PDK_ROOT from the
       table. The a21oi_2 netlists of every style were byte for byte those of 4d6f99f after the change.
     - Unit tests KitFile.NokitWithoutFolderNamesIt, KitFile.NokitFolderNamesEachMissingFile,
       KitFile.MissingModelLibraryNamesIt, KitScripts.ExtractNokitNamesMissingFolder,
       KitScripts.ExtractNokitNamesMissingMagicrc, KitScripts.CheckOpNokitNamesMissingModelLibrary and
       KitScripts.NameNoKitPath.
   * - R46
     - Three halvings cannot settle a constraint table at the cold corner, and tt tables grow past the CI
       count. A quadratic through the kit's dfrtp_4 D tables leaves the chord by 21.9 to 26.5 ps on
       [0.5, 1.5] ns at tt, which settles near 7 x 7. At ss_n40C_1v60 the setup fall row runs 0.350, 1.752 and
       2.935 ns, a chord error of 281 ps, and three halvings still leave about 7.5 ps at the cell centres.
     - high
     - Each interpolation cell's centre is searched directly, bracketed around the table's value there. A
       centre that misses share_of_bound of bound_ps (0.8 of 5 ps) by e divides each of its cell's two
       intervals into ceil(sqrt(e / 4 ps)) equal parts, an interval taking the largest count that its cells
       ask, and the new entries and cells run in the next round. A cap of ``max_axis_points`` (17) an axis
       replaces a round limit, and a table whose split would pass it is a measured miss. The settled table is
       judged at one fixed-seed pair inside every cell, never a centre, against the whole 5 ps, drawn by the
       table's timing type and data edge. A first build let a table at the cap through when its centres lay
       between the trigger and the bound, and drew the pairs by the table's place among those measured. The
       setup fall table of dfrtp_4 (rc, tt) stopped at 9 points with centres at 4.69 ps, passed its pairs at
       3.13 ps, and then missed by 5.47 ps at (0.476, 0.726) ns in the CI run, which measured two tables and so
       drew other pairs. Both are gone, and the cap was raised from 9. The other
       criterion runs in full at the grid's first and last entries and at the judging pairs of the four corner
       cells. A table of a settled grid runs no centre round.
     - ConstraintRefine.SplitPartsFromTheCentreError, SplitAxisDividesEachIntervalEvenly,
       CentreErrorsSplitTheirIntervals, SplitPastTheAxisCapIsAMeasuredMiss, CentrePastTheTriggerAtTheCapIsAMiss,
       JudgingPairsFollowTheTableNotItsPlace, IntervalTakesTheLargestCountOfItsCellsInBothOrders,
       OtherCriterionAtTheCornerCellsJudgingPairs, SettledGridIsJudgedWithoutCentres,
       JudgingPairJustInsideAndJustPastTheBound, LargerJudgingMissIsNamedInBothOrders,
       JudgingPairsOnePerCellAndNoneOnARefinementPoint, EntriesStartFromTheirNeighbours and
       BilinearLookupOfAConstraintTable; Database.ConstraintTableJudgingPairPastAllowedFails.
   * - R47
     - The hold agreement rule proves nothing when pass-fail is the Liberty's criterion. With pass-fail
       searched, every failing step has captured=0 by definition, so the rule reports agreement at every
       entry, while R19's 40 ps pushout against 10 ps pass-fail goes unprinted at 7 of the 9 entries.
     - medium
     - In pass-fail mode CLK to Q is measured at the passing step and compared with the pushout limit. Within
       it the criteria agree, and past it a pushout search continues upward from that step in a window of the
       bracket's width, widened at its failing end as any window is. The difference is printed.
     - ConstraintMeasure.TableSessionBracketsAndAgreesInBothModes (ngspice on ct_flop_offset, whose
       bounds lie 5 to 250 ps apart, in both modes, with a continuation that widens at 5 ns).
   * - R51
     - A flop's stored state at the start of a transient is whatever the DC operating point gives. In the
       first probe deck of dfrtp_4 (rc, tt, 0.01 ns clock slew) the operating point left Q high, so a
       cell_fall measured from the start of the run found the fall of the storing pulse and came out at
       -3.72 ns.
     - high
     - decks/clock_q.sp runs three clock pulses a point. The first stores 0 and is not measured, the second
       captures 1 and the third 0, and each measurement counts crossings from its own clock edge (``TD``).
       The output must have settled to its rail at the end of every pulse, or the half period is doubled.
       decks/clear.sp stores 1 by a clock pulse before the clear. The deck writer refuses a measured pulse
       that stores the value already stored, since there is then no output edge.
     - Unit tests DeckClockQ.MadeUpFlopMatchesTheHandCalculation (a switch-level flop with an RC output:
       0.8 ns x ln 2 for both delays, 0.8 ns x ln 4 for both transitions), DeckClockQ.PulseStoringTheHeldValueIsRefused
       and DeckClear.OutputWithoutClearEdgeFails. signoff's ``arcs`` check of dfrtp_4 in CI.
   * - R52
     - ngspice stopped with "timestep too small" in the kit netlist of dfrtp_4 at a 1.5 ns slew and 0.5 fF, in
       the clear sweep at the end of the run and in the clock-to-Q sweeps of all three flops at the fall of the
       second clock pulse. The windows are made of round numbers, and there 2 ps steps from one corner of a
       source landed on the next corner (or on the stop time) a rounding error short of it. The session then
       fails, so no value is written, but the cell cannot be characterised.
     - medium
     - The flop decks take a step of 1.97 ps ([clock_q] max_step_ps), so that no run of whole steps lands on a
       corner, and end one to two steps past the last settle check on a whole number of steps from zero. The
       load-delay, input-capacitance and path decks keep a 2 ps step and their stop rule; no run of theirs has
       stopped this way so far.
     - Unit tests DeckClockQ.KitDfrtp4SlowClockRunsWithTheProjectStep and DeckClear.KitDfrtp4SlowResetRunsToTheEnd,
       each of which fails with the old setting or rule. The flop batch run of reports/summary.md.
   * - R53
     - The clock arc of a flop depends on the clock in every state of its data inputs, so the rule for
       combinational arcs (every sensitising state, the entry-wise slowest written with no ``when``, each
       state again with its ``when``) would write ``when`` groups such as "DE" or "!SCD&!SCE" that the kit
       does not write, and would need a clock-to-Q sweep in each state of SCD and SCE on sdfxtp_1.
     - low
     - A flop's clock arc is measured in one state, the first in which one data pin sets the stored value
       alone, with the other inputs held there, and written with no ``when``. The held levels are printed in
       the cell report as held inputs, not as a condition.
     - Unit tests SequentialArcs.* and CellModel.FlopArcsWithoutConditionsAndItsFfGroup. signoff's ``arcs``
       check compares the written delay with the slowest side state that its ``when`` allows, on dfrtp_4 in
       CI and on all three flops in the batch run.
   * - R54
     - An output's max_capacitance and max_transition were taken from the grid of its last timing group.
       A flop output has groups on two grids (the clock's and the clear's), so the limit could be the smaller.
     - low
     - The limits are the largest slew and load over every arc into the output.
     - Unit test CellModel.FlopArcsWithoutConditionsAndItsFfGroup (a clear grid smaller than the clock's).
   * - R55
     - decks/constraint.sp first read its points with ``compose``. ngspice 45 overwrote such vectors after the
       first transient and ``destroy all``, so a direct-run deck of dfrtp_4 printed the offsets 2.5, 1.78809,
       0, 0 ... ns for requested 2.5, 2.5, -0.0390625 ... ns, and the second point of a search session would
       have read other slews.
     - high
     - Both constraint decks set their lists entry by entry (``let NAME[K] = V``) with one unused entry,
       because ngspice will not index a vector of one value either. The direct-run reader compares every
       printed offset and load with the requested one, and the search's reference line must give the
       requested slews.
     - Unit test ConstraintMeasure.SecondPointAndLaterRunsKeepTheirValues (two points in one session on a
       made-up flop against a hand calculation, and four direct runs in a row), DirectRunsRead.FaultsFail.
   * - R56
     - The bisection bracket of a 4 ns window cannot be followed through the six significant digits that
       ngspice's ``echo`` prints. -0.0400390625 ns prints as -0.0400391, so a reader cannot tell a midpoint
       from a value next to it.
     - low
     - The deck bisects whole units of the window over 2^steps and prints the index and the bracket's ends as
       integers, which print exactly up to 2^19. The offset is printed beside them for the reader of the log.
       At most 19 steps are allowed.
     - Unit tests ConstraintSearchRead.WideningBracketFails, ConstraintSearchRead.OffsetOffThePlanFails,
       ConstraintPlan.StepCountAgainstMaxSteps and DeckConstraint.SearchSettingsPastTheirLimitsAreRefused.
   * - R57
     - signoff's ``faults`` check took 434 to 477 s in CI, of which about 440 s was the build of the
       fault-2 copy. Its log showed ``-j1``, because the Makefile took its job count from ``nproc``, which
       also follows OMP_NUM_THREADS and OMP_THREAD_LIMIT. Fault 2's patch changes a deck only, so that build
       made the same binary.
     - medium
     - The Makefile counts the cores with OMP_NUM_THREADS and OMP_THREAD_LIMIT unset. A fault whose patch
       changes only a deck (faults 2 and 4) runs the copy's own binary and builds nothing. Fault 1, which
       patches the C++ reader, builds build/fault.
     - A run of ``signoff run signoff/ci_rc.toml --only faults`` at f19f7d2 built the fault-1 copy with
       ``-j8`` in 101 s. The faults time of the CI runs in reports/summary.md.
   * - R58
     - With faults 1 and 4 and dfrtp_4's D point in the sample, the two-core CI run at 75e6574 took 62 min
       7 s, past the statement's 60 minutes. Of signoff's 311 s in ``faults``, the build of the fault-1 copy
       took 4 min 24 s with ``-j2``, compiling all of src/ again to change one file. The architecture's
       section 12 builds the celltiming target alone, which still compiles every source.
     - medium
     - make builds through ccache, with the cache in build/ccache and the checkout as its base folder, so
       that its keys hold paths relative to the checkout. signoff's copy carries the build folder, and with it
       the cache, so the fault's build compiles the patched file alone and links. ccache's keys also hold the
       locale variables. signoff runs in Python, which gives its commands LC_CTYPE=C.UTF-8 where no locale is
       set, as in CI. In the first CI run with the cache (at 832233a, six cores) the fault-1 copy took 108 s
       to build, and a copy of that clone, built with a locale set, found none of its 64 compilations in the
       cache. make therefore compiles with LANG=C and the other locale variables
       unset. ccache joins the Debian packages that .ci/run installs. The settled grids of step 4c are the
       next cut of CI's ngspice work.
     - A run of ``signoff run signoff/ci_rc.toml --only faults`` at ea5bca4 with the first form of this
       row's Makefile built the fault-1 copy in 7 s. With the locale fixed, a tree built by ``make
       fault-binary`` with no locale set, copied with ``cp -r``, patched with fault 1 and built again by ``make
       fault-binary`` with LC_CTYPE=C.UTF-8, found 63 of its 64 compilations in the cache and took 5.4 s. The
       CI time is that of the ccache two-core CI run in reports/summary.md.
   * - R59
     - signoff's ``reference`` judges the median of a library as a whole. In the flop batch run, sdfxtp_1 from
       the kit netlist had a median of 25.31% against the kit's tables on its own, past the 25% that plain
       netlists are held to, inside a plain library whose median of 20.54% signoff passed.
     - high
     - ``celltiming kit-median --config signoff/NAME.toml`` runs after every ``signoff run`` of ``make
       signoff``, in CI and in each batch run (``SIGNOFF_CONFIGS``). It reads the reference CSV of the same
       run and takes each cell's median of \|own - kit\| / \|kit\| over its delay and slew entries. A cell past
       the bound of its netlists (10% extracted, 25% plain, tightened by ``[limits]``) fails the run, and the
       command prints the ``present`` row that leaves it out. The kind of netlist comes from the
       configuration's ``[library]`` and must agree with the figure that report.json gives for the corner. The
       CSV is required exactly where corners.toml names a ``kit_lib`` and the corner has a ``lib``, and every
       cell of the CSV and of the library must be found in the other. sdfxtp_1 plain at tt_025C_1v80 is left
       out by its row in signoff/pending.
     - KitMedian.HandComputedMediansPerCell, KitMedianCheck.PlainBoundJustInsideAndJustPast (24.99 and
       25.01%), ExtractedBoundJustInsideAndJustPast (9.99 and 10.01%), UnequalMediansMissInEitherOrder,
       CsvMissingAtAShippedCornerFails, EmptyHeaderOnlyOrGarbledCsvFails, CsvCellThatTheLibraryLacksFails,
       LibraryCellWithoutRowsFails, CsvAtACornerWithoutKitTablesFails, ReportOfAnotherKindMissingOrGarbledFails,
       CommandExitsOneOnAMissAndNamesItsRow; the ctest make_signoff_judges_cell_medians. The flop batch run
       and the combinational batch run of the fourth review in reports/summary.md.
   * - R60
     - The plan held CI's ngspice work under 90 core-minutes. The two-core CI run of 586775b took 54 min 15 s
       with 63.0 session-minutes, so 22.75 minutes went outside ngspice, and two cores then leave about
       2 x (60 - 22.75) = 74.5 session-minutes. The pieces planned for CI (constraint tables, enable and scan
       points, three cells for mapping in both kinds, a slow corner) add some 85 more at today's rates.
     - medium
     - The ceiling is measured from the last two-core run as 2 x (60 - the minutes outside ngspice), which are
       the wall minutes less the session-minutes over two. ``make test`` stamps the wall seconds of each step
       into the log and build/reports/ci_steps.txt, and ``celltiming budget`` writes the README's table of CI
       units with their session-minutes, the minutes outside ngspice and the ceiling. A sample past the ceiling
       is marked and fails nothing. The sessions of signoff's faults run in its copy, whose run folders are
       removed, so they stay among the minutes outside ngspice. A growth past the ceiling lands with a cut that
       leaves each gate carried by a CI unit, or with a cut of the minutes outside ngspice. The first such cut
       is the build, the largest share: CLI11 is compiled once (CLI11_COMPILE) instead of in every file that
       includes it.
     - Unit tests CiBudget.CeilingOfAMadeUpRunByHand, SampleJustPastTheCeilingIsMarked and
       SampleJustUnderTheCeilingIsNotMarked (0.02 session-minutes either side), FaultsOfASignoffRunAreNotCounted,
       MissingOrGarbledStepsFail, MissingOrGarbledSignoffReportFails and
       SubcommandWritesTheTableAndFailsOnAMissingInput. The two-core CI run of 18488be in the README's section
       4.1: 37 min 19 s with 43.40 session-minutes, 15.61 minutes outside ngspice and a ceiling of 88.78
       session-minutes. Held to two cores in a clean clone, ``make binary`` took 467 s at 18488be and 290 s at
       08f3853. The two-core CI run of 3c805c5, after the cut: 31 min 40 s with 41.20 session-minutes, 11.05
       minutes outside ngspice and a ceiling of 97.90 session-minutes.
   * - R62
     - At ss_100C_1v60 every cell measured so far misses the kit median by 13 to 19 points of model shift, so
       each would carry a ``present`` row, and merge.cpp then threw "every cell is left out": a batch run of
       such a corner could not complete or say what missed.
     - medium
     - With signoff's whole-corner row ``NAME:liberty:CORNER/present`` of a configuration that writes the
       library, the merge writes nothing, removes a library left from an earlier run, exits 0 and prints each
       cell's row and the miss in its database. ``celltiming paths`` times nothing there and says why. A
       configuration that drops the corner's ``lib``, as signoff asks of a corner left out, covers the library
       of its own netlist kind (``build/netlists/{cell}.KIND.spice``, or the kit's netlist for plain). Without
       the corner row, a merge whose every cell is left out still fails, and names each cell's row.
     - LibertyMergeByConfiguration.EveryCellLeftOutWithoutCornerRowFails,
       EveryCellLeftOutWithCornerRowWritesNothingAndNamesEachRow, CornerRowOfADroppedLibFollowsTheNetlistKind;
       PathCommand.CornerRowOfTheTimedLibraryTimesNothing. No corner of a batch run or of CI is left out whole
       yet.
   * - R63
     - liberty_pending in src/liberty/pending.cpp matched the CELL/CORNER of a ``present`` row and never its
       NAME, so a row for sdfxtp_1 plain (R59) would also have dropped the rc sdfxtp_1, whose median is 4.05%.
     - high
     - A row applies only to the library that its NAME's configuration writes. The merge and ``celltiming
       paths`` read signoff/NAME.toml beside the pending file and apply a cell row where one of its
       ``[[corner]]`` ``lib`` entries names the file being written or timed. NAME ``*`` applies to every
       library, and a NAME holding ``*`` to each configuration whose file name it matches. A NAME with no
       configuration file, or whose file carries another ``name``, fails, whatever the row's corner.
     - LibertyMergeByConfiguration.EachKindKeepsWhatTheOtherKindsRowDrops (rc and plain rows in both orders),
       StarRowAppliesToEveryConfiguration, PatternNameAppliesToTheConfigurationsItMatches,
       NameWithoutConfigurationFails, ConfigurationNamedOtherThanItsFileFails;
       PathCommand.RowsApplyToTheLibraryOfTheirConfiguration (both orders), UnknownConfigurationNameFails;
       SignoffConfigurationRead.IncludedFilesAndVariablesAddUp and UndefinedVariableCycleOrBadLibFails. The
       flop batch run of the fourth review keeps sdfxtp_1 in the rc library.
   * - R64
     - [constraint] fixed the window at -1.5 to 2.5 ns with the reference run at 2.5 ns. At the slow corners the
       data slew reaches 5.0 ns, a full ramp of 8.33 ns, and the kit's ss_n40C_1v60 tables put dfrtp_4 setup
       fall at 2.935 ns and edfxtp_1 hold fall at -2.882 ns. The hold window never straddles, and the setup
       reference is taken where CLK to Q is already pushed out, so the limit is too high and the result too
       small while the direct check, sharing that reference, still passes.
     - high
     - The reference pair lies half a full data ramp beyond the window's high end and one ramp further out. It
       must agree within a tenth of pushout_pct, or it moves out by one ramp, at most ``max_reference_moves``
       times, and a reference never flat fails the point. An end that does not straddle moves out by the
       window's width, at most ``max_window_widenings`` times a search, and a new high end takes a new
       reference first. Each widening adds one bisection step at the same resolution, and the widest window must
       fit ``max_steps``. The clock's low phase never shortens below the first window's. Every try, window and
       reference offset is printed, read back against these rules, and kept in the database and the cell
       report. No kit value chooses a window.
     - ConstraintReferenceRead.ReferenceStillMovingMovesOut, ReferenceNeverFlatFails, FlatBoundJustEitherSide,
       TrySequenceFaultsFail; ConstraintSearchRead.LowEndThatPassesWidensThenStraddles,
       HighEndThatFailsWidensWithANewReference, UnequalWideningsInBothDirections,
       WindowNeverStraddlingFailsAfterTheCount, WideningFaultsFail, StepsStandOnAReferenceBeyondTheirWindow;
       ConstraintPlan.WideningDoublesTheWindowAtOneEnd, StepCountAgainstMaxSteps; ConstraintMeasure (ngspice
       on made-up flops) LowEndThatPassesWidensThenStraddles, HoldWindowWidensAtItsHighEndWithANewReference,
       ReferenceStillMovingMovesOut; Database.ConstraintPointsRoundTrip and
       ConstraintPointWindowsAndReferenceChecked; CellReport.ConstraintWindowsAndReferenceOffsets;
       DeckConstraint.LeadNeverShortensBelowTheFirstWindow, a check of the deck text. The
       slow-window run in reports/summary.md: dfrtp_4 D setup and hold fall at ss_n40C_1v62 at (0.01, 5.0) ns,
       and the tt points unchanged.
   * - R65
     - With [clock_q]'s 1.97 ps step cap and two ramps of settle, a constraint transient of dfrtp_4 (rc, tt) at
       1.5 ns slews took about 6 s, and a 3 x 3 table of searches about 15 minutes. A settled table of some 60
       entries with its judging pairs then costs about an hour a table, past the CI ceiling for one flop.
     - medium
     - Both constraint decks take their step and settle share from [constraint] (max_step_ps 9.97,
       max_step_per_slew 0.118, half_period_per_slew 1.0). Setup fall searches at (0.5, 0.5) and (1.5, 1.5) ns
       gave the same bounds as with 1.97 ps and two ramps, with CLK to Q 0.18 ps longer, in 42% of the time.
       At the shipped grids' 0.01 ns slews the share gives 1.967 ps. It was 0.12 at first, which gives exactly
       2 ps there, and ngspice stopped edfxtp_1 (plain) with "timestep too small" as R52 describes. Each reference still checks that Q settles within 1% of vdd and doubles the settle
       time where it does not. The made-up flops of the unit tests keep 1.97 ps, since their ideal switches
       give the simulator nothing that shortens its steps.
     - SpecDefaults.ConstraintAtLimitsAccepted and ConstraintPastLimitsFail; the dfrtp_4 table run of
       reports/summary.md section 12. Only the two points above were compared; no table was run both ways.
