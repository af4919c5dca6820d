# Weldry

A small SKY130 standard-cell library with its own shuttle test structures: hand-placed Magic
cells on the sky130_fd_sc_hd 2.72 um template (pfet_01v8_hvt pull-ups, nfet_01v8 pull-downs),
a 17-device true-single-phase flip-flop beside a 24-device transmission-gate flip-flop, the
complex gates around them at x1 and x2, and per-state leakage in per-corner Liberty.
The user's request is in `../shared/reference/request.md`.

## Two commands (fresh machine)

    make setup && make all     # build every cell: GDS, LEF, extracted SPICE with parasitics, DRC, LVS, reports
    make setup && make test    # every check and every damaged copy; ends with "N passed, N failed"

`make setup` installs what a fresh machine lacks (Debian's `tcllib` for Tcl's json package).
The tools (magic 8.3, netgen, klayout, ngspice 45, openroad, sta, yosys, iverilog) and the kit
(`PDK_ROOT`, default /opt/pdk, with sky130A) are expected on the machine.

## What users type

    make cell C=we_aoi21_1        # .mag to extracted SPICE, LEF, GDS in build/we_aoi21_1/
    make cells                    # every cell (use -j)

Inside Magic (`magic -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc`):

    source tcl/weldry.tcl
    we::views we_nand3_1

`we::views` and `make cell` are one implementation: the make target runs the same proc in batch
Magic through `tcl/batch.tcl`.

## Make targets

| target | what it does |
|---|---|
| `make cell C=CELL` | build/CELL/: CELL.gds, CELL.lef, CELL.pex.spice (R and C parasitics), CELL.spice (LVS netlist), CELL.png, report.txt; exits non-zero if a check fails (the outputs then go to build/CELL.failed/) |
| `make cells` | every cell whose layout and schematic are committed |
| `make check-lef` | committed lef/CELL.lef equal to the regenerated ones |
| `make update-lef` | copy regenerated abstracts into lef/ |
| `make damage` | damaged copies made by tests/damage.tcl, each must be caught; reports/damage.md |
| `make report-cells` | reports/cells.md: area, sites and devices beside the kit's nearest cell, build time |
| `make models` | build/models/CORNER.spice: the kit's model deck as direct includes (fast loading) |
| `make test` | every stage below, timed |
| `make ro G=GATE N=N` | build/ro/GATE_N/: an enabled ring oscillator of GATE (see Ring oscillators) |
| `make ro-check` | every gate's ring at N=31 and we_inv_1 at N=11, 31, 101, simulated at tt and ss against the Liberty; reports/rings.md |

A cell's build runs, on every build: Magic DRC in the full style and the kit's KLayout deck
(`sky130A_mr.drc` with feol, beol, offgrid) on the cell between two kit tap cells and on an
abutment array (four mirrored rows, the cell next to itself and every other Weldry cell, kit
taps at the ends); netgen LVS against the hand-written `schematics/CELL.spice` (verdict from
netgen's JSON and report, since netgen exits 0 on failure); the device count (total, p, n and
devices gated by the clock); a KLayout XOR of diff, tap, poly, licon, li1, mcon and met1 against
every kit cell of the same width; the LEF pin check (each pin rectangle on its labelled shape);
the template check (`docs/template.md`).

## What CI checks (`make test`, `.ci/run`)

`tests/run.tcl` runs each stage as a make target (parallel inside with `make -j`, `JOBS=N` to
set it), prints PASS/FAIL and the wall time per stage, writes build/test_timing.md and ends
with `N passed, N failed`. Run one stage alone with `tclsh tests/run.tcl STAGE` or its make
target.

| stage | make target | what it proves |
|---|---|---|
| tools | `make tools` | every tool on PATH, PDK_ROOT holds sky130A |
| bad-input | `make bad-input` | bad input exits non-zero naming the fault, build/ untouched |
| cells | `make cells` | every cell rebuilt from source through every check of `make cell` |
| check-lef | `make check-lef` | committed lef/ equal to the regenerated abstracts |
| damage | `make damage` | on every cell: a met1 spacing cut below the rule (both DRCs fail), the only poly contact of a gate removed (LVS fails), a LEF pin moved off its shape (the pin check fails); reports/damage.md counts caught of made |
| check-verilog | `make check-verilog` | verilog/weldry.v compiles in Icarus and equals its regeneration |
| verify | `make verify` | ngspice on each extracted netlist with parasitics matches the Verilog model at tt and ss (every input combination; 96 random clocks for flip-flops; tie cells: DC, 10 uA load, within 5% of the rail) |
| damage-logic | `make damage-logic` | aoi21 A1/B1 labels swapped, and the inner node of the nand3 nfet stack cut: each caught by LVS and by simulation |
| sizing | `make sizing` | the sizing rule of reports/sizing.md on every gate |

Not in CI yet (see the open issues): the Liberty checks (`check-lib`, `check-arcs`,
`sta-check`, `damage-liberty`) until lib/ is committed; `ro-check` and `make block`, which
read the Liberty; `array-check`; the shift register (`make sr`, `make sr-sim`), whose P&R and
simulations take longer than CI's budget allows and are run by hand.

