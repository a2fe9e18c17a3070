# Results summary

## 1. Runs

The figures below come from these runs, each in a fresh clone on an 8-core machine of this project:

| run | commit, date | command | what it made |
|---|---|---|---|
| CI run | 14a90a8, 2026-12-19 | `bash .ci/run` (which calls `make test`) | a21oi_2 at tt_025C_1v80 from the rc and plain netlists, both `signoff run` verdicts |
| styles run | 14a90a8, 2026-12-19 | `make styles` after the CI run | a21oi_2 at tt_025C_1v80 from the C-only and RC-on-every-net netlists, signoff's `reference` on each |
| cold run | e7f61ce, 2026-12-20 | see section 4 | a21oi_2 at ss_n40C_1v62 from the rc netlist |
| batch run | 756e3bb, 2026-12-20 | see section 5 | a21oi_2, mux2_8 and fa_1 at tt_025C_1v80 from both netlist kinds |
| benchmark run | 756e3bb, 2026-12-20 | `tools/benchmark_load_delay.sh` | fa_1 (rc) at tt_025C_1v80 at `-j 8` and `-j 1`, in reports/benchmark.md |
| unseen CI run | 8570ef6, 2026-12-20 | `bash .ci/run` | a21oi_2 at tt_025C_1v80 in both kinds, judged at unseen points, with the histograms of section 6 |
| capacitance CI run | b681ed4, 2026-12-20 | `taskset -c 0-3 bash .ci/run` | a21oi_2 at tt_025C_1v80 in both kinds with its input capacitance and planted fault 2 |
| second batch run | b681ed4, 2026-12-20 | see section 7 | the three combinational cells at tt_025C_1v80 in both kinds, judged at unseen points, with input capacitance |
| third batch run | aa76992, 2026-12-20 | `make lib` of the three cells in both kinds (section 5) | the libraries that the path batch run times |
| path batch run | de6fdd7, 2026-12-20 | `make paths` with the third batch run's libraries, see section 8 | all five timed paths in both kinds |
| path CI run | c470ba3, 2026-12-20 | `taskset -c 0,1 bash .ci/run`, with a batch run on the other six cores | the CI sample with the timed paths, 25 min 45 s |
| flop batch run | 74c062e, 2026-12-20 | see section 9 | dfrtp_4, edfxtp_1 and sdfxtp_1 at tt_025C_1v80 from both netlist kinds |
| flop CI run | 56d6b71, 2026-12-20 | `bash .ci/run` with an empty HOME | a21oi_2 in both kinds and dfrtp_4 in rc at tt_025C_1v80, four timed paths in rc, both `signoff run` verdicts |
| recorded path run | 4d6f99f, 2026-12-20 | `make paths KINDS=rc CORNERS=tt_025C_1v80 CELLS_rc=sky130_fd_sc_hd__a21oi_2 PATHS=a21oi_chain4`, then `tools/record_path_arrivals.sh a21oi_chain4 rc tt_025C_1v80` | the ngspice delays of a21oi_chain4 (rc) and the library read, in tests/cases/paths/ (section 8) |
| flop two-core CI run | 966b17b, 2026-12-20 | `taskset -c 0,1 bash .ci/run` with an empty HOME | the same sample on two cores: 57 min 55 s, SIGNOFF PASS twice |
| repair two-core CI run | ab22bd6, 2026-12-20 | `taskset -c 0,1 bash .ci/run` with an empty HOME | the same sample after the repairs of the third review (R36 to R45): 56 min 38 s, SIGNOFF PASS twice |
| table run | b62083f, 2026-12-21 | see section 12 | the refined setup and hold tables of dfrtp_4 (rc) at tt_025C_1v80 and their settled grids |
| setup-hold batch run | 75e6574, 2026-12-21 | see section 10 | the D setup and hold of dfrtp_4, edfxtp_1 and sdfxtp_1 at one point, tt_025C_1v80, both netlist kinds, with the flops' other tables |
| setup-hold two-core CI run | 75e6574, 2026-12-21 | `taskset -c 6,7 bash .ci/run` with an empty HOME, with the setup-hold batch run on the other six cores | the CI sample with dfrtp_4's D point and faults 1, 2 and 4: 62 min 7 s, SIGNOFF PASS twice |
| ccache CI run | 586775b, 2026-12-21 | `taskset -c 0-5 bash .ci/run` with an empty HOME, beside the ccache two-core CI run | the same sample with the compiler cache of R58: 29 min 39 s, SIGNOFF PASS twice |
| ccache two-core CI run | 586775b, 2026-12-21 | `taskset -c 6,7 bash .ci/run` with an empty HOME | the same sample on two cores: 54 min 15 s, SIGNOFF PASS twice |
| setup-hold direct run | 75e6574, 2026-12-21 | `celltiming measure setup_hold` at six points after the setup-hold batch run, in its clone (section 10) | the direct-run checks of both criteria |
| fourth-review flop batch run | b3b95c4 and ba9c143, 2026-12-21 | see section 11 | the three flops at tt_025C_1v80 in both kinds, signed off with each cell's own kit median |
| fourth-review combinational batch run | b3b95c4 and dd73983, 2026-12-21 | see section 11 | a21oi_2, mux2_8 and fa_1 at tt_025C_1v80 in both kinds, signed off with each cell's own kit median |
| fourth-review two-core CI run | 3e16e03, 2026-12-21 | `taskset -c 6,7 bash .ci/run` with an empty HOME, beside the combinational batch run | the CI sample with the per-cell kit median after each `signoff run`: 35 min 56 s, SIGNOFF PASS twice |
| second fourth-review two-core CI run | e2bf82b, 2026-12-21 | `taskset -c 0,1 bash .ci/run` with an empty HOME, beside the final CI run of ca93158 on the other six cores | the same sample: 40 min 12 s, SIGNOFF PASS twice |
| slow-window run | 199626d, 2026-12-21 | `celltiming measure setup_hold` at six points of dfrtp_4 (rc) in the flop batch clone, see section 10 | the window and reference that follow the slews (R64), at ss_n40C_1v62 and at tt_025C_1v80 |
| stamped two-core CI run | 18488be, 2026-12-21 | `taskset -c 0,1 bash .ci/run` with an empty HOME, its log stamped line by line, beside other builds and ngspice runs | the CI sample: 37 min 19 s, 43.40 session-minutes, 15.61 minutes outside ngspice (README section 4.1) |
| ceiling two-core CI run | 3c805c5, 2026-12-21 | `taskset -c 0,1 bash .ci/run` with an empty HOME, on an otherwise idle machine | the same sample after the build cut of R60 and the window of R64: 31 min 40 s, 41.20 session-minutes, 11.05 minutes outside ngspice, SIGNOFF PASS twice (README section 4.1) |

## 2. Kit medians of sky130_fd_sc_hd__a21oi_2 at tt_025C_1v80

