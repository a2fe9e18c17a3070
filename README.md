# ironclad_celltiming

`celltiming` is a C++17 cell characteriser for the sky130_fd_sc_hd standard cells. It re-extracts each cell's
layout with Magic 8.3 (resistance and coupling capacitance), measures the netlist with ngspice 45 by the methods
of the Autochar reference manual page (section CHARACTERIZATION MODULES), and writes Liberty that OpenSTA and
Yosys read. Every number in a written library comes from the project's own ngspice runs on the kit's device
models (libs.tech/combined/sky130.lib.spice); the shipped Liberty is read only for its header, its index grids
and, for comparison, its tables.

## 1. Set-up and use

Two commands do everything on a fresh machine, from the repository root:

| command | what it does |
|---|---|
| `./setup.sh` | installs the Debian packages, builds, extracts the six mission cells and characterises the embedded default, sky130_fd_sc_hd__a21oi_2 at tt_025C_1v80, from both netlist kinds, into build/lib/KIND/tt_025C_1v80.lib |
| `make test` | unit tests, the CI sample characterised afresh, the project's own checks with the timed paths, the ngspice work spent, the list of unmet figures, `signoff run` on both CI configurations with each cell's own kit median judged after it, the error histograms, and the wall time of each step with the CI budget |

`.ci/run` installs what the tests use and calls `make test`. After signoff, `make histograms` writes text and PNG
histograms of the CI sample's errors against the kit's tables (from signoff's reference CSVs of the same run),
at the unseen points (from the cell databases) and on the timed paths into build/reports/histograms/. Other cells, corners and kinds are
selected with `make lib CELLS="..." CORNERS="..." KINDS="rc plain"`; each cell needs its control file in
spec/cells/. `CELLS_rc` and `CELLS_plain` give one kind a cell list of its own, as the CI sample does. `make styles` characterises a21oi_2 from the C-only and the RC-on-every-net extractions and runs
signoff's `reference` on each, for the comparison of extraction styles in reports/summary.md; `make sample`
copies the Liberty samples of a21oi_2 and dfrtp_4 (rc, tt_025C_1v80) into liberty/, after a run that wrote them.

## 2. Tools

The project needs these tools of the machine, none of which it installs:

| tool | use |
|---|---|
| Magic 8.3 | extraction (extract/extract_rc.tcl with the kit's sky130A.magicrc) |
| ngspice 45 | every measurement, one session a sweep |
| OpenSTA (`sta`) | the read check of every written Liberty (sta/check_read.sh) and the timed paths (sta/paths.tcl) |
| Yosys | mapping with the written library (not built yet, see signoff/pending) |
| `signoff` | the project's sign-off: `signoff run signoff/ci_rc.toml` and `signoff/ci_plain.toml` |
| the sky130A kit under `$PDK_ROOT` | layouts, SPICE, LEF, shipped Liberty and device models, read in place |

Only a `signoff run` whose last line is SIGNOFF PASS is signed off. SIGNOFF OPEN means that every failed item
stands in signoff/pending. `make pending` prints that list through `celltiming pending`, which fails when a row
names an accuracy gate (the kit median, the unseen points, the timed paths or the constraint check), because a
model that misses a gate is left out of the library by its `present` row instead.

The Debian packages are g++, cmake, libeigen3-dev, libgtest-dev, libtomlplusplus-dev, libcli11-dev, libfmt-dev,
nlohmann-json3-dev and libxxhash-dev, gnuplot-nox for the error plots (the console build of gnuplot), and
ccache, the compiler cache through which make builds, so that a [[fault]] copy compiles only what its patch
changes.

## 3. Flow

The flow runs as follows for one cell at one corner and one netlist kind:

1. `extract/extract.sh CELL rc` runs Magic on the kit's .mag and writes build/netlists/CELL.rc.spice. Signal
   nets get resistance and every coupling capacitance is kept; the rails and wells (VPWR, VGND, VPB, VNB) keep
   their capacitance but get no resistance, because in a row they are fed by the power grid. The kit's
   layout, its magicrc and its model library are found from the [kit] table of the control files
   (spec/defaults.toml unless others follow the style), as `celltiming kit` prints them, so the binary is
   built first.
2. `celltiming netlist -c CELL spec/defaults.toml` cuts the cell's subcircuit from the kit's SPICE into
   CELL.plain.spice, compares the port orders of the two netlists and every transistor's model, W, L and
   multiplier, and checks the area from the layout's FIXED_BBOX against the kit LEF's SIZE. The kit's files are
   found from the [kit] table of the control files.
3. `celltiming -c CELL --corner C --kind K spec/defaults.toml spec/cells/CELL.toml` reads the control files in
   order, compares their pins and pg_pins with the netlist's ports, takes the header (units, thresholds, slew
   derate) and the index grids from the shipped Liberty of the corner that gives the grid (corners.toml),
   enumerates the timing arcs from each output's `function`, and runs one ngspice session per sensitising side
   state (decks/load_delay.sp), with the cell's other outputs left open. A point whose output has not settled
   to within 1% of vdd by the end of a half period is run again in the same session with the half period
   doubled, at most three times (max_window_doublings), and fails after that; the CT line records the window
   used. Each grid cell's midpoint is then run directly; where the bilinear value of a table misses it by more
   than 0.8 of the specification's 5% or 2 ps, the cell's input_net_transition interval is halved and the new
   row is swept, from the second round on the load interval too. That share of 0.8 only decides where to
   split. After the third round the tables are written as swept, and they are marked missed in the database,
   with the worst error, only where a midpoint error passes the whole 5% or 2 ps.
   A pin pair whose control file holds a `[[settled_delay_grid]]` of the run's corner and kind (corner, kind,
   related_pin, the output `pin`, index_1 in ns and index_2 in pF) starts from that grid instead. Its midpoints
   were run when it settled, so round 0 sweeps it and runs none of them, and step 4 judges it as any other
   pair and may still split it. Note that step 4 draws its points from the grid and the seed alone, so on an
   unchanged settled grid they are the points that judged the run that settled it. The grid must hold the shipped grid's first and last point on both axes, and
   every index needs at least two positive, strictly increasing points. The database (`settled_grids`) and the
   report name the pairs that started from a settled grid. `[[settled_constraint_grid]]` entries (pin,
   related_pin, timing_type, constraint, index_1 of related_pin_transition and index_2 of
   constrained_pin_transition) are read and checked the same way and are not used yet.
