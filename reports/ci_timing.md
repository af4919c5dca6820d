# CI stage timings on 2 cores

Measured 2026-12-16 on a clean clone (`git clone` of main at 1059d36/9064c00, `CI=true taskset -c 0,1
bash .ci/run`), so `make test` ran with `make -j2` on two cores of this 8-core machine.
Figures are wall seconds from build/test_timing.md of that run.

| stage | seconds (2 cores) | note |
|---|---|---|
| tools | 13.2 | |
| bad-input | 38.7 | |
| cells | 1218.6 | inflated: for its first ~18 min an earlier test run (not stopped in time) shared the same two cores; the same stage took 177.4 s on 6 cores (taskset -c 2-7), about 530 s on 2 by CPU |
| check-lef | 3.3 | |
| damage | 488.7 | 28 cells x (spacing, contact, lefpin) |
| check-lib | 602.5 | both corners characterised again, 27 released cells |
| check-arcs | 98.0 | |
| sta-check | 3.5 | |
| damage-liberty | 5.6 | |
| check-verilog | 3.6 | |
| verify | 177.1 | |
| damage-logic | 163.2 | |
| block | see below | failed in 4.6 s in this run: ORFS's Makefile inherited the `make -j` jobserver and stopped on `2_1_floorplan.sdc` (fixed in blocks/flow.tcl: the ORFS call runs without MAKEFLAGS) |

Total of the run: 2820.5 s (47 min), with the inflated cells stage and without the block.
With the cells stage at its 2-core estimate (530 s) and the block (measured separately, below)
the whole run is the sum in the last line of this file.

Block, after the fix, each on a clean clone: `taskset -c 0,1 tclsh tests/run.tcl block` PASS in
225.3 s (2 cores); `taskset -c 2-7` PASS in 165.9 s (6 cores).

Sum on 2 cores: 2820.5 s + 225.3 s = 3045.8 s (50.8 min) as measured (cells stage inflated);
about 2357 s (39 min) with the cells stage at its CPU estimate. Under the 60-minute budget in both.
The slowest stages are cells, check-lib and damage; each is parallel inside (make -j).
