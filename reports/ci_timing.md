# CI stage timings on 2 cores

Measured 2026-12-16 14:30-15:35 on a clean clone of main at 2f79a16 (`git clone`, then
`CI=true taskset -c 0,1 bash .ci/run`), so `make test` ran with `make -j2` on two cores of this
8-core machine. Other work ran on cores 2-7 meanwhile. Figures are wall seconds from
build/test_timing.md of that run: 16 passed, 0 failed.

| stage | result | seconds (2 cores) |
|---|---|---|
| tools | PASS | 2.3 |
| bad-input | PASS | 9.1 |
| cells | PASS | 182.9 |
| check-lef | PASS | 2.3 |
| damage | PASS | 192.5 |
| check-lib | PASS | 458.4 |
| check-arcs | PASS | 78.1 |
| sta-check | PASS | 2.2 |
| leak-check | PASS | 62.3 |
| damage-leak | PASS | 4.8 |
| damage-liberty | PASS | 79.3 |
| check-verilog | PASS | 2.4 |
| verify | PASS | 61.4 |
| damage-logic | PASS | 215.4 |
| block | PASS | 72.1 |
| ro-check | PASS | 608.9 |

Total: 2034.1 s (33.9 min), within the 60-minute budget. The slowest stages are ro-check
(twelve rings routed and simulated at tt and ss), check-lib (both corners characterised
again), damage-logic and damage. Each of them is parallel inside (make -j).

The commit after it (the second we_tspcff_1 redraw) changes one cell that is still held; that
cell is built, damaged and proved in the cells, damage, verify and damage-logic stages as
before. The earlier measurement (1059d36, 50.8 min with an inflated cells stage) is
superseded.