Timing of each stage: build/test_timing.md after a run; measured figures in reports/.

## Ring oscillators

    make ro G=we_oai22_1 N=31                 # build/ro/we_oai22_1_31/
    make ro G=we_nor2_1 N=31 ENABLE=A INPUT=A K=3
    make -j2 ro-check                         # every gate, tt and ss; reports/rings.md

Inside Magic: `source tcl/weldry.tcl; we::ring we_nor2_1 -stages 31 -enable A` (options
`-input PIN`, `-divide K`, `-ff CELL`, `-out DIR`; `-magdir`/`-schdir` search draft folders
first; make variables ENABLE, INPUT, K, FLOP). `make ro`
runs the same proc (`tcl/ring.tcl`) in batch Magic through `tcl/batch.tcl`.

The ring: stage 0 is `we_nand2_1` with EN on the `-enable` input (default A) and the ring on
the other; stages 1..N-1 are the gate, the ring running through `-input` (default A or A1).
N odd, N >= 3: N inverting stages, the NAND one of them. The gate's other inputs are tied to
the first state (in binary order, the one the characteriser uses for that arc) that makes the
output follow the ring input: for a NAND-like input the others at 1, for a NOR-like input at
0, for aoi22 from A1: A2=1, B1=B2=0; for oai22 from A1: A2=0, B1=0, B2=1. Ties are Weldry
`we_tiehi_1`/`we_tielo_1` cells, one pair amid every two gates. `we_buf_1` is not inverting: its
ring is N-1 buffers and the NAND, the NAND the only inversion; the loop still inverts once and
the period is still the sum of every stage's rise and fall delay, so the same check applies.
Output path for a pad: stage 0's output -> `we_buf_1` -> K toggle flip-flops (Q -> `we_inv_1`
-> D; `-ff`, else `we_tspcff_1`, else `we_tgff_1`) -> `we_buf_2` -> OUT, dividing by 2^K (default K=3;
K=0 leaves the divider out, and with K>0 and no flip-flop cell the build stops with an error
saying so).

Layout: the cells on mirrored hd rows in ring order (serpentine), kit `tapvpwrvgnd_1` at both
ends of each row and at most every 10 um, kit fill to square the rows; rails joined by met1
straps outside the rows (VGND left, VPWR right). Routing: one lean OpenROAD run on the cells'
own LEF (written by Magic from the very layouts placed): fixed placement, met1 follow-pin
rails, `global_route`, `detailed_route` on met1-met3, DEF read back into Magic over the cells'
`.mag`. No ORFS flow. Checks, each a failure when not met: router violations 0, Magic
`drc(full)` on the flattened ring 0, the kit's KLayout deck (feol beol offgrid) 0, netgen LVS
of the flattened extraction against `GATE_N.schematic.spice`, which `we::ring` writes from
the ring's instance list and `schematics/*.spice` (never from the layout). Outputs in
build/ro/GATE_N/: `ro_GATE_N.mag`, `.gds`, `.pex.spice` (hierarchical, R and C), `.spice`
(LVS), `.schematic.spice`, `ring.v`, `ring.def`, `.png`, `plan.tcl`, `report.txt`. A failed
ring goes to build/ro/GATE_N.failed/; bad arguments (unknown gate or pin, even N, N < 3, a
tie or sequential cell, K outside 0..12) stop before anything is written.

Proof (`tcl/ring_check.tcl`, per ring and corner): ngspice on the extracted ring with its
parasitics, EN rising at 0.2 ns, the period over three cycles of the ring node r0; in the
we_inv_1 N=31 ring (the fastest clock the divider sees) also the divider, at both corners:
OUT's period must be 2^K ring periods within 2% (the divider is the same in every ring, and
its run needs 2^(K+1) ring cycles, so the others run the ring alone). Against it, 2N times the mean
Liberty stage delay from `lib/weldry__CORNER.lib`: each stage's load is the Liberty input
capacitance on its output net plus the extracted top-level capacitance of that net, its input
transition is the previous stage's Liberty output transition, tables interpolated
bilinearly; an edge is walked round the ring until the transitions settle. Pass within 10%.
`make ro-check` builds and simulates the twelve rings (inv, buf, nand2, nand3, nor2, nor3,
aoi21, aoi22, aoi211, oai21, oai22, oai211, all x1) at N=31 and we_inv_1 at N=11 and 101
(those two with K=0: the sweep is about the ring, and a divider run at N=101 is long).

## Folders

| folder | holds |
|---|---|
| `cells/` | CELL.mag, one hand-placed layout per file |
| `schematics/` | CELL.spice, hand-written reference netlists (not derived from layout) |
| `tcl/` | the `we::` package: cells.tcl (the cell table), views.tcl, harness.tcl, template.tcl, util.tcl; batch.tcl and we.tcl for the shell |
| `klayout/` | KLayout scripts (Python, as KLayout wants): report counting, XOR, LEF pin check, PNG |
| `lef/`, `lib/`, `verilog/` | committed views |
| `tests/` | the test runner, damage scripts, bad-input checks; `cases/` inputs we write, `fixtures/` inputs from elsewhere |
| `reports/` | short generated reports |
| `docs/` | the template |
| `build/` | everything generated (git-ignored) |
