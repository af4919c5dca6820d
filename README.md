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

A cell's build runs, on every build: Magic DRC in the full style and the kit's KLayout deck
(`sky130A_mr.drc` with feol, beol, offgrid) on the cell between two kit tap cells and on an
abutment array (four mirrored rows, the cell next to itself and every other Weldry cell, kit
taps at the ends); netgen LVS against the hand-written `schematics/CELL.spice` (verdict from
netgen's JSON and report, since netgen exits 0 on failure); the device count (total, p, n and
devices gated by the clock); a KLayout XOR of diff, tap, poly, licon, li1, mcon and met1 against
every kit cell of the same width; the LEF pin check (each pin rectangle on its labelled shape);
the template check (`docs/template.md`).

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