4. The tables are then judged at unseen points, which no refinement used. Each interval of each axis of a pin
   pair gets one slew or load drawn from its middle 80% with a fixed seed ([refine] unseen_seed). Every state
   is run at all pairs of these values. Every written table, the conditional ones and the entry-wise slowest,
   must come within the whole 5% or 2 ps of ngspice there, by the same bilinear lookup as OpenSTA. A miss
   splits both intervals that hold the point. The new points are swept and a new set is drawn, at most twice
   (max_unseen_rounds). A miss after that is a measured miss, as above. The report gives each written table's
   worst error at these points and the error of the load-delay regression beside it. The regression fits
   delay = d0 + R x load to every input_net_transition row of every written cell_rise and cell_fall table, and
   the report gives d0, R, R^2 and every residual. It is reported only and is never written as a model.
   Each input pin's capacitance is then found by the equivalent-capacitor search of decks/input_cap.sp. The
   pin is driven through 10 kohm by a 0.1 ns ramp with its side inputs held where the output switches, and an
   ideal capacitor driven the same way is bisected in the same session until its 50% time matches the pin's.
   The search runs from 0.05 to 50 fF to 0.01 fF, rise and fall apart ([input_cap]). `rise_capacitance` and
   `fall_capacitance` are written, with `capacitance` their mean. The charge drawn over the swing, divided by
   vdd, must lie within 2/3 to 3/2 of each search.
   The results go to build/db/K/C/CELL.json, the one-cell library build/lib/K/C/CELL.lib and the report
   build/reports/K/C/CELL.rpt.
