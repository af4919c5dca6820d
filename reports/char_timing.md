# Characterisation wall time

Command measured: `make -j2 lib` from scratch (build/char removed, cells already extracted),
2026-12-16 03:59-05:25 UTC; the per-cell figures are the `char:` lines that tcl/char/char.tcl
prints.  `make char-timing` (tcl/char/timing.tcl) repeats the measurement at -j2 and -j8.

The machine was shared: 8 cores with other helpers' jobs running throughout; the 1-minute
load average was 12 to 27 during the run (22 at the start), so each of the two make jobs had
well under one core.  These numbers are an upper bound, not the cost on an idle machine.

| what | wall / job time |
|---|---|
| `make -j2 lib`, both corners, 27 cells | 5192 s (86.5 min) wall, stopped by the we_tgff_1 ss failure (below) |
| 26 combinational + tie cells, tt, sum of job times | 2767 s |
| 26 combinational + tie cells, ss, sum of job times | 2041 s |
| largest combinational job | we_oai211_2 tt, 353 s |
| we_tgff_1 tt (flip-flop: 7x7 clock-to-Q, 4 setup/hold 3x3 bisections, 2x3 pulse widths) | 1913 s |

- Target (under 15 minutes on 2 cores): **not met** here.  The flip-flop dominates: one
  flip-flop job took as long as all combinational cells of a corner together.
- The ss run of we_tgff_1 failed in that run: the kit's ss constraint index reaches 5 ns of
  data slew, and the setup/hold bisection brackets did not scale with the data ramp
  ("setup fall cs 0.01 ns ds 5 ns: fails even at 1.2 ns").  The brackets now scale with the
  ramps (tcl/char/measure.tcl); the flip-flop runs were restarted after that change.
- -j8: not measured.  The helpers sharing this machine are limited to two heavy jobs each.
