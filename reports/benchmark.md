# Benchmark of one load-delay sweep

sky130_fd_sc_hd__fa_1 was characterised afresh from its rc netlist at tt_025C_1v80 by
`tools/benchmark_load_delay.sh sky130_fd_sc_hd__fa_1 rc tt_025C_1v80 8` and then by the same command with `1`,
both in a fresh clone of commit 756e3bb on 2026-12-20, on an 8-core machine of this project. This is a benchmark,
not a test: nothing gates on these figures.

| figure | `-j 8` | `-j 1` |
|---|---|---|
| ngspice sessions | 36 | 36 |
| transients (one a point, plus window doublings: none) | 1,530 | 1,530 |
| session-seconds (sum of the sessions' wall times) | 2,932.1 | 2,618.6 |
| core-seconds (user + system of celltiming and every ngspice) | 2,928.5 | 2,614.2 |
| wall seconds | 474.7 | 2,619.5 |
| core-seconds of one model-library read (median of 3) | 9.45 | 6.35 |
| share of core time spent reading the model library | 11.6% | 8.7% |

The 36 sessions are the 18 side states of fa_1 (6 for COUT, 12 for SUM) and their 18 round-0 midpoint
sessions; no grid cell missed, so no refinement round ran. At `-j 8` the sweep ran 5.5 times faster than at
`-j 1` and spent 12% more core time.

How each figure was taken:

- Sessions and session-seconds come from celltiming's own `session NAME S s: ok` lines; no session failed and
  none came from the cache (`--fresh`).
- Transients are the CT lines of every session's ngspice.log, each plus its `window_doublings`.
- Core and wall seconds are from `/usr/bin/time` over the whole command.
- The model-library read is one ngspice run of the first session's deck with its `.control` block cut down to
  `quit`, so that ngspice reads the model library, the netlist and the sources and stops. It was timed three
  times after the sweep, and the median was taken. The share is sessions x that time / core-seconds.

Conditions of the two runs:

- The `-j 8` run had the machine to itself.
- The `-j 1` run shared the machine. For its first 36 of 44 minutes the batch run of reports/summary.md section 5
  ran beside it at `-j 7`. For its last 5 minutes it was held to one core (`taskset`) while a CI run used two
  others.
- The two read times differ by a third although the deck is the same. Three reads a run are too few to tell
  the cause apart.