5. A flop's control file adds an `[ff]` table (clocked_on, next_state and, where the flop has one, clear),
   written as Liberty's `ff ("IQ","IQ_N")` group, and marks its clock pin `clock = true`. Its arcs come from
   the ff group: a rising_edge arc from the clock (timing_sense non_unate, all four tables) and a clear arc
   from each pin of the clear (dfrtp_4's RESET_B: positive_unate, cell_fall and fall_transition). The data
   pin is the first pin of next_state that sets the stored value alone, and the other inputs are held where
   it does so (DE at 1 on edfxtp_1, SCD and SCE at 0 on sdfxtp_1, RESET_B at 1). decks/clock_q.sp sweeps the
   clock slew and the load with three clock pulses a point: the first stores 0, the second captures 1 and the
   third 0. The data pin moves while the clock is low, a half period from either clock edge, and every
   measurement counts crossings from its own clock edge, because the DC operating point leaves the stored
   state undefined. decks/clear.sp stores 1 by a clock pulse and then asserts the clear with the swept slew.
   Both decks take their window and step from [clock_q] of spec/defaults.toml and check that the output has
   settled at the end of every pulse, doubling the half period as the load-delay deck does. The midpoint and
   unseen-point checks and the regression are those of the combinational tables. An input capacitance of a
   flop is searched with the clock low, the data pin storing 0 and the other inputs held as above, so that
   the stored value never changes.
6. On a flop, the data pin that the rising_edge arc stores from (D on all three flops) gets setup_rising and
   hold_rising tables for both data edges, with rise_constraint and fall_constraint on index_1
   related_pin_transition and index_2 constrained_pin_transition. Each table starts from its settled grid in
   the control file (`[[settled_constraint_grid]]` of the corner and kind) or else from the shipped grid of
   the grid corner (vio_3_3_1). decks/constraint.sp runs one session a table. Clock pulse 0 stores the
   opposite of the value to be captured, with the other inputs held where D is captured. The offset runs from
   the data edge's 50% crossing to the clock's for setup, and from the clock's to the data edge's for hold, so
   a larger offset always passes. Every point first takes a reference pair of runs, which gives the CLK to Q
   at the Q load of [constraint] and the pushout limit above it. The pair lies half a full data ramp beyond
   the window's high end and one ramp further out. It must agree within a tenth of pushout_pct, or it moves
   out by one ramp, at most max_reference_moves times, and a point whose reference is never flat fails.

   A search runs both ends of its window and then halves the bracket to the resolution. A table entry is
   searched first in a bracket of bracket_half_ps either side of its neighbour's result (the entry above it,
   or before it in the first row), because the kit's tables move about half as much along
   related_pin_transition. A bracket whose ends do not straddle the boundary gives way to the full window.
   There, and in any other window, the end that fails to straddle (the low end where both pass, the high end
   where both fail) moves out by the window's width, at most max_window_widenings times, and a new high end
   takes a new reference beyond it. A search whose window still does not straddle fails. Every step decides
   capture by the level of Q at the settle time, and measures CLK to Q only where Q took the captured value.
   A step passes the pushout search when its CLK to Q stays within the limit, and the pass-fail search when Q
   is captured. The Liberty takes the criterion that liberty_criterion names. The other criterion runs in full
   at the grid's first and last entries and at the judging pairs of the four corner cells. At every other hold entry the hold
   agreement decides. With pushout in the Liberty, a failing last step that still captured (Q right but late)
   continues the pass-fail search below that offset in a window of the bracket's width, and a failing step
   that did not capture means the two criteria agree within the step. With pass-fail in the Liberty, a CLK to
   Q past the limit at the passing offset continues a pushout search above it.

   A table that did not start from a settled grid is refined. The centre of each interpolation cell is
   searched in a bracket around the table's value there. A centre that misses the table by more than
   share_of_bound of bound_ps, by e, divides both intervals of its cell into ceil(sqrt(e / 4 ps)) equal
   parts, each interval by the largest count that its cells ask, and the new entries and cells run in the
   next round. No axis grows past max_axis_points, and a table whose split would pass it is a measured miss.
   Each table is then judged at one fixed-seed pair inside every interpolation cell, never a centre, against
   bound_ps, the specification's 5 ps against direct searches. The draw follows the table's timing type and
   data edge, so a table meets the same pairs whichever tables are measured with it. A table that misses there, or at the cap, is not written, and the database
   and the merge treat the cell as a measured miss, so a `present` row must name it. The database and the
   cell report hold every entry with both criteria where run, the windows and reference offsets, each round's
   centres, the judging pairs, the points added and the kit's value where its grid holds the entry. The
   spec's percentage is printed beside the kit's violation_delay_degrade_pct. `celltiming settle` writes the
   final grid of each table into the control file with the delay grids.

   The [constraint] table of spec/defaults.toml sets the search as follows.

   | key | value | meaning |
   |---|---|---|
   | window_low_ns, window_high_ns | -1.5, 2.5 | first window of offsets searched |
   | resolution_ps | 1.0 | final bracket width at most (12 halvings to 0.977 ps in the first window) |
   | max_steps | 16 | a plan whose widest window needs more halvings fails |
   | max_window_widenings | 3 | times a search's window may widen by its own width (32 ns and 15 halvings at most) |
   | max_reference_moves | 4 | times a reference pair may move out by one data ramp |
   | pushout_pct | 10 | CLK to Q may exceed the reference by this much, as the kit's violation_delay_degrade_pct |
   | liberty_criterion | pushout | the criterion that the Liberty takes |
   | q_load_pf | 0.005 | ideal capacitor on Q in every constraint run |
   | scan_steps | 4 | direct runs either side of a pass-fail result in `celltiming measure setup_hold` |
   | bracket_half_ps | 100 | a search from a neighbour's result runs this far either side (8 halvings) |
   | bound_ps, share_of_bound | 5, 0.8 | the bound against direct searches, and the share of it that splits a cell |
   | max_axis_points | 17 | largest count of points on a refined axis |
   | judging_seed, other_judging_points | 1, 4 | seed of the judging pairs, and how many run the other criterion |
   | max_step_ps, max_step_per_slew, half_period_per_slew | 9.97, 0.118, 1.0 | transient step (a share of the shortest ramp, capped) and settle share of both constraint decks, in place of [clock_q]'s |

   `celltiming measure setup_hold -c CELL --pin D --type setup|hold --edge rise|fall --clock-slew NS
   --data-slew NS --corner C --kind K spec/defaults.toml spec/cells/CELL.toml` runs both searches of one point
   and checks them with decks/constraint_direct.sp, a second deck of direct runs at given offsets. It prints
   both results, the reference CLK to Q and the CLK to Q at each result, and fails unless the pushout limit is
   1.1 times the CLK to Q of a direct loaded run at the reference offset (within 0.5%), the direct run at each
   result captures, the pushout boundary lies within one resolution step below the pushout result, and a scan
   of offsets one step apart about the pass-fail result finds the same boundary within one step.