The median error of every delay and slew entry against the kit's shipped tables, from signoff's `reference`
check, is given below for each extraction style. Only the rc and plain libraries are signed off; the other two
styles are shown to give what the parasitics buy.

| extraction style | netlist | median error | bound | run |
|---|---|---|---|---|
| plain (kit SPICE, no parasitics) | CELL.plain.spice | 8.42% | 25% | CI run |
| C only (Magic, no resistance) | CELL.c.spice | 4.87% | 10% | styles run |
| RC on every net, rails included | CELL.rc_all.spice | 11.71% | 10% | styles run |
| RC on signal nets, rails and wells without resistance (the product) | CELL.rc.spice | 7.72% | 10% | CI run |

Both `signoff run signoff/ci_rc.toml` and `signoff run signoff/ci_plain.toml` ended in SIGNOFF PASS in the CI
run (liberty 8 of 8 items, logic 1 of 1, reference 1 of 1, arcs 64 of 64). RC on every net misses the 10%
median, as the design review's measurement R15 found; that style is not used for any library.

## 3. Grid refinement

The kit's 7 x 7 grid is too coarse for bilinear interpolation at the large input slews: in round 0 of the
midpoint check, the specification's bound of 5% or 2 ps was missed between grid points, mostly in cell_fall of B1. The
table below gives the midpoint check of the CI run. A grid cell is split where any table misses 0.8 of the bound
at its midpoint.

| netlist | entries checked (rounds 0, 1, 2) | past the threshold | points added | largest error of the written tables |
|---|---|---|---|---|
| rc | 864, 720, 1536 | 63, 20, 0 | index_1 +2 for A1 (9 x 7), +1 for A2 (8 x 7); B1 +5 on index_1 and +4 on index_2 (12 x 11) | A2 to Y cell_fall when A1&!B1: 170.80 ps against 177.07 ps at 0.4665 ns, 14.09 fF (0.89 of the threshold) |
| plain | 864, 960, 1664 | 86, 32, 0 | index_1 +2 for A1 and A2 (9 x 7); B1 +6 on index_1 and +4 on index_2 (13 x 11) | A1 to Y cell_fall when A2&!B1: 118.10 ps against 122.77 ps at 0.2024 ns, 14.09 fF (0.95 of the threshold) |

The CI run spent 2,135 ngspice session-seconds (64 sessions) on both netlist kinds, and 9 min 15 s of wall time
for the whole of `.ci/run`. The CI run of e7f61ce, in a fresh clone with an empty HOME, reproduced both medians
(7.72% rc and 8.42% plain) and spent 2,034 session-seconds in 64 sessions and 2,366 transients, none of which
needed a longer window.

## 4. a21oi_2 at the cold slow corner

sky130_fd_sc_hd__a21oi_2 was characterised from its rc netlist at ss_n40C_1v62, the team's own corner at
-40 C and 1.62 V, in a fresh clone of commit e7f61ce on 2026-12-20 (`make lib CORNERS=ss_n40C_1v62 KINDS=rc
JOBS=4 FRESH=--fresh`, then `signoff run signoff/batch_ss_n40C_rc.toml`). Before the load-delay window followed
the output, four of the five sessions of this sweep failed because the output at 0.194 pF had not settled when
the half period ended. The table below gives what the batch run spent and found.

| figure | value |
|---|---|
| ngspice sessions | 32 |
| transients | 922 |
| points run with the half period doubled once | 28 (at 0.1328 pF and 0.1938 pF only) |
| points doubled twice or more | 0 |
| session-seconds | 1,586 (11 min 52 s of wall time at `-j 4`, with CI running beside it) |
| midpoint check, entries past the threshold in rounds 0, 1, 2 | 95, 5, 0 |
| largest error of the written tables | B1 to Y cell_fall when !A1&A2 at 0.1515 ns, 6.74 fF: 84.69 ps against 88.17 ps (0.99 of the threshold) |
| signoff | SIGNOFF PASS (liberty 8 of 8, logic 1 of 1, arcs 64 of 64; reference not applicable, as the kit ships no table at this corner) |

## 5. The three combinational cells at tt_025C_1v80

a21oi_2, mux2_8 and fa_1 were characterised at tt_025C_1v80 from both netlist kinds in a fresh clone of commit
756e3bb on 2026-12-20 (`make lib CELLS="sky130_fd_sc_hd__a21oi_2 sky130_fd_sc_hd__mux2_8
sky130_fd_sc_hd__fa_1" CORNERS=tt_025C_1v80 KINDS="rc plain" JOBS=7 FRESH=--fresh`, then `signoff run
signoff/batch_tt_rc.toml` and `signoff run signoff/batch_tt_plain.toml`), the batch run of this section. The run
took 36 min 21 s of wall time and 197 core-minutes; the `-j 1` benchmark of reports/benchmark.md ran beside it on
the eighth core.

Both signoff runs ended in SIGNOFF PASS: liberty 16 of 16 items, logic 4 of 4, reference 1 of 1 and arcs 360 of
360 each. signoff's kit median over the three cells was 7.07% for rc (bound 10%) and 17.94% for plain (bound
25%). The table below gives each cell's median, computed from signoff's reference CSV of the same runs
(build/signoff/batch_tt_KIND/models/reference.tt_025C_1v80.csv) as the median of |own - kit| / kit over the
cell's rows; over all rows the same formula gives signoff's two figures.

| cell | rc median (entries) | plain median (entries) | sessions rc / plain | transients rc / plain | session-seconds rc / plain |
|---|---|---|---|---|---|
| a21oi_2 | 7.72% (3,064) | 8.42% (3,296) | 32 / 32 | 1,127 / 1,239 | 952 / 688 |
| mux2_8 | 6.71% (2,128) | 21.21% (2,128) | 20 / 20 | 586 / 586 | 3,084 / 1,889 |
| fa_1 | 6.77% (5,292) | 19.79% (5,916) | 36 / 60 | 1,530 / 1,810 | 2,905 / 2,312 |

No point of the run needed a longer window. mux2_8 has six side states (S non-unate, one state a sense) and fa_1
eighteen (SUM non-unate in every input); each arc is written as the entry-wise slowest of its states and each
state again with its `when` and `sdf_cond`. The midpoint check of the refinement found:

