# CI stage timings on 2 cores

Written by `make ci-timing` (tests/ci_timing.sh): `.ci/run` on a clean clone of 61adb03
with `taskset -c 0,1` on this 8-core machine, started 2026-12-16 19:35 UTC;
1-minute load average 1.94 at the start and 1.85 at the end (other work may share the machine).
Whole run, set-up included: 1848 s (31 min), exit status 0;
the test runner's verdict: 18 passed, 0 failed

| stage | result | seconds | what it proves |
|---|---|---|---|
| tools | PASS | 1.7 | the tools and PDK_ROOT are there |
| bad-input | PASS | 26.3 | bad input to every target exits non-zero with a message, build/ untouched |
| cells | PASS | 166.0 | every cell: Magic full DRC + KLayout deck in both harnesses, LVS, count, XOR, LEF pins, template |
| check-lef | PASS | 1.9 | committed lef/ equal to the regenerated abstracts |
| damage | PASS | 173.4 | every damaged copy caught (spacing, contact, LEF pin, a kit cell's own layout, the template's nwell edge) on every cell it fits |
| damage-count | PASS | 1.4 | the flip-flops' device counts (17: 8 p, 9 n, 5 clocked; 24: 12 clocked) checked on every build; a device removed or a clock gate moved to D is caught |
| check-lib | PASS | 408.6 | lib/weldry__tt_025C_1v80.lib and ss_100C_1v60.lib equal a fresh characterisation of every present cell |
| check-arcs | PASS | 68.3 | one arc per cell re-simulated in its own deck within 10% of the interpolated Liberty table, tt and ss |
| sta-check | PASS | 1.6 | OpenSTA reads both Liberty files with no warning |
| leak-check | PASS | 41.8 | every cell leaks less than its pfet_01v8 variant in every state, tt and ss, or equal by physics (said so) |
| damage-leak | PASS | 3.1 | pull-ups made pfet_01v8 in we_inv_1 and we_nand2_1, and a failing verdict in a result file: caught by make leak / leak-check |
| damage-liberty | PASS | 61.3 | per corner and cell with an arc, a Liberty copy with one delay table of the checked arc halved (cell_rise tt, cell_fall ss) is caught by check-arcs naming that table; reports/damage_liberty.md |
| check-verilog | PASS | 1.5 | verilog/weldry.v compiles in Icarus and equals its regeneration |
| verify | PASS | 38.7 | ngspice on every extracted netlist (with parasitics) matches the Verilog model at tt and ss |
| damage-logic | PASS | 158.9 | on every cell it fits: two inputs whose swap changes the function swapped, an inner series node cut (the tspcff slave-to-master node); each caught by LVS and by simulation; reports/damage_logic.md |
| block | PASS | 42.6 | every row cell routed by ORFS in one block: Magic drc(full) 0, KLayout deck 0, netgen LVS match, STA tt/ss without violations |
| sr-check | PASS | 236.2 | the 32-bit we_tspcff_1 register in both modes routed by ORFS and signed off, its LFSR pattern shifted bit for bit in ngspice on the extraction (1x32 tt 100%, 4x8 ss 12.5%) |
| ro-check | PASS | 410.7 | bad ring arguments refused; every gate's N=31 ring clean (router, Magic, KLayout, LVS) and within 10% of 2N Liberty stage delays at tt and ss; reports/rings.md |

Total: 1844.0 s