7. `celltiming merge` (called by make) checks that the one-cell headers agree and writes build/lib/K/C.lib,
   leaving out any cell that a `NAME:liberty:CELL/CORNER/present` row of signoff/pending names. It reads each
   cell's database (`--db build/db/K/C`) and fails where a missed cell has no such row. A row applies only to
   the library that its configuration writes: signoff/NAME.toml must exist beside the pending file, and one of
   its `[[corner]]` `lib` entries must name the file being merged. A row of ci_plain so never leaves out an rc
   cell. NAME `*` applies to every library, and a NAME holding `*` to each configuration whose file name it
   matches. A merge whose every cell is left out fails, unless the configuration's whole-corner row
   `NAME:liberty:CORNER/present` leaves out the corner. The merge then writes nothing, removes the library of
   an earlier run, prints each cell's row and the miss in its database, and exits 0. A configuration that drops
   the corner's `lib`, as signoff asks of a corner left out, covers the library of its netlist kind
   (`build/netlists/{cell}.K.spice`, or the kit's SPICE for plain).

8. `celltiming paths --kind K --corner C spec/defaults.toml` (`make paths`) times whole paths through the
   merged library. Each path of tests/cases/paths/paths.toml is a small Verilog netlist entered at one port,
   with every other input port held at a level that selects one written `when` group per stage. OpenSTA reads
   the library, the netlist and, for a path with a routed wire, its SPEF, sets the case levels, disables the
   held pins' arcs and reports the arrival at every stage (sta/paths.tcl). ngspice runs the same chain of
   extracted subcircuits of kind K with the same wire ladder in one session per path (decks/path.sp). Both
   are run at an input slew in the first and in the last interval of the first stage's grid and at an end load
   in the first and the last interval of the last stage's, input rising and falling. Every path delay (input
   50% to end 50%) must lie within 10% of ngspice. On a path without a wire, the sum of the stages' own
   bilinear lookups, each stage's transition passed on, must agree with OpenSTA within 1%. A path through a
   cell that a `present` row leaves out goes with it, and the report names it. The report and a CSV of every
   delay go to build/reports/paths/K/C/. `--write-spef` writes the SPEF of each path's wires, which is
   committed beside the netlist, and every run checks that the committed file is still what the writer gives.
   A path may also start at a flop and end at a flop's data pin (`to = "u5/D"`). With `launch = "clock"` the
   path enters at the clock port and takes the rising_edge arc, and `data` names the launching flop's data
   port, which decks/clock_path.sp drives with the three pulses of the clock-to-Q deck, so Q rises and falls
   from CLK rising. With `launch = "clear"`, decks/clear_path.sp stores 1 by a pulse on the `clock` port and
   then asserts the clear, so Q falls only. sta/flop_paths.tcl defines a clock on the clock port with
   propagated latency, enables OpenSTA's clear arcs (`sta_preset_clear_arcs_enabled`), disables the other arc
   into Q, and checks that the launching arc sees the input slew. The extra end load is placed on the last net
   beside the capturing flop's D pin, and the own lookups add that pin's capacitance. A path through a cell
   that has no database of the kind and corner (`--db`) is named in the report as not run; a cell that has
   one but is missing from the library, with no `present` row, fails the run.