| cell, netlist | entries checked by round | past the threshold | points added | largest error of the written tables |
|---|---|---|---|---|
| mux2_8, rc | 1,152, 288 | 8, 0 | index_1 0.4665 ns for A0 and A1 | A1 to X cell_rise when A0&S at 1.0754 ns, 48.63 fF: 400.85 ps against 413.90 ps (0.79 of the threshold) |
| mux2_8, plain | 1,152, 288 | 8, 0 | index_1 0.4665 ns for A0 and A1 | A0 to X cell_rise when A1&!S at 1.0754 ns, 13.86 fF: 286.22 ps against 296.84 ps (0.89 of the threshold) |
| fa_1, rc | 3,888 | 0 | none | B to SUM fall_transition (no `when`) at 1.0754 ns, 15.89 fF: 122.94 ps against 118.28 ps (0.99 of the threshold) |
| fa_1, plain | 3,888, 720, 336 | 7, 1, 0 | index_1 0.4665 ns for B to COUT; 0.4665, 1.0754 and 1.2877 ns and index_2 6.12 fF for CIN to COUT; 1.0754 ns for CIN to SUM | B to SUM cell_rise when !A&!CIN at 1.0754 ns, 0.90 fF: 179.93 ps against 187.22 ps (0.97 of the threshold) |

a21oi_2 refined as in section 3. What the extracted parasitics buy, the plain median less the rc median, is 14.5
points for mux2_8 and 13.0 for fa_1, against 0.7 for a21oi_2.

## 6. Unseen points, regression and histograms of the CI sample

The figures of this section come from the CI run of commit 8570ef6 on 2026-12-20, in a fresh clone with an
empty HOME on all 8 cores (`bash .ci/run`). Both `signoff run` verdicts were SIGNOFF PASS, with the same kit
medians as before (7.72% rc, 8.42% plain). The run took 11 min 4 s of wall time and 51 core-minutes, with 74
ngspice sessions, 2,412 session-seconds and 3,242 transients.

After the midpoint refinement of section 3, every written table of a21oi_2 was judged at points that no
refinement used: one slew and one load drawn inside each interval of each axis (seed 1), every state run at all
pairs of them. The bound is the whole 5% or 2 ps. No point missed, so no point was added and one unseen round
ran in each kind.

| netlist | entries judged | past the bound | worst error of a written table (share of the bound) |
|---|---|---|---|
| rc | 2,120 | 0 | A2 to Y cell_fall when A1&!B1 at 0.4712 ns, 4.11 fF: 120.72 ps against 124.93 ps (0.67) |
| plain | 2,304 | 0 | A1 to Y cell_fall when A2&!B1 at 0.7808 ns, 30.90 fF: 288.32 ps against 298.79 ps (0.70) |

The load-delay regression (one line of delay against load per input_net_transition row, the fit of the Load Delay
module of the Autochar reference manual page) is printed beside each table's error. It is no model, because the
delay is not linear in load over a table's load range. At the unseen points its worst error was 25.65 times the
bound in rc and 30.93 times in plain, both on B1 to Y cell_fall when !A1&A2 in the last slew interval and the
first load interval (1.39 ns and 1.13 fF in rc, 46.32 ps against -4.98 ps; 1.31 ns and 0.97 fF in plain, 22.06 ps
against -40.36 ps), where the output crosses its 50% point before the slow input does. The slope itself was
compared with a hand calculation. The unit test RegressionHandCheck.RcInverterSlopeIsRLn2 fits 55.40 kohm
(cell_rise) and 55.45 kohm (cell_fall) on a made-up inverter whose 80 kohm output resistor gives 80 x ln 2 =
55.45 kohm.

The histogram below gives the errors against the kit's shipped tables, 100 x (own - kit) / kit, read from
signoff's reference CSVs of the same run. Its PNG is build/reports/histograms/kit_tt_025C_1v80.png.

    error bin          rc   plain
    [-30, -25)         19     193
    [-25, -20)         79     217
    [-20, -15)         95     261
    [-15, -10)        116     416
    [-10, -5)         138     622
    [-5, 0)           176     768
    [0, 5)            707     292
    [5, 10)           858     176
    [10, 15)          369      28
    [15, 20)          202       0
    [20, 25)           89       0
    [25, 30)           48       0
    below (< -30)      54     291
    above (>= 30)     114      32
    total            3064    3296

The rc tables lie mostly above the kit's and the plain ones below them. The histogram below gives the errors of
the written tables at the unseen points, (table - ngspice) / bound, from the cell databases of the same run.

    error bin         rc   plain
    [-1, -0.8)         0       0
    [-0.8, -0.6)       5       5
    [-0.6, -0.4)      38      57
    [-0.4, -0.2)     201     226
    [-0.2, 0)       1323    1471
    [0, 0.2)         485     470
    [0.2, 0.4)        44      68
    [0.4, 0.6)        24       7
    [0.6, 0.8)         0       0
    [0.8, 1)           0       0
    below (< -1)       0       0
    above (>= 1)       0       0
    total           2120    2304

The written tables lie mostly below ngspice between grid points.

## 7. Input capacitance and the second batch run

Every input pin's capacitance comes from the equivalent-capacitor search of the Autochar reference manual page
(section CHARACTERIZATION MODULES, Input Capacitance). The pin is driven through 10 kohm by a ramp of 0.1 ns with
its side inputs held where the output switches. An ideal capacitor driven the same way is bisected from 0.05 to
50 fF in 13 steps until its 50% time matches the pin's, rise and fall apart. The charge drawn over the swing,
divided by vdd, is printed beside each search and must lie within 2/3 to 3/2 of it.

The second batch run repeated the batch run of section 5 in the same clone at commit b681ed4 on 2026-12-20
(`make lib` as there, without `--fresh`). Its load-delay sweeps came from the cache of section 5's run, whose
decks were unchanged. The 76 sessions that ran were the unseen points and the input capacitance, with 4,077
session-seconds and 20 min 35 s of wall time at `-j 4`. Both `signoff run signoff/batch_tt_rc.toml` and
`signoff/batch_tt_plain.toml` ended in SIGNOFF PASS, rc with arcs 369 of 369 items (capacitance items included)
and the kit medians unchanged (7.07% rc, 17.94% plain). No unseen point missed in either kind. The worst error
of a written table at these points was 0.67 of the bound for a21oi_2, 0.60 for mux2_8 and 0.77 for fa_1 (rc),
and 0.70, 0.70 and 0.76 (plain).

The table below gives the rc netlists' capacitances of the second batch run in fF, with the kit's shipped values
of tt_025C_1v80 for comparison and the mean of the plain netlists.

