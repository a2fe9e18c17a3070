# Design review findings and where the project answers them

## 1. Findings

The design review of the architecture (revision 1) left fifteen findings, R1 to R15. The table below gives, for
each, the test or run in this project that shows the fix, or the step of the architecture's order of work that
will build it. A finding whose fix is not built yet also stands in signoff/pending.

| id | finding | shown by |
|---|---|---|
| R1 | a pushout step with no capture fails the whole cell | not built: the constraint step reader and its unit test come with D setup and hold (step 4b) |
| R2 | two DE tables of edfxtp_1 have no CLK to Q to push out | not built: the pass-fail criterion with a glitch bound comes with DE constraints (step 4d) |
| R3 | enable and scan-select constraints at one stored level only | not built: both stored levels come with DE and SCE constraints (step 4d) |
| R4 | area from the bounding box is 22% to 32% high | unit tests NetlistArea.A21oi2MagAgreesWithLef and NetlistArea.MissionCellsMagAgreesWithLef (FIXED_BBOX against LEF SIZE); `celltiming netlist` fails a cell whose areas differ (NetlistPrepare.AreaJustPastToleranceFails); both signoff configurations name the kit LEF for the `liberty` area item |
| R5 | a bare cell group, or header and cells joined by cat, is no readable Liberty | every file is a one-cell library; `make check` runs sta/check_read.sh on every one-cell and merged library; merge unit tests (LibertyMerge) |
| R6 | planted faults are never compiled in signoff's copy | not built: the first [[fault]] with its build in build/fault comes with the bisection (step 4b) |
| R7 | plain and extracted runs write the same per-cell files | KIND in every path (build/db/KIND, build/lib/KIND, build/run/KIND); CI characterises a21oi_2 in both kinds and reports both medians (reports/summary.md) |
| R8 | the cache survives a change to the model library | unit test CacheTest.EditTwoLevelsDeepIsAMiss: an edit to a file included two levels deep is a miss; the key also covers the .spiceinit and the ngspice version line (CacheTest.SimulatorVersionLine) |
| R9 | a cell that misses can't be left out | unit test LibertyMerge.PresentRowRemovesExactlyThatCell: a `liberty:CELL/CORNER/present` row removes exactly that cell; LibertyMerge.CornerRowWritesNothing for a whole corner |
| R10 | one cell at one corner runs on one core and grows in memory | one session per side state and per refinement block, run in parallel by `-j` (unit test SessionRunner.OneFailureDoesNotStopTheOthers); `destroy all` after each transient (decks/load_delay.sp); the CI log prints a line as each session ends. Peak memory, measured with /usr/bin/time on two sessions of the a21oi_2 rc run at commit 14a90a8: 84 MB after 14 transients and 105 MB after 49, about 0.6 MB a transient against the review's 9 MB without `destroy all`, so it is not quite flat |
| R11 | the CI sample needs about 5 core-hours | not built: the cuts of the constraint searches come with the 3x3 constraint tables (step 4c) |
| R12 | each fault re-characterises whole cells | not built: `celltiming measure` for one point comes with the first fault (step 4b) |
| R13 | the full library fits no step | the full library is a batch run outside CI; this step characterises the CI sample only, and reports/summary.md names the run of each figure |
| R14 | steps of the order of work exceed three hours | the order of work is split into steps 2a, 2b and 4a to 4d; this project's issues follow it |
| R15 | Magic RC on every net misses the kit median | extract/extract_rc.tcl gives the rails no resistance; reports/summary.md gives the kit median of each extraction style (plain, C only, RC on all nets, RC on signal nets) for a21oi_2 at tt_025C_1v80 |