9. `celltiming kit-median --config signoff/NAME.toml spec/defaults.toml` judges each cell's own median error
   against the kit's tables after `signoff run` of the same configuration, because signoff's `reference`
   judges only the median of a library as a whole. It reads signoff's reference CSV of that run
   (build/signoff/NAME/models/reference.CORNER.csv) and takes the median of |own - kit| / |kit| over each
   cell's cell_rise, cell_fall, rise_transition and fall_transition entries. A cell past the bound of its
   netlists, 10% for extracted netlists (a `[library]` netlist in the configuration) and 25% for the kit's, fails
   the run, and the command prints the `present` row that leaves the cell out of that library until it passes.
   The CSV must exist exactly where corners.toml names a `kit_lib` and the configuration's corner has a `lib`,
   every cell of the CSV must be in the library and every cell of the library in the CSV, and report.json
   must judge the corner's netlists as the same kind. `make signoff` runs it after each configuration's
   `signoff run`, for the configurations of `SIGNOFF_CONFIGS` (CI's two by default).
10. `celltiming sessions` (`make sessions`) reads every run folder under build/run and prints the sessions,
   transients and session-minutes per cell, kind and corner and in total. Each session writes its wall
   seconds into its folder, and a transient is one "Doing analysis" line of its ngspice.log. A cache hit runs
   no ngspice and leaves no folder, so it is not counted. `make test` runs it after the timed paths, so CI
   prints the ngspice work that it spent.
11. `celltiming budget` (`make budget`) writes the CI table of section 4.1 from the step timings of a
   `make test` run, its run folders and signoff's report of each configuration. `make test` runs it last.
12. `celltiming settle --db build/db/K/C/CELL.json spec/cells/CELL.toml` writes the final grids of a database
   without a measured miss into the cell's control file as its settled delay grids and, for a flop, its
   settled constraint grids of kind K at corner C. It replaces only the block that an earlier settle of the
   same kind and corner wrote, headed by a comment line that names the database file and its commit, and reads
   the file back before it replaces it.

Each combinational arc is written as the entry-wise slowest of its side states with no `when`, and each side
state again as a conditional timing group with `when` and `sdf_cond`. A flop's held inputs are no condition of
its arcs, so its rising_edge and clear groups carry no `when`. Sessions of one cell run in parallel (`-j N`, default the
core count); results are cached in build/cache under a hash of the deck (with the checkout's root replaced, so two
clones share entries), every file it reaches through `.lib` and `.include`, the .spiceinit and the ngspice
version. `--fresh` ignores the cache.

## 4. What CI characterises

CI extracts all six mission cells and checks their netlists. It characterises sky130_fd_sc_hd__a21oi_2 at
tt_025C_1v80 from both netlist kinds and sky130_fd_sc_hd__dfrtp_4 at tt_025C_1v80 from the Magic RC netlist
(`CI_CELLS_rc` and `CI_CELLS_plain` of the Makefile). It times four paths in rc: a21oi_chain4 and a21oi_wire
through a21oi_2 alone, and dfrtp_a21oi_dfrtp and dfrtp_clear_a21oi_dfrtp from dfrtp_4's clock and clear through
three a21oi_2 to a second dfrtp_4's D pin. Every table of the sample starts from its settled grid in the
control files, so CI runs no midpoint or centre round unless an unseen point misses. dfrtp_4's
characterisation includes the setup_rising and hold_rising tables of its falling data edge
(`CI_CONSTRAINT_TABLES`), each judged at its judging pairs against 5 ps. That is the cut of the architecture's
section 12 (one data edge in CI). The four tables of the table run (reports/summary.md section 12) spent 118.6
session-minutes with their refinement rounds, and the two falling-edge tables on their settled grids spent
29.3 of the 52.94 session-minutes of the two-core CI run of section 4.1. At the same rates a search, the
rising-edge tables (63 and 72 entries, 48 and 56 judging pairs) would add about 30, some 83 of the 91.24
session-minutes that the run leaves, or about 56 minutes of wall time on two cores against the statement's 60
and the plan's 45.
The rising-edge tables are characterised and judged by the batch runs. The plain kind times the first two
paths and names the flop paths as not run, because CI writes no plain dfrtp_4. The other cells are characterised at tt_025C_1v80 in both kinds only
by batch runs:

    make lib CELLS="sky130_fd_sc_hd__a21oi_2 sky130_fd_sc_hd__mux2_8 sky130_fd_sc_hd__fa_1" KINDS="rc plain" FRESH=--fresh
    make signoff SIGNOFF_CONFIGS="signoff/batch_tt_rc.toml signoff/batch_tt_plain.toml"
    make paths CELLS="sky130_fd_sc_hd__a21oi_2 sky130_fd_sc_hd__mux2_8 sky130_fd_sc_hd__fa_1" KINDS="rc plain" PATHS=

    make -j3 lib CELLS="sky130_fd_sc_hd__dfrtp_4 sky130_fd_sc_hd__edfxtp_1 sky130_fd_sc_hd__sdfxtp_1" KINDS="rc plain" FRESH=--fresh JOBS=2
    make signoff SIGNOFF_CONFIGS="signoff/batch_flops_tt_rc.toml signoff/batch_flops_tt_plain.toml"

`make signoff` runs `signoff run` and then `celltiming kit-median` on each configuration. The plain flop
library leaves out sdfxtp_1, whose own median is past 25% (signoff/pending), and the rc one keeps it.

The CI sample is held to the ngspice ceiling of the architecture's section 12, which is measured from a
two-core run (R60) and given with the sample in section 4.1. `make sessions` prints what a run spent,
which was 52.94 session-minutes in the two-core CI run of 3e0485e (section 4.1). mux2_8 stays out of CI,
because its rc sweep alone spent 51 session-minutes in the batch run of reports/summary.md section 5. edfxtp_1 and sdfxtp_1 stay out of it; their
D tables run in the flop batch run. Held to two cores (`taskset -c 0,1`), a fresh
clone ran `.ci/run` in 25 min 45 s at c470ba3 (the path CI run, with a batch run on the other six cores) and
in 56 min 38 s at ab22bd6 (the repair two-core CI run). With dfrtp_4's D point and faults 1 and 4 added, it
took 62 min 7 s at 75e6574 (the setup-hold two-core CI run), of which the fault-1 copy's build took 4 min 24 s.
That build is the cut that the architecture's section 12 asks for when a flop's constraints join the sample:
make builds through a compiler cache that signoff's copy carries, so the copy compiles only the patched file
(R58), and the sample keeps both data edges of dfrtp_4's point. With it, two cores ran `.ci/run` in 54 min 15 s
at 586775b (the ccache two-core CI run), with 7 s for the fault-1 build, and in 35 min 56 s at 3e16e03 (the
fourth-review two-core CI run), which spent 43.28 session-minutes on the same 99 sessions against 63.0 before. The control files now hold the
settled grids of the batch runs below (item 12 of section 3). Run afresh on two cores at 590157f with `make lib
CELLS=sky130_fd_sc_hd__a21oi_2 KINDS="rc plain" JOBS=2 FRESH=--fresh`, a21oi_2 took 13 sessions in each kind
and 9.14 (rc) and 7.63 (plain) session-minutes, against 40 sessions and 16.46 and 13.37 session-minutes from
the shipped grids at fd07371. Both runs wrote the same tables, and the unseen points passed in one round
without a split. The machine ran other people's ngspice sessions during both, so the minutes carry that
load. Held to four cores, b681ed4 (the capacitance CI run) took 18 min
25 s, of which signoff's `faults` check took 208 s. a21oi_2 at the team's cold slow corner ss_n40C_1v62 (rc) is
another batch run: `make lib CORNERS=ss_n40C_1v62 KINDS=rc` and then `make signoff
SIGNOFF_CONFIGS=signoff/batch_ss_n40C_rc.toml`, where the kit ships no table, so no kit median is judged. The remaining corners are not characterised yet; they stand in signoff/pending
with every other part of the statement of work not yet built.

`tools/benchmark_load_delay.sh CELL KIND CORNER JOBS...` characterises one cell afresh once for each JOBS value
and prints its sessions, transients, core and wall seconds and the share of core time spent reading the model
library; reports/benchmark.md gives its figures for fa_1. It is a benchmark and gates nothing.

Three planted faults stand in signoff/ci_rc.toml as [[fault]] entries, each a patch under tests/faults/ whose
first lines say that it is a deliberate test bug. Each is caught by a `celltiming measure` check at one point,
on a figure that exists whether or not a search converges.

| fault | patch | what it breaks | check | caught on |
|---|---|---|---|---|
| 1 | bisection_two_halvings.patch | the step reader returns the failing bound after two halvings | `measure setup_hold` on dfrtp_4, D setup, rising data | the captured level of a direct run at the returned offset |
| 2 | cap_on_output.patch | the equivalent capacitor moves onto the cell's output | `measure input_cap` on a21oi_2, pin A1 | the pin's 50% time against ideal capacitors at the written value less and more 2% |
| 4 | pushout_unloaded_reference.patch | the reference run of the pushout criterion has no load on Q | `measure setup_hold` on dfrtp_4, D hold, falling data | the pushout limit over the CLK to Q of a direct loaded run, 1.1 within 0.5% |

Faults 2 and 4 change a deck only, so the copy's own binary runs them. Fault 1 changes the C++ reader, so its
entry builds with `make fault-binary`, which configures build/fault by relative paths and builds the
celltiming target alone, because signoff's copy of the project carries a CMake cache that points back at this
tree. The copy also carries the compiler cache of build/ccache, whose keys hold paths relative to the checkout,
so the fault's build compiles the patched file alone and links. On the clean project, where build/fault is not
built, that command runs the project's own binary.

### 4.1 The CI budget

A run's minutes outside ngspice are its wall minutes less its session-minutes shared over its cores, and the
ngspice ceiling is the session-minutes that would fill the rest of the statement's 60 minutes. On two cores
it is 2 x (60 - the minutes outside ngspice). `make test` stamps the wall seconds of each of its steps into the
log and into build/reports/ci_steps.txt (tools/ci_step.sh, with the package install timed from the start of
`.ci/run`), and ends with `make budget`. There `celltiming budget` reads the stamps, the run folders that
`make sessions` counts and signoff's report of each configuration, and writes the table below to
build/reports/ci_budget.md. A sample past the ceiling is marked PAST THE CEILING and fails nothing, because
CI is planned by count and never judged by a timed test. A missing or unreadable input fails the command.
The sessions of signoff's planted faults run in signoff's own copy of the project, whose run folders are
removed after the check, so they are not counted and their minutes stay among those outside ngspice.

The table below comes from the two-core CI run of 3e0485e (`taskset -c 0,1 bash .ci/run` in a clean clone
with an empty HOME, 40 min 51 s, 885 ctest cases, SIGNOFF PASS twice), as its `make budget` wrote it, while
batch runs used the other six cores. It is renewed from a two-core run whenever the sample grows.

| unit | kind | corner | sessions | session-minutes | budget |
|---|---|---|---|---|---|
| sky130_fd_sc_hd__a21oi_2 | plain | tt_025C_1v80 | 13 | 4.74 | |
| sky130_fd_sc_hd__a21oi_2 | rc | tt_025C_1v80 | 13 | 9.44 | |
| sky130_fd_sc_hd__dfrtp_4 | rc | tt_025C_1v80 | 11 | 35.31 | |
| paths | plain | tt_025C_1v80 | 2 | 0.38 | |
| paths | rc | tt_025C_1v80 | 4 | 3.07 | |
| faults of ci_rc | - | - | not found | not counted | run folders not kept by signoff, 80 s in its faults check |
| sample | | | 43 | 52.94 | within the ceiling |
| outside ngspice | | | | 14.38 | 40.85 wall less 52.94 / 2 |
| ceiling | | | | 91.24 | 2 x (60 - 14.38) |

The settled grids took a21oi_2 from 40 sessions a kind to 13, and its two units from 26.54 to 14.18
session-minutes against the run of 3c805c5. dfrtp_4's unit holds its two falling-edge D tables in four
sessions: the 98 entries of setup_rising fall_constraint took 644.7 s and its 78 judging pairs 335.4 s, and
the 49 entries of hold_rising fall_constraint took 610.5 s and its 36 pairs 168.0 s. The steps took the wall
minutes below, beside those of the run of 3c805c5 and of the two-core CI run of 18488be (the same command,
37 min 19 s), whose log was stamped line by line before the build was cut.

| step | wall minutes at 18488be | wall minutes at 3c805c5 | wall minutes at 3e0485e |
|---|---|---|---|
| tools/install_packages.sh | 0.00 | 0.00 | 0.00 |
| build (`make binary`) | 7.50 | 3.98 | 6.21 |
| ctest | 2.06 | 1.28 | 1.78 |
| netlists (Magic) | 0.07 | 0.06 | 0.08 |
| lib | 23.42 | 22.56 | 29.14 |
| check | 0.02 | 0.02 | 0.02 |
| paths | 2.46 | 2.11 | 2.10 |
| sessions and pending | 0.02 | 0.02 | 0.02 |
| signoff | 1.75 | 1.61 | 1.48 |
| histograms | 0.01 | 0.01 | 0.01 |
| total | 37.31 | 31.65 | 40.85 |
| outside ngspice | 15.61 | 11.05 | 14.38 |
| ceiling (session-minutes) | 88.78 | 97.90 | 91.24 |

The build was the largest share outside ngspice. Every file that included CLI/CLI.hpp compiled CLI11's
functions again, about 4 s each at -O3, and test_support.h brings CLI11 into every test file. Every target now
builds with CLI11_COMPILE, and src/core/cli11_compiled.cpp compiles those functions once (R60). Held to two
cores (`taskset -c 2,3`, a clean clone, an empty HOME), `make binary` took 467 s at 18488be and 290 s at
08f3853, the commit that made the cut. The run of 18488be shared the machine with other builds and ngspice
runs on the other six cores, and the run of 3c805c5 did not, so part of the difference in ctest and lib is
that load.

## 5. Layout

The repository is laid out as follows:

| folder | contents |
|---|---|
| spec/ | control files: defaults.toml and cells/CELL.toml |
| extract/ | Magic extraction script and its wrapper |
| decks/ | SPICE deck templates |
| src/ | the C++ sources, one module a file |
| sta/ | Tcl for OpenSTA |
| signoff/ | signoff configurations and the pending list |
| tests/ | unit tests, cases written here (with the timed paths in tests/cases/paths/), fixtures from elsewhere |
| reports/ | summary.md with the committed results, benchmark.md with the cost of one sweep |
| liberty/ | a small Liberty sample |
| tools/ | the Debian package installer, the step timer of `make test` and the load-delay benchmark |
| doc/ | design_review.rst, the table of design-review findings |