| cell | pin | side state | rise_capacitance | fall_capacitance | capacitance | charge rise / fall | kit rise / fall | plain capacitance |
|---|---|---|---|---|---|---|---|---|
| a21oi_2 | A1 | A2&!B1 | 4.754 | 4.303 | 4.529 | 5.029 / 5.048 | 4.606 / 4.279 | 3.638 |
| a21oi_2 | A2 | A1&!B1 | 5.443 | 4.797 | 5.120 | 5.483 / 5.438 | 5.052 / 4.609 | 3.782 |
| a21oi_2 | B1 | !A1&!A2 | 5.041 | 4.254 | 4.647 | 5.161 / 5.148 | 4.707 / 4.119 | 3.910 |
| mux2_8 | A0 | !A1&!S | 5.443 | 4.943 | 5.193 | 5.719 / 5.132 | 5.045 / 4.490 | 3.584 |
| mux2_8 | A1 | !A0&S | 6.016 | 5.516 | 5.766 | 6.305 / 5.762 | 5.398 / 4.803 | 3.584 |
| mux2_8 | S | !A0&A1 | 8.900 | 8.010 | 8.455 | 9.042 / 8.898 | 8.197 / 7.498 | 5.562 |
| fa_1 | A | !B&CIN | 8.669 | 8.522 | 8.596 | 8.696 / 8.629 | 6.896 / 6.561 | 3.913 |
| fa_1 | B | !A&CIN | 8.443 | 8.041 | 8.242 | 8.447 / 8.310 | 6.181 / 5.872 | 3.608 |
| fa_1 | CIN | !A&B | 6.144 | 6.035 | 6.090 | 6.086 / 6.112 | 4.583 / 4.463 | 2.584 |

The rc searches of a21oi_2 and mux2_8 lie 0.6% to 14.8% above the kit's values. Those of fa_1 lie 25.7% to
36.9% above them. signoff's own charge over swing agreed with them (8.676 to 8.696 fF for fa_1 A), so the difference
lies between the extracted netlist and whatever the kit's figures were made from, which is not known here. The
plain netlists, which carry no wiring capacitance, lie 15.9% to 57.6% below the rc ones.

The capacitance CI run of b681ed4, held to four cores, passed all 343 unit tests and ended in SIGNOFF PASS for
both configurations. Its `faults` check caught planted fault 2 in 208 s: the copy's `celltiming measure
input_cap` printed "does not reproduce the pin's edge" and exited with 1. The run took 18 min 25 s of wall time
and 46 core-minutes, with 80 ngspice sessions and 1,955 session-seconds. The charge over swing catches a factor
of 2 at every pin, but it cannot tell the two edges apart: for a21oi_2 A1 the charges are 5.03 and 5.05 fF while
the searches give 4.75 and 4.30 fF. signoff/pending holds that as an unmet part.

## 8. Timed paths

Five paths of tests/cases/paths/paths.toml are timed by OpenSTA on the merged library and by ngspice on the
chained netlists of the same kind (the Magic extraction for rc, the kit's SPICE for plain). Each is entered at one port with its other inputs held, so every
stage takes one written `when` group. The report of each run names the group that OpenSTA left enabled at every
stage, and it was the one that the case levels select at all 19 stages in both kinds. The paths are listed below.

| path | cells | stages entered by | wire |
|---|---|---|---|
| a21oi_chain4 | 4 x a21oi_2 | A1, A2, B1 (A1 = A2 = 0), B1 (A1 = 1) | none |
| a21oi_wire | 3 x a21oi_2 | B1, A1, A2 | 250 ohm, 25 fF in 4 pi sections after the first stage, from the committed SPEF |
| mux2_chain4 | 4 x mux2_8 | A0, A1, S (positive), S (negative) | none |
| fa_ripple4 | 4 x fa_1 | CIN to COUT three times, then CIN to SUM | none |
| mixed_chain | a21oi_2, mux2_8, fa_1, a21oi_2 | A1, S, B to COUT, B1 | none |

Each path is run at an input slew at the middle of the first and of the last interval of its first stage's
grid, at an end load at the middle of the first and of the last interval of its last stage's grid, input rising
and falling, so 8 delays a path and 40 a kind. The table below gives the worst of the 8 delays of each path in
the path batch run. Every delay of both kinds lies within the 10% bound.

| path | kind | input | slew (ns) | end load (pF) | ngspice (ns) | OpenSTA (ns) | error |
|---|---|---|---|---|---|---|---|
| a21oi_chain4 | rc | rise | 1.2877 | 0.00088 | 0.4706 | 0.4813 | +2.28% |
| a21oi_wire | rc | rise | 0.0165 | 0.00088 | 0.2788 | 0.2670 | -4.25% |
| mux2_chain4 | rc | rise | 1.0754 | 0.59828 | 1.3406 | 1.3222 | -1.37% |
| fa_ripple4 | rc | rise | 1.0754 | 0.00090 | 1.2272 | 1.1975 | -2.42% |
| mixed_chain | rc | rise | 0.0165 | 0.08952 | 0.6883 | 0.6693 | -2.76% |
| a21oi_chain4 | plain | rise | 1.2877 | 0.00088 | 0.3158 | 0.3330 | +5.45% |
| a21oi_wire | plain | rise | 0.0165 | 0.00088 | 0.2020 | 0.1974 | -2.26% |
| mux2_chain4 | plain | rise | 1.0754 | 0.00113 | 0.7379 | 0.7282 | -1.32% |
| fa_ripple4 | plain | rise | 0.0165 | 0.00090 | 0.5840 | 0.5762 | -1.34% |
| mixed_chain | plain | rise | 1.2877 | 0.00088 | 0.4748 | 0.4838 | +1.91% |

The worst is -4.25% of ngspice in rc (a21oi_wire) and +5.45% in plain (a21oi_chain4). On the four paths without a
wire, the sum of the stages' own lookups, each stage's transition passed on, agreed with OpenSTA within 0.05% at all
64 delays of both kinds, against its bound of 1%. The own lookups and OpenSTA read the same file with the same
arithmetic, so that bound catches a misreading by OpenSTA or by the Tcl script (a wrong edge or group, a unit slip).
PathEstimateWithSta.OppositeEdgeMissesByMoreThanOnePercent and DoubledDelayTablesMissByMoreThanOnePercent show this
on a made-up library, where the own lookups take the other edge or doubled tables while OpenSTA reads the file as
written. An error in the written tables themselves is read alike by both and passes the 1% bound. Only the 10% bound
against ngspice catches it.

The eight ngspice delays of a21oi_chain4 in rc were recorded by the recorded path run, together with the library
that run read, as a test case. The own lookups of that library are within 2.28% of them. With cell_rise and cell_fall
doubled, all eight miss the 10% bound (+96% to +105%). With the two tables swapped, seven miss, and input rise at
the smaller slew and end load stays within the bound at -6.6%. The PathGate unit tests hold these results, and
either change fails the run.

The estimate passes on the largest transition over a pin pair's written groups, because OpenSTA 3.1.0 does so
even for the groups that the case levels disable (R33 of doc/design_review.rst). The path errors therefore carry
that pessimism.

The error histogram of the path batch run, in percent of the ngspice delay, is shown below. The CI run times
a21oi_chain4 and a21oi_wire alone, in both kinds, with `make paths`.

```
Error of the timed paths at tt_025C_1v80, percent of ngspice
error bin          rc   plain
[-10, -8)           0       0
[-8, -6)            0       0
[-6, -4)            1       0
[-4, -2)            5       1
[-2, 0)            20      19
[0, 2)             13      17
[2, 4)              1       2
[4, 6)              0       1
[6, 8)              0       0
[8, 10)             0       0
below (< -10)       0       0
above (>= 10)       0       0
total              40      40
```

ngspice spent 261 session-seconds on the rc paths (mux2_chain4 alone 144 s, with its end load of 0.598 pF) and
180 on the plain ones, run 8 at a time.

Two paths start at a flop and end at the D pin of a second dfrtp_4, with three a21oi_2 between. In
dfrtp_a21oi_dfrtp the clock launches u1 (CLK to Q, rising_edge), and every delay runs from CLK's 50% crossing,
with Q rising and falling. In dfrtp_clear_a21oi_dfrtp the clear launches it (RESET_B to Q, clear), and Q only
falls. OpenSTA took the arc that the launch names at u1 (Reg_Clk_to_Q or Reg_Set/Clr) with the other arc into Q
disabled. The table below gives the worst delay of each in the flop CI run (rc), where both run beside the two
a21oi_2 paths, whose worst figures were those of the table above.

| path | input | u1/Q | slew (ns) | end load (pF) | ngspice (ns) | OpenSTA (ns) | error |
|---|---|---|---|---|---|---|---|
| dfrtp_a21oi_dfrtp | rise | rise | 1.0754 | 0.08952 | 0.9784 | 0.9526 | -2.64% |
| dfrtp_clear_a21oi_dfrtp | fall | fall | 1.0754 | 0.00088 | 1.0537 | 1.0299 | -2.26% |

The own lookups agreed with OpenSTA to the printed 1 fs on both flop paths. The plain run named both flop paths
as not run, since CI writes no plain dfrtp_4.

## 9. The three flops at tt_025C_1v80

The flop batch run characterised dfrtp_4, edfxtp_1 and sdfxtp_1 from both netlist kinds in a fresh clone, with
`make -j3 lib CELLS="sky130_fd_sc_hd__dfrtp_4 sky130_fd_sc_hd__edfxtp_1 sky130_fd_sc_hd__sdfxtp_1" KINDS="rc plain"
FRESH=--fresh JOBS=2`, and then ran `signoff run signoff/batch_flops_tt_rc.toml` and
`signoff run signoff/batch_flops_tt_plain.toml`. Both ended in SIGNOFF PASS (liberty 16 of 16 items, logic 3 of
3, reference 1 of 1, arcs 38 of 38). signoff's liberty check notes that the libraries leave out every setup
and hold, which signoff/pending lists. Each cell has a rising_edge arc from CLK to Q, and dfrtp_4 also a
clear arc from RESET_B to Q with cell_fall and fall_transition only.

The median error against the kit's tables is given below per cell, from signoff's reference CSVs, with the
signed median of each table in parentheses where it stands out. signoff judges the median of each library as a
whole: 3.19% over 686 entries in rc and 20.54% over 748 entries in plain.

| cell | rc median | plain median | remark |
|---|---|---|---|
| dfrtp_4 | 2.32% | 19.26% | RESET_B fall_transition -6.0% (rc) |
| edfxtp_1 | 3.78% | 23.07% | rise_transition +16.0% (rc) |
| sdfxtp_1 | 4.05% | 25.31% | rise_transition +16.5% (rc) |

The kit netlists give a clock-to-Q delay 26% to 38% below the kit's tables, and the Magic RC netlists bring the
median delay error of every table within 3.7%, which is what the parasitics buy on a flop. Per cell, the plain median of sdfxtp_1 is 25.31%, past
the 25% that the plain library is held to as a whole, and section 11 leaves it out of the plain library. No plain
flop is in CI. In rc, the rise_transition of
edfxtp_1 and sdfxtp_1 is slower than the kit's at every entry, by 11.8% to 23.5% and 10.6% to 17.7%, while
their delays agree within 4% in the median.

No table missed the bound at a midpoint or an unseen point. Only plain dfrtp_4 needed refinement, with
RESET_B input_net_transition points at 0.4665, 1.0754 and 1.2877 ns and a total_output_net_capacitance point at 0.1124 pF. The worst error at the
unseen points, as a share of the bound of 5% or 2 ps, is given below.

| cell | rc | plain |
|---|---|---|
| dfrtp_4 | 0.42 (RESET_B fall_transition) | 0.48 (RESET_B fall_transition) |
| edfxtp_1 | 0.35 (CLK cell_fall) | 0.46 (CLK cell_rise) |
| sdfxtp_1 | 0.34 (CLK cell_fall) | 0.44 (CLK cell_fall) |

The input capacitances of the rc netlists, rise and fall in fF, are given below beside the kit's. Each pin was
searched with the clock low, the data pin storing 0 and the other inputs where D is captured.

| cell | pin | rc | kit |
|---|---|---|---|
| dfrtp_4 | CLK | 1.901 / 1.766 | 1.870 / 1.718 |
| dfrtp_4 | D | 2.218 / 2.138 | 2.006 / 1.949 |
| dfrtp_4 | RESET_B | 4.346 / 4.285 | 3.638 / 3.484 |
| edfxtp_1 | CLK | 1.888 / 1.754 | 1.841 / 1.676 |
| edfxtp_1 | D | 1.992 / 1.858 | 1.890 / 1.718 |
| edfxtp_1 | DE | 3.711 / 3.388 | 3.408 / 3.172 |
| sdfxtp_1 | CLK | 1.888 / 1.754 | 1.858 / 1.693 |
| sdfxtp_1 | D | 1.913 / 1.773 | 1.776 / 1.616 |
| sdfxtp_1 | SCD | 1.907 / 1.791 | 1.899 / 1.722 |
| sdfxtp_1 | SCE | 3.925 / 3.455 | 3.583 / 3.192 |

`celltiming sessions` counted 50 sessions, 1,678 transients and 66.5 session-minutes for the six units. dfrtp_4
took 16.1 session-minutes in rc (9 sessions) and 17.1 in plain (15 sessions, with its refinement).

In the flop CI run, signoff's `reference` gave a median of 7.19% for the rc library of a21oi_2 and dfrtp_4
(7.72% for a21oi_2 and 2.32% for dfrtp_4 alone, as in the batch run) and 8.42% for the plain library. Both
`signoff run` verdicts were SIGNOFF PASS, ci_rc with liberty 12 of 12 items, logic 2 of 2, reference 1 of 1,
arcs 82 of 82 and faults 1 of 1 (380 s). The run took 30 min 33 s on 8 cores, with 618 ctest cases. Held to two cores, the flop two-core CI run of
966b17b took 57 min 55 s, with 66.5 session-minutes of ngspice and 510 s in signoff's `faults` check, so CI then
ended 2 minutes inside the 60 of the statement of work on a 2-core machine. The repair two-core CI run of ab22bd6,
with 670 ctest cases, took 56 min 38 s. It ran 95 sessions, 3,778 transients and 62.7 session-minutes of
ngspice, and signoff's `faults` check took 434 s. Both verdicts were SIGNOFF PASS with the same medians (7.19% rc,
8.42% plain).

## 10. Setup and hold at one point

The setup-hold batch run repeated the flop batch run of section 9 in a fresh clone at commit 75e6574 on
2026-12-21, with the same `make -j3 lib ... FRESH=--fresh JOBS=2` and both `signoff run` commands, on six
cores. Both verdicts were SIGNOFF PASS. Each flop's characterisation now searches D for setup_rising and
hold_rising at the first entry of each axis of the shipped grid (related_pin_transition and
constrained_pin_transition of 0.01 ns), for both data edges, with 5 fF on Q. The table below gives both
criteria in ps, from the cell reports, beside the kit's table value at the same point. The kit's value is a
comparison at one point, not a gate; no setup or hold table is written yet.

| cell | timing_type | constraint | rc pushout | rc pass-fail | plain pushout | plain pass-fail | kit |
|---|---|---|---|---|---|---|---|
| dfrtp_4 | setup_rising | rise_constraint | 70.31 | 47.85 | 37.11 | 30.27 | 60.59 |
| dfrtp_4 | setup_rising | fall_constraint | 117.19 | 105.47 | 81.05 | 73.24 | 106.98 |
| dfrtp_4 | hold_rising | rise_constraint | -37.11 | -40.04 | -22.46 | -24.41 | -32.18 |
| dfrtp_4 | hold_rising | fall_constraint | -39.06 | -70.31 | -41.02 | -57.62 | -35.84 |
| edfxtp_1 | setup_rising | rise_constraint | 124.02 | 120.12 | 71.29 | 65.43 | 120.41 |
| edfxtp_1 | setup_rising | fall_constraint | 291.02 | 237.30 | 166.02 | 136.72 | 243.70 |
| edfxtp_1 | hold_rising | rise_constraint | -106.45 | -112.30 | -54.69 | -58.59 | -100.54 |
| edfxtp_1 | hold_rising | fall_constraint | -197.27 | -207.03 | -108.40 | -119.14 | -166.46 |
| sdfxtp_1 | setup_rising | rise_constraint | 131.84 | 96.68 | 64.45 | 57.62 | 98.44 |
| sdfxtp_1 | setup_rising | fall_constraint | 208.01 | 192.38 | 131.84 | 120.12 | 202.20 |
| sdfxtp_1 | hold_rising | rise_constraint | -81.05 | -84.96 | -42.97 | -47.85 | -68.80 |
| sdfxtp_1 | hold_rising | fall_constraint | -103.52 | -158.20 | -79.10 | -96.68 | -123.73 |

At each of the 12 points, the constraint group of the kit's tt Liberty states `violation_delay_degrade_pct :
10`, the same as the 10% of [constraint] pushout_pct, and each cell report prints that comparison (R39).

In rc, the pushout result lies above the pass-fail result at every point, by 2.9 to 54.7 ps. For edfxtp_1 and
sdfxtp_1 the pass-fail setup lies within 10 ps of the kit's value (0.3 to 9.8 ps below it), while the
pushout setup lies 3.6 to 47.3 ps above it. For dfrtp_4 the kit's setup lies between the two criteria. The
plain netlists give constraints of smaller magnitude than the kit's at every point but dfrtp_4's falling hold;
their CLK to Q lies 26% to 38% below the kit's tables (section 9). At the pass-fail result the CLK to Q
is far above the reference: on dfrtp_4 (rc) 575.9 to 712.8 ps against 377.90 and 451.45 ps, so Q takes the
captured value there only after a long delay.

Each point is one ngspice session of 29 transients: the reference run and, for each criterion, both ends of
the window and 12 halvings. The 24 sessions of the run took 34.7 to 57.3 s each, 1,113.7 session-seconds in all, with
six sessions at a time on six cores.

After the run, `celltiming measure setup_hold` ran the six points below in the same clone (the setup-hold
direct run). Their searches came from the batch run's cache, and the direct session of each, 13 transients in
25.8 to 30.2 s, ran afresh. All six passed every check: the pushout limit was 1.1000 times the CLK to Q of a
direct loaded run at the window's high end, Q captured at both results, the pushout boundary lay within one
step (0.977 ps) below the pushout result, and the scan about the pass-fail result found its boundary 0.000
steps from it.

| cell (rc) | point | pushout (ps) | CLK to Q at it, one step below, limit (ps) | pass-fail (ps) | scan boundary (ps) |
|---|---|---|---|---|---|
| dfrtp_4 | setup rise | 70.31 | 414.82, 416.27, 415.69 | 47.85 | 47.85 |
| dfrtp_4 | setup fall | 117.19 | 494.91, 499.33, 496.59 | 105.47 | 105.47 |
| dfrtp_4 | hold rise | -37.11 | 486.34, 501.46, 496.59 | -40.04 | -40.04 |
| dfrtp_4 | hold fall | -39.06 | 414.12, 415.71, 415.70 | -70.31 | -70.31 |
| edfxtp_1 | setup rise | 124.02 | 346.07, 356.99, 346.15 | 120.12 | 120.12 |
| sdfxtp_1 | hold fall | -103.52 | 331.70, 332.32, 331.72 | -158.20 | -158.20 |

In the setup-hold two-core CI run, dfrtp_4's four points (rc) gave the same values as the batch run, in 38.8 to
47.3 s a session (174.5 session-seconds). signoff's `faults` check caught faults 1, 2 and 4 in 311 s, and both
verdicts were SIGNOFF PASS with the medians of section 9 (7.19% rc, 8.42% plain). `celltiming sessions` counted
99 sessions, 3,894 transients and 71.4 session-minutes. The run took 62 min 7 s, past the statement's 60
minutes: the fault-1 copy's build alone took 4 min 24 s, compiling every source again to change one file.
make now builds through a compiler cache that signoff's copy carries (R58). In the ccache two-core CI run at
586775b the fault-1 copy's build took 7 s and the `faults` check 126 s, and the run ended in 54 min 15 s with
747 ctest cases, 99 sessions, 3,894 transients and 63.0 session-minutes (dfrtp_4's four points 31.7 to 32.3 s a
session). Both verdicts were SIGNOFF PASS with the same medians. The ccache CI run, on the other six cores at the
same time, took 29 min 39 s, with 79 s in `faults`.

The window and its reference now follow the point's slews (R64). The reference pair lies half a full data ramp
beyond the window's high end and one ramp further, an end that does not straddle moves out by the window's width,
and a new high end takes a new reference. In the slow-window run at 199626d, `celltiming measure setup_hold` ran
dfrtp_4 (rc) in the flop batch run's clone, built afresh at that commit. At tt_025C_1v80 the four points at
(0.01, 0.01) ns gave the values of the table above to the last digit, with no widening and no move. The
reference lay at 2508.3 ps, where the data ramp is 16.7 ps. At ss_n40C_1v62, D's falling edge at (0.01, 5.0) ns
has a full data ramp of 8,333.3 ps, and both points passed every direct check.

| point (rc, ss_n40C_1v62) | pushout (ps) | pass-fail (ps) | window (ps) | reference offset, CLK to Q (ps) | one ramp further (ps) | kit at ss_n40C_1v60 (ps) |
|---|---|---|---|---|---|---|
| setup fall | 2811.52 | 2796.88 | [-1500, 6500], high end widened once | 10666.7, 819.57 | 19000.0, 819.58 | 2935.34 |
| hold fall | -2079.10 | -2636.72 | [-5500, 2500], low end widened once | 6666.7, 642.40 | 15000.0, 642.42 | -2242.87 |

Neither reference moved: the pairs agreed within 0.02 ps, against the 1% that a tenth of pushout_pct allows. The
pass-fail setup boundary lies at 2796.88 ps, above the first window's high end, so a reference at 2500 ps would
not have captured at all. The setup session ran 38 transients in 192.9 s and the hold session 36 in 168.1 s,
and each direct session 13 transients in 69.4 and 69.6 s. The kit's values are of the shipped corner at 1.60 V, a
comparison and no gate: ours at 1.62 V lie 4.2% and 7.3% below them in magnitude by the pushout criterion that
the kit states.

## 11. Kit median per cell

signoff's `reference` judges the median error of a library as a whole. `celltiming kit-median` judges each
cell's own median from signoff's reference CSV of the same run (R59), and a `present` row leaves a cell out only
of the library that its configuration writes (R63). Both batch runs of this section were made again to show
the two rules on every cell characterised at tt_025C_1v80.

The fourth-review flop batch run characterised the three flops in a fresh clone of b3b95c4 (`make -j3 lib
CELLS="sky130_fd_sc_hd__dfrtp_4 sky130_fd_sc_hd__edfxtp_1 sky130_fd_sc_hd__sdfxtp_1" KINDS="rc plain"
FRESH=--fresh JOBS=1`, 20 min 24 s, 74 sessions and 51.75 session-minutes). The fourth-review combinational
batch run did the same for a21oi_2, mux2_8 and fa_1 (`make -j4 lib ... JOBS=1`, 64 min 48 s, 276 sessions and
205.75 session-minutes), beside it on the same machine. Each clone was then brought to the later commit named in
section 1, merged again by `make lib` and signed off with `make signoff SIGNOFF_CONFIGS=...` on its two
configurations. The commits in between change the merge, the rows and the checks that follow signoff, and
no deck or measurement, so the one-cell libraries of b3b95c4 were merged as they were.

The median of each cell, from kit-median, is given below with its count of delay and slew entries.

| cell | rc median (entries) | plain median (entries) | in the plain library |
|---|---|---|---|
| a21oi_2 | 7.72% (3,064) | 8.42% (3,296) | yes |
| mux2_8 | 6.71% (2,128) | 21.21% (2,128) | yes |
| fa_1 | 6.77% (5,292) | 19.79% (5,916) | yes |
| dfrtp_4 | 2.32% (294) | 19.26% (356) | yes |
| edfxtp_1 | 3.78% (196) | 23.07% (196) | yes |
| sdfxtp_1 | 4.05% (196) | 25.31% (196) | no, left out by its row |

Every figure is the one of sections 5 and 9. The combinational libraries ended in SIGNOFF PASS in both kinds,
with signoff's library medians of 7.07% (rc, 10,484 entries) and 17.94% (plain, 11,340 entries), and every cell
passed kit-median. The rc flop library ended in SIGNOFF PASS at 3.19% over 686 entries with all three flops.

With all three plain flops, as the flop batch run of section 9 wrote it, signoff's `reference` passed the plain
library at 20.54% over 748 entries, and kit-median failed sdfxtp_1 at 25.31% and printed its row. That row,
`batch_flops_tt_plain:liberty:sky130_fd_sc_hd__sdfxtp_1/tt_025C_1v80/present`, is the only one that the per-cell
rule added. With it in signoff/pending, the merge leaves sdfxtp_1 out of the plain library and keeps it in the
rc one. signoff then passed the plain library of dfrtp_4 and edfxtp_1 at 20.33% over 552 entries, and its
verdict was SIGNOFF OPEN, because its `liberty` item for sdfxtp_1 stands on the row. kit-median passed both
cells. sdfxtp_1's plain median was measured again by `signoff run --only reference` and kit-median on a
configuration of its one-cell library alone, which is not committed, and gave 25.31% again.

signoff's `reference` item names the cell furthest from the kit and that cell's median. In every run of this
section it gave the same cell and figure as kit-median to the digits that it prints (4.05% for sdfxtp_1 in rc,
23.1% for edfxtp_1 and 25.3% for sdfxtp_1 in plain, 7.72% for a21oi_2 in rc and 21.2% for mux2_8 in plain), a
second computation of kit-median's figure at one point for each kind. The hand calculation of
KitMedian.HandComputedMediansPerCell checks the median of a made-up CSV.

In the fourth-review two-core CI run, kit-median judged a21oi_2 at 7.72% and dfrtp_4 at 2.32% in rc and
a21oi_2 at 8.42% in plain, and both `signoff run` verdicts were SIGNOFF PASS, with faults 1, 2 and 4 caught
in 95 s. The run took 35 min 56 s on two cores with 776 ctest cases, 99 sessions, 3,894 transients and 43.28
session-minutes of ngspice. The second fourth-review two-core CI run, with the summary of this section
committed, took 40 min 12 s with 47.53 session-minutes, SIGNOFF PASS twice and faults caught in 77 s. The ccache
two-core CI run of section 10 spent 63.0 session-minutes on the same 99 sessions, so the ngspice time of a
session on two cores is not steady from run to run.

## 12. Setup and hold tables of dfrtp_4 (rc)

The table run characterised dfrtp_4 from its Magic RC netlist at tt_025C_1v80 with commit b62083f on
2026-12-21 (`build/cmake/celltiming -c sky130_fd_sc_hd__dfrtp_4 --corner tt_025C_1v80 --kind rc -j 6` on a build
folder of its own, with dfrtp_4's control file less its settled constraint grids). Each D table started from
the shipped 3 x 3 grid and was refined by its centre errors until every centre lay within 4 ps, with at most
17 points an axis. Its grids are the settled grids of spec/cells/sky130_fd_sc_hd__dfrtp_4.toml
(`celltiming settle`). The table below comes from its database.

| table | grid | centre rounds | points added | centres (worst error, ps) | judging pairs | worst judging error (ps) | kit entries | median of abs(own - kit) (ps) |
|---|---|---|---|---|---|---|---|---|
| setup_rising rise_constraint | 7 x 9 | 3 | 10 | 68 (11.72) | 48 | 2.34 | 9 | 12.5 |
| setup_rising fall_constraint | 14 x 7 | 4 | 15 | 122 (13.28) | 78 | 2.34 | 9 | 33.1 |
| hold_rising rise_constraint | 8 x 9 | 3 | 11 | 76 (7.81) | 56 | 1.56 | 9 | 12.7 |
| hold_rising fall_constraint | 7 x 7 | 4 | 8 | 56 (6.25) | 36 | 3.12 | 9 | 24.4 |

Every table passed the 5 ps gate at its judging pairs. The centre errors did not fall with the square of the
step, because the returned bounds lie on a 0.78 or 0.98 ps grid, and the last centres that asked for a split
missed by 4.69 ps, six units of 0.78 ps. Both intervals of such a cell are split, so the clock axis of the
setup fall table grew to 14 points for a bend along constrained_pin_transition. An earlier run (e8f87b0) that
let a table stop at 9 points with centres between the trigger and the bound passed its judging pairs at 3.13 ps,
and then missed by 5.47 ps at other pairs in a CI run (R46). The kit column compares the nine entries that the
kit's grid holds and is no gate. The other criterion at the first and last entries gave the bounds below (ps).

| table | first entry, pushout | first entry, pass-fail | last entry, pushout | last entry, pass-fail |
|---|---|---|---|---|
| setup_rising rise_constraint | 70.31 | 47.66 | 146.09 | 128.12 |
| setup_rising fall_constraint | 117.19 | 105.47 | 488.48 | 476.76 |
| hold_rising rise_constraint | -37.11 | -40.23 | -116.02 | -119.14 |
| hold_rising fall_constraint | -39.06 | -71.09 | -372.46 | -418.55 |

At every hold entry the failing step of the pushout search still captured (Q right but late), so each of the
70 other entries of hold_rising rise_constraint and 47 of hold_rising fall_constraint continued the pass-fail
search. The pushout bound lay above the pass-fail bound by 1.56 to 8.59 ps (median 3.13 ps) on the rising
data edge and by 25.00 to 88.48 ps (median 34.37 ps) on the falling one. No hold entry agreed within the step.

The searches spent 118.6 session-minutes in all (23.0 on setup_rising rise_constraint, 36.9 on fall_constraint,
34.0 on hold_rising rise_constraint and 24.7 on fall_constraint), refinement rounds included, on a machine
shared with other runs.

The batch runs of the other flops and kinds (commit 36a0223 for edfxtp_1, 9cdfa46 for dfrtp_4 and sdfxtp_1 plain, `make -j3
lib ... JOBS=2` in clones of their own on six cores) refined every table the same way. Every table below
passed the 5 ps gate. The last column gives, at the hold entries other than the first and last, how many
continued the pass-fail search and how far the pushout bound lay above the pass-fail one (ps).

| cell | kind | table | grid | judging pairs | worst judging error (ps) | median of abs(own - kit) (ps) | hold agreement |
|---|---|---|---|---|---|---|---|
| dfrtp_4 | plain | setup_rising rise_constraint | 10 x 10 | 81 | 2.34 | 53.7 | - |
| dfrtp_4 | plain | setup_rising fall_constraint | 7 x 9 | 48 | 2.34 | 35.1 | - |
| dfrtp_4 | plain | hold_rising rise_constraint | 9 x 9 | 64 | 2.34 | 40.7 | 79 continued, 0.78 to 7.81 |
| dfrtp_4 | plain | hold_rising fall_constraint | 6 x 13 | 60 | 3.13 | 45.7 | 76 continued, 13.28 to 50.20 |
| edfxtp_1 | rc | setup_rising rise_constraint | 6 x 9 | 40 | 3.13 | 9.8 | - |
| edfxtp_1 | rc | setup_rising fall_constraint | 9 x 10 | 72 | 3.13 | 99.5 | - |
| edfxtp_1 | rc | hold_rising rise_constraint | 6 x 17 | 80 | 2.34 | 12.9 | 100 continued, 3.12 to 14.26 |
| edfxtp_1 | rc | hold_rising fall_constraint | 8 x 7 | 42 | 3.13 | 72.5 | 54 continued, 4.69 to 17.38 |
| edfxtp_1 | plain | setup_rising rise_constraint | 10 x 12 | 99 | 2.34 | 64.1 | - |
| edfxtp_1 | plain | setup_rising fall_constraint | 9 x 14 | 104 | 2.34 | 69.5 | - |
| edfxtp_1 | plain | hold_rising rise_constraint | 9 x 8 | 56 | 3.13 | 64.1 | 70 continued, 1.56 to 13.28 |
| edfxtp_1 | plain | hold_rising fall_constraint | 8 x 7 | 42 | 4.69 | 58.1 | 54 continued, 5.47 to 22.07 |
| sdfxtp_1 | plain | setup_rising rise_constraint | 10 x 10 | 81 | 1.56 | 36.8 | - |
| sdfxtp_1 | plain | setup_rising fall_constraint | 9 x 11 | 80 | 3.12 | 58.7 | - |
| sdfxtp_1 | plain | hold_rising rise_constraint | 9 x 7 | 48 | 3.13 | 47.3 | 61 continued, 1.56 to 16.41 |
| sdfxtp_1 | plain | hold_rising fall_constraint | 11 x 8 | 70 | 3.13 | 50.1 | 86 continued, 8.59 to 43.16 |

The plain tables lie 35 to 70 ps from the kit's in median, and edfxtp_1's falling-edge rc tables 72 and 100 ps,
against 10 to 33 ps for dfrtp_4 and the rising edges in rc. Nothing here judges against the kit, so this is
a figure to follow up, not a miss. sdfxtp_1 plain stays out of the plain library by its present row (its
delay median, section 11), though its tables passed. The tables of sdfxtp_1 (rc) were still running when this
summary was written, and signoff has not been run on the flop batch libraries with their tables.

## 13. Liberty sample

liberty/sky130_fd_sc_hd__a21oi_2.rc.tt_025C_1v80.lib is the one-cell library of the third batch run, with the
input capacitances of section 7, and liberty/sky130_fd_sc_hd__dfrtp_4.rc.tt_025C_1v80.lib that of the two-core CI
run of 3e0485e, with the setup_rising and hold_rising tables of D's falling edge, each copied as `make sample`
copies it; the first lines of each name the command and commit that wrote it.

## 14. Not reported yet

The constraint tables of edfxtp_1 and sdfxtp_1, and those of dfrtp_4 from the plain netlist, are characterised by
a batch run that had not finished when this summary was written. signoff/pending lists them with every other
unmet part of the statement of work.
