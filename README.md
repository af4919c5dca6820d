# Weldry

A small SKY130 standard-cell library with its own shuttle test structures: hand-placed Magic
cells on the sky130_fd_sc_hd 2.72 um template (pfet_01v8_hvt pull-ups, nfet_01v8 pull-downs),
a 17-device true-single-phase flip-flop beside a 24-device transmission-gate flip-flop, the
complex gates around them at x1 and x2, and per-state leakage in per-corner Liberty.
The user's request is in `../shared/reference/request.md`.

## Two commands (fresh machine)

    make setup && make all     # build every cell: GDS, LEF, extracted SPICE with parasitics, DRC, LVS, reports
    make setup && make test    # every check and every damaged copy; ends with "N passed, N failed"

`make setup` installs what a fresh machine lacks (Debian's `tcllib` for Tcl's json package, and
the klayout Python module from PyPI); `make setup-reports` also installs Debian's `gnuplot-nox`,
which only `make kit-compare` uses (its chart).
The tools (magic 8.3, netgen, klayout, ngspice 45, openroad, sta, yosys, iverilog) and the kit
(`PDK_ROOT`, default /opt/pdk, with sky130A) are expected on the machine.

## What users type

    make cell C=we_aoi21_1        # .mag to extracted SPICE, LEF, GDS in build/we_aoi21_1/
    make cells                    # every cell (use -j)
    make ro G=we_oai22_1 N=31     # 31-stage ring enabled through a NAND: build/ro/we_oai22_1_31/
    make sr MODE=1x32             # 32-bit shift register (MODE=4x8 also): build/sr/1x32/
    make leak C=we_nor3_1         # leakage per input state, tt and ss: build/leak/we_nor3_1.txt
    make array                    # 8x8 addressable DUT array: build/array/

Inside Magic (`magic -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc`):

    source tcl/weldry.tcl
    we::views we_nand3_1
    we::ring we_nor2_1 -stages 31 -enable A
    we::array -cells {we_aoi22_1 we_oai21_1} -rows 8 -cols 8

`we::views` and `make cell` are one implementation (so are `we::ring` and `make ro`, `we::array`
and `make array`): the make target runs the same proc in batch
Magic through `tcl/batch.tcl`.

## Make targets

| target | what it does |
|---|---|
| `make cell C=CELL` | build/CELL/: CELL.gds, CELL.lef, CELL.pex.spice (R and C parasitics), CELL.spice (LVS netlist), CELL.png, report.txt; exits non-zero if a check fails (the outputs then go to build/CELL.failed/) |
| `make cells` | every cell whose layout and schematic are committed |
| `make check-lef` | committed lef/CELL.lef equal to the regenerated ones |
| `make update-lef` | copy regenerated abstracts into lef/ |
| `make damage` | damaged copies made by tests/damage.tcl (spacing, contact, lefpin, kitcopy, template on every cell), each must be caught; reports/damage.md |
| `make pin-access` | OpenROAD pin access on each cell (tests/pin_access.tcl): build/pin_access/CELL/result.txt; fails on DRT-0073/DRT-0085 or any route violation, and on a damaged copy that passes (see Pin access) |
| `make report-cells` | reports/cells.md: area, sites and devices beside the kit's nearest cell, build time |
| `make models` | build/models/CORNER.spice: the kit's model deck as direct includes (fast loading) |
| `make test` | every stage below, timed |
| `make ro G=GATE N=N` | build/ro/GATE_N/: an enabled ring oscillator of GATE (see Ring oscillators) |
| `make ro-check` | every gate's ring at N=31, simulated at tt and ss against the Liberty, and the damaged Liberty each must fail; reports/rings.md |
| `make ro-sweep` | we_inv_1 at N=11, 31, 101 (the period against N); reports/rings.md |
| `make array` | build/array/: the 8x8 addressable DUT array (see DUT array) |
| `make array-check` | the array, its sign-off, the address walk and the leakage reading; reports/array.md |
| `make block` | build/every/: the every-cell block routed by ORFS and signed off (see Blocks); `NUM_CORES=N` sets ORFS's and KLayout's threads |
| `make block-report` | reports/block_timing.md from build/every/report.txt and the shift-register runs in build/sr/ |
| `make sr MODE=1x32\|4x8 [FF=tspc\|tg\|dfxtp]` | build/sr/MODE[_FF]/: the 32-bit shift register routed by ORFS and signed off (see Blocks) |
| `make sr-sim MODE=.. [FF=..] [CORNER=tt\|ss] [ACT=0\|12.5\|100]` | ngspice on the extracted register: the LFSR pattern out equal to in, delayed by the register length |
| `make sr-power` | reports/sr_power.md: power per flip-flop, tspc vs tg vs the kit's dfxtp_1, both modes, tt and ss |
| `make lib` | characterise every present cell at both corners (use -j) and write lib/weldry__tt_025C_1v80.lib and lib/weldry__ss_100C_1v60.lib (see Characterisation); rerun and commit lib/ whenever a cell changes |
| `make verilog` | verilog/weldry.v from tcl/cells.tcl and the tt Liberty (commit it after `make lib`) |
| `make leak C=CELL` | leakage of every input (and stored) state at tt and ss, split by supply, beside the cell's pfet_01v8 variant; build/leak/CELL.txt |
| `make kit-compare` | reports/kit_compare.md and reports/kit_leakage.png (gnuplot): every released cell beside its nearest kit cell (area, delay, input capacitance, energy, leakage; the kit cells through the same harness), leakage per state for the cells the request names |
| `make char-timing` | reports/char_timing.md: wall and CPU time of the whole characterisation at -j2 (on 2 cores) and -j8 |
| `make ffbench` | reports/ff_compare.md: we_tspcff_1, we_tgff_1 (extracted) and the kit's dfxtp_1 on one bench: clock-to-Q, setup, hold, power at 0, 12.5 and 100% activity, leakage per state, tt and ss |
| `make tspc-sweep` | reports/tspcff_sweep.md: the sizing sweep around the drawn we_tspcff_1 (robustness decks, capture, power, clock-to-Q and PDP at tt and ss, static hold), one make job per point |
| `make ci-timing` | reports/ci_timing.md: `.ci/run` on a clean clone of HEAD on two cores (`taskset -c 0,1`), each stage's time |

A cell's build runs, on every build: Magic DRC in the full style and the kit's KLayout deck
(`sky130A_mr.drc` with feol, beol, offgrid) on the cell between two kit tap cells and on an
abutment array (four mirrored rows, the cell next to itself and every other Weldry cell, kit
taps at the ends); netgen LVS against the hand-written `schematics/CELL.spice` (verdict from
netgen's JSON and report, since netgen exits 0 on failure); the device count (total, p, n and
devices gated by the clock or a local inverter of it), which must equal the cell table's
`count` where it has one (`we_tspcff_1` 17: 8 p, 9 n, 5 clocked; `we_tgff_1` 24, 12 clocked); a KLayout XOR of diff, tap, poly, licon, li1, mcon and met1 against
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
| bad-input | `make bad-input` | bad input to make cell, leak, sr, sr-sim and array (unknown cells, a missing cell, bad MODE, FF, CORNER, ACT, ROWS, COLS, a tie cell as DUT) exits non-zero naming the fault, build/ untouched; make ro's bad arguments are in ro-check |
| cells | `make cells` | every cell rebuilt from source through every check of `make cell` |
| check-lef | `make check-lef` | committed lef/ equal to the regenerated abstracts |
| damage | `make damage` | on every cell: a met1 spacing cut below the rule (both DRCs fail), the only poly contact of a gate removed (LVS fails), a LEF pin moved off its shape (the pin check fails), the nearest kit cell's own layout (the XOR must find it equal to a kit cell), the nwell's lower edge moved 0.05 um (the template check fails); reports/damage.md counts caught of made (140 of 140) |
| damage-count | `make damage-count` | the flip-flops' device-count check catches a device removed and a clock gate moved to D in copies of their extracted netlists (tests/damage_count.tcl, 4 of 4) |
| check-lib | `make check-lib` | both corners characterised again from the extracted cells equal lib/ byte for byte, and every present cell is in them |
| check-arcs | `make check-arcs` | one arc per cell (first input, or CLK->Q) re-simulated in its own deck at an off-grid point: delays and transitions within 10% of the interpolated table, tt and ss |
| sta-check | `make sta-check` | OpenSTA reads both Liberty files with no warning or error and finds every cell |
| leak-check | `make leak-check` | every state of every released cell (flip-flops: input and stored state; a held cell is named with its reason) leaks less than the cell's pfet_01v8 variant at tt and ss, or is equal by physics within 0.1% and said so (each terminal current read where it sits at 0 V; KCL and re-solve checked) |
| damage-leak | `make damage-leak` | we_inv_1 and we_nand2_1 with their pull-ups made pfet_01v8, and a result file with a verdict edited to a failure: caught (5 of 5) |
| damage-liberty | `make damage-liberty` | per corner and per cell with an arc, a Liberty copy with the checked arc's cell_rise (tt) or cell_fall (ss) halved fails check-arcs naming that table (50 of 50); reports/damage_liberty.md |
| check-verilog | `make check-verilog` | verilog/weldry.v compiles in Icarus and equals its regeneration |
| verify | `make verify` | ngspice on each extracted netlist with parasitics matches the Verilog model at tt and ss (every input combination, each right after one with the opposite output so an open path shows; flip-flops: 96 random clocks at 50 MHz with two pairs of 2 us clock phases, D against the stored value, for static hold; tie cells: DC, 10 uA load, within 5% of the rail) |
| damage-logic | `make damage-logic` | on every cell it fits: the first input pair whose swap changes the truth table swapped, and an inner series node cut in every finger (we_tspcff_1: the slave's discharge node ns): each must fail LVS and the functional proof; reports/damage_logic.md counts caught of made |
| block | `make block` | one block holding every present row cell, placed and routed by ORFS (sky130hd): Magic drc(full) 0 and the kit's KLayout deck (feol, beol, offgrid) 0 on the flattened merged GDS, netgen LVS match against the netlist expanded with schematics/, OpenSTA at tt and ss with no setup or hold violation; fails naming any cell the Liberty lacks; the every-cell block holds all 28 released cells (times: reports/ci_timing.md) |
| sr-check | `make sr-check` | the 32-bit `we_tspcff_1` register in both modes placed and routed by ORFS and signed off as the block is, and ngspice on each extraction shifting the LFSR pattern bit for bit: 1x32 at tt and 100% activity (where the neighbour hold race once failed), 4x8 at ss and 12.5% |
| ro-check | `make ro-check` | bad `make ro` arguments refused; every gate's ring (x1, N=31) built, routed without violations, Magic and KLayout DRC 0, LVS match, and its simulated period within 10% of the Liberty prediction at tt and ss; the same check with the gate's Liberty delays halved must fail for every ring and corner (24 damaged copies, no new simulation); reports/rings.md |

Not in CI, each with its reason:
- `make pin-access` (28 of 28 cells pass, 30 s on 3 cores, with its damaged copy caught): the
  block stage already routes every row cell in a real block; run it by hand after a redraw.
- `make sizing`, `make tspc-sweep`, `make ffbench` and `make kit-compare` are design reports
  (reports/sizing.md, tspcff_sweep.md, ff_compare.md, kit_compare.md), not sign-off checks.
- `make array-check` (reports/array.md, about 10 min on 8 cores) and the rest of the shift
  register's matrix (`make sr-power`: three flip-flops, two modes, two corners, three
  activities, 36 simulations of 2-5 min each): they do not fit CI's budget beside the rest and
  are run by hand (see DUT array and Blocks). CI runs two of the 36 (sr-check).

Timing of each stage: build/test_timing.md after a run. `make ci-timing` runs `.ci/run` on a
clean clone of HEAD on two cores (`taskset -c 0,1`) and writes reports/ci_timing.md. Measured
on 61adb03 (2026-12-16): 18 stages passed in 1848 s (31 min) including set-up; the slowest
are ro-check 411 s, check-lib 409 s, sr-check 236 s, damage 173 s, cells 166 s and
damage-logic 159 s, each parallel inside with make -j.

**Held cells.** A cell may be present (layout and schematic committed, every cell check above
passes) and still be held back from the Liberty and the blocks: `tcl/cells.tcl` gives it a
`held` reason, `tclsh tcl/we.tcl held` prints it, and check-lib and block print it on every run.
Now: none. `we_tspcff_1` was held until its second redraw on 2026-12-16 (18 sites; 17
devices, 8 p / 9 n, 5 on CLK). In that redraw, r and m hold each other through the master's
footer: XN3 (gate m, L 1.0 um) goes from r to the footer node nm. The state D=0, CLK=1, Q=1 used
to leave r floating and drew 0.29 uA (extracted, tt); it now draws 5.4 pA. The m=1 keeper XP5 is
weak (L 1.0 um) and the precharge XP4 fast (L 0.15 um), so m wins the footer race on a 5 ns
clock. A short clock-low phase still gives the characterised clock-to-Q (check-arcs at ss:
+2.1%, where an L 0.35 XP4 gave +18%). XN1 (D) is L 1.0 um: a rising D reaches r slowly, so the
hold is 0.082 ns against a clk->Q of 0.271 ns (tt, 0.5 ns clock ramp, extracted). With XN1 at L
0.15 (hold 0.130 ns), the tspc registers lost 0s at tt and 100% activity. Extracted, it passes:
- bench/ff/tspc_robust.tcl at tt and ss, 34 of 36 decks. The other two are at ss with 346 fF,
  where Q is 0.162 V from the rail against a 0.160 V limit at the half-period sample;
- the same bench at ff, sf and fs, 54 of 54;
- the functional proof, 96/96 at tt and at ss;
- `make leak`, every state below the pfet_01v8 variant;
- pin access.

Figures and trials: reports/tspcff_sizing.md; the sweep around the drawn sizes (13 points
on the full robustness grid, capture, power, clock-to-Q and PDP at tt and ss, static hold):
reports/tspcff_sweep.md (`make tspc-sweep`). On its schematic 8-flip-flop bench the drawn
cell draws 1.320 uW at tt against 1.237 uW for the schematic we_tgff_1 (its CLK drives five
devices, the tgff's one inverter); extracted, in the routed registers, 2.25 against 3.21 uW
per flip-flop at 12.5% (reports/sr_power.md). XN9 at L 0.15 would save 8% on that bench but
costs about 35% of setup time (characterised), so the drawn sizes stay.

Its inner node ns, which the damage-logic cut names, is given in tcl/cells.tcl (`nodes`), not
as a label: a label read back from the routed GDS becomes a pin and breaks the block's LVS.

**Canonical outputs.** Magic 8.3 writes a cell's LEF header only sometimes and orders the
parasitic R and C lines of ext2spice differently from run to run (same elements and values);
the order moved Liberty numbers in the 5th digit. `we::canonical_lef` and
`we::canonical_spice` (tcl/util.tcl) write both in one order, so check-lef and check-lib
compare byte for byte.

## Pin access

    make -j3 pin-access                        # every cell; build/pin_access/CELL/result.txt
    tclsh tests/pin_access.tcl we_oai22_1      # one cell (needs build/CELL/CELL.lef from make cell)
    tclsh tests/pin_access.tcl damage we_inv_1 # the damaged copy alone

Each cell's own abstract (build/CELL/CELL.lef), the hd tech LEF and the kit's tap cell, two
mirrored rows (kit tap, CELL R0, MY, R0, kit tap; the second row MX, R180, MX), so the cell
meets itself on both sides and across the shared rail. Every signal pin of every instance is on
a two-pin net (the first two instances of a row joined across their abutment, the third ones
across the rows). OpenROAD with the hd tracks: `pin_access`, `global_route`, `detailed_route`
on met1-met3. PASS: no DRT-0073 (no access point), no DRT-0085 (no joint access pattern), no
other OpenROAD error, 0 route violations. `make pin-access` also runs a damaged copy of
we_inv_1's abstract (a met1 obstruction over input A) that must fail: "CAUGHT" in
build/pin_access/damage/we_inv_1/verdict.txt. About 2 s per cell.

## Characterisation (Liberty, Verilog, leakage)

    make -j8 lib                  # build/char/CORNER/CELL.lib per cell and corner -> lib/weldry__CORNER.lib
    make check-lib check-arcs sta-check damage-liberty
    make verilog check-verilog    # verilog/weldry.v: specify delays from the tt Liberty
    make leak C=we_nor3_1         # build/leak/we_nor3_1.txt;  make -j leak-check: every cell

`tcl/char/char.tcl CELL CORNER OUT` characterises one cell on build/CELL/CELL.pex.spice (the
extraction with parasitics) in ngspice pipe sessions (`ngspice -p`, models loaded once from
build/models), one make job per cell and corner. Corners `tt_025C_1v80` (tt, 25 C, 1.80 V) and
`ss_100C_1v60` (ss, 100 C, 1.60 V); index values, templates and conventions are the kit's for
the nearest kit cell (delay at 50%, slew 20-80%, ns, pF, nW): 7x7 cell_rise/cell_fall and
transitions, internal power, pin capacitance, `leakage_power` per `when` state (a flip-flop's
states are D, CLK and the stored Q) and their mean as `cell_leakage_power` (V*I of VPWR and VPB,
gmin 1e-18); flip-flops also the `ff` group, clock-to-Q 7x7, setup and hold 3x3 (violation at
10% clock-to-Q push-out), minimum pulse width high and low. Every number is written with 5
significant digits, and each run is deterministic (one ngspice thread), so a regeneration on
the same machine equals the committed file byte for byte (`make check-lib`). `make lib` makes
every fragment it can (make -k), assembles both corners, and fails naming any present cell whose
characterisation failed (the file's header names it too), as does check-lib.

Speed: every ngspice runs with `set num_threads=1` (ngspice's OpenMP device evaluation
otherwise keeps a second thread as busy as the first: a 3 ns transient of we_tgff_1 took 0.58 s
wall and 0.77 s CPU on two threads, against 0.32 s on one). A flip-flop starts every transient from a stored
state: the eight D/CLK/Q states are reached once by transients, and one extra session per
starting state carries that state's node voltages as `.nodeset`, so no run spends a clock
cycle loading its initial state; clock-to-Q takes one clock edge per run. Setup, hold and
pulse width are found to 1 ps (setup and hold: 0.1% of the mean clock and data ramp where
that is larger) by a bracketed search on the push-out (the log of the delay
increase is nearly linear near the boundary), each table point seeded from its neighbours.
we_tgff_1, measured with /usr/bin/time on this 8-core machine while other jobs kept its load
near 22: tt 46 s CPU, ss 66 s CPU (user + sys, ngspice included; 117 s and 154 s wall on the
crowded machine); before these changes tt alone took 373 s on an idle machine.
The whole library: reports/char_timing.md.

`make leak C=CELL` (tcl/char/leak.tcl) writes the leakage of every state at both corners, split
by supply, for the cell and for a copy of its netlist with every pfet_01v8_hvt made pfet_01v8,
by the same procedures; a bad cell name stops with the list of known cells. A state where every
pfet that holds a drain-source voltage is on is "equal by physics": the two must agree there,
and the report says so.

## Ring oscillators

    make ro G=we_oai22_1 N=31                 # build/ro/we_oai22_1_31/
    make ro G=we_nor2_1 N=31 ENABLE=A INPUT=A K=3
    make -j2 ro-check                         # every gate at N=31, tt and ss (CI); reports/rings.md
    make -j2 ro-sweep                         # we_inv_1 at N=11, 31, 101
    make ro-check RO_LIBDIR=build/char        # against the Liberty of `make lib` before lib/ is committed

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
`we_tiehi_1`/`we_tielo_1` cells, one per tied pin, beside its gate (`ring_tie_per_pin 1`).
Routing time is a property of the cells' pin access: while we_oai22_1, we_aoi22_1 and
we_aoi211_1 carried Y on a met1 shape beside an input pin, the router spent minutes on them
(aoi211 435 s, 300 met1 violations in its first pass; oai22 did not finish in 31 min). Redrawn
at 6 sites with Y entirely in li1 (no met1 in the cell but the rails), their rings build in
43-105 s (2026-12-16 12:20, loaded machine). `we_buf_1` is not inverting: its
ring is N-1 buffers and the NAND, the NAND the only inversion; the loop still inverts once and
the period is still the sum of every stage's rise and fall delay, so the same check applies.
Output path for a pad: stage 0's output -> `we_buf_1` -> K toggle flip-flops (Q -> `we_inv_1`
-> D; `-ff`, else `we_tgff_1`, else `we_tspcff_1`) -> `we_buf_2` -> OUT, dividing by 2^K (default K=3;
K=0 leaves the divider out, and with K>0 and no flip-flop cell the build stops with an error
saying so).

Why `we_tgff_1` first: it was the only flip-flop that divided when the divider was built. The
first static `we_tspcff_1` (Q on the slave's storage node, an nMOS pass device from m to Q)
stuck on clock edges slower than about 120 ps: in the we_inv_1 N=31 ring at tt its Q peaked at
0.70 V and never toggled. The released `we_tspcff_1` (Q from an inverter, r and m holding each
other) divides: `we::ring we_inv_1 -stages 31 -ff we_tspcff_1` built clean (route 0, Magic and
KLayout DRC 0, LVS match) and its OUT period was 8.079 ring periods at tt and 7.912 at ss
(ring 3.3177 ns tt, +5.7% from the Liberty; 5.0662 ns ss, +8.1%; the check allows 2% from 8),
measured 2026-12-16 with `tclsh tcl/ring_check.tcl sim DIR tt|ss`.
The default stays `we_tgff_1`, so the CI rings keep the layout they were proved with.

Layout: the cells on mirrored hd rows in ring order (serpentine), kit `tapvpwrvgnd_1` at both
ends of each row and at most every 10 um, every interior tap with a site of kit fill on each
side, kit fill to square the rows. The fill beside a tap is the DUT array's rule: a tap with a
cell beside it and a cell diagonally across the rail leaves a 0.02 um psdm (or nsdm) strip
from Magic's hierarchical GDS at the tap's edge, a psdm.1 error in the KLayout deck (first seen
in 6 of 12 rings after a we_tspcff_1 redraw, again with a we_tspcff_1 divider over an interior
tap). Rows holding the divider used to get end taps only instead; when the fill widened the
rows to 31 um, Magic drc(full) found LU.3 (p diffusion over 15 um from a tap) in the 6-site
gates' rings, so every row now has interior taps with fill (12 of 12 rings clean). Rails joined by met1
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
parasitics (one thread), EN rising at 0.2 ns, the period over two cycles of the ring node r0
from its first rising crossing (on we_nand2_1 N=31 at tt the same period to 5 digits as three
cycles from the second, at 61% of the CPU; the time step is a sixth of the stage delay: a
third gave +0.5%, a twelfth -0.12%); in the
we_inv_1 N=31 ring (the fastest clock the divider sees) also the divider, at both corners:
OUT's period must be 2^K ring periods within 2% (the divider is the same in every ring, and
its run needs 2^(K+1) ring cycles, so the others run the ring alone). Against it, 2N times the mean
Liberty stage delay from `lib/weldry__CORNER.lib`: each stage's load is the Liberty input
capacitance on its output net plus the extracted top-level capacitance of that net, its input
transition is the previous stage's Liberty output transition, tables interpolated
bilinearly; an edge is walked round the ring until the transitions settle. Pass within 10%.
`make ro-check` (the CI stage, after the Liberty stages) runs the bad arguments of `make ro`
(`tclsh tcl/ring_check.tcl badinput`: each exits non-zero with its message, build/ro
unchanged), builds and simulates the twelve rings (inv, buf, nand2, nand3, nor2, nor3, aoi21,
aoi22, aoi211, oai21, oai22, oai211, all x1) at N=31 at tt and ss, and writes reports/rings.md.
`make ro-sweep` adds we_inv_1 at N=11 and 101 (K=0: the sweep is about the ring, and a
divider run at N=101 is long); the report lists every ring built so far.

What ro-check proves: every gate's ring is generated, routed without violations, DRC clean
(Magic full, KLayout deck), LVS-matched against a netlist not derived from the layout, and
oscillates at tt and ss with a period within 10% of 2N x the mean Liberty stage delay at its
actual load; the divider divides by 8; bad arguments are refused. The figures are in
reports/rings.md; the ring decks use ngspice's KLU solver (on we_oai22_1 N=31 tt the same
period and slews to 7 digits in 50 s instead of 126 s). What it costs is measured with the
whole CI run (reports/ci_timing.md).

## DUT array

    make array                                        # build/array/: 8x8, the default mix
    make array DUTS="we_aoi22_1 we_oai21_1" ROWS=8 COLS=8 [OUT=DIR]
    make array-check                                  # build, sign-off, address walk, leakage; reports/array.md

Inside Magic: `source tcl/weldry.tcl; we::array -cells {we_aoi22_1 we_oai21_1} -rows 8 -cols 8`
(`-out DIR`; `-magdir`/`-schdir` search draft folders first). `make array` runs the same proc
(`tcl/array.tcl`) in batch Magic through `tcl/batch.tcl`. Default DUTs: the x1 gates (nand2,
nor2, aoi21, oai21, aoi22, oai22, nand3, nor3, aoi211, oai211, inv, buf) and the flip-flops
`we_tspcff_1` and `we_tgff_1` when their layout and schematic are present and the cell is not
held (report.txt lists the absent ones as `default_absent`, the held ones as `default_held`;
`make array` prints why); the cells fill the sites in that order, row by row. Both flip-flops
are released, so the default mix holds both.

Logic, all Weldry cells: RA2..0 and CA2..0 go through `we_inv_1` (complements) and one
`we_nand3_1` per row/column (3-to-8 decoders: ROWS and COLS 1..8); a row's select is driven by a
`we_inv_2` (high) and a `we_buf_2` (low), a column's by a `we_inv_2`. Each data input DINk goes
through a `we_buf_2`, and one `we_nand2_1` per column and input gates it by the column select.
A site: one `we_nor2_2` per DUT input (row select low on A, gated column data low on B), so
an unselected DUT sees all inputs at 0, and a `we_nand3_1` (row select, column select, DUT output) that is low
only for the selected DUT; a nand2/nor2 tree per row and one across the rows OR these into
SENSE, the selected DUT's output. A flip-flop takes D on DIN0 and CLK on DIN1.

Supplies: decoders and selection logic on VPWR; the DUTs in row pairs of their own whose shared
rail and n-well are the net VPWR_DUT, brought in on a met4 strap (its pin), so the DUT leakage
is read apart from the decoders. Row pairs meet on VGND rails, so the two supplies never share
an n-well. VGND is a met1 strap on the left, VPWR a met2 strap on the right, VPWR_DUT met1
stubs under it, via1-via3 up to the met4 strap.

Layout and routing: the cells on mirrored hd rows (each site's logic over two rows, two sites
of fill after each logic cell, each DUT centred under its logic, the column gates under their
columns), kit `tapvpwrvgnd_1` at both ends
and at most every 10 um, each with a site of kit fill on each side (`array_tap`: a tap between a
cell beside it and one diagonally across the rail can leave a 0.005 um nsdm sliver in Magic's
hierarchical GDS, nsdm.1; kit-only layouts do it too, 63 of 3780 pairs), kit fill. One lean OpenROAD
run as for the rings (fixed placement, the supplies as global connections so the router keeps
off the rails, `global_route`, `detailed_route` on met1-met4, at most 20 iterations, 4
threads), the DEF read back into Magic over the cells' `.mag`. Nothing is drawn over the
cells: a pin the router cannot reach stops the build with the cell and pin named (a cell
finding, `make pin-access`). The VPWR_DUT strap and its met3/met4 stubs lie right of the die,
clear of the signal routing.

Why the route is set up this way (8x8 default mix, measured 2026-12-16 on the shared 8-core
machine, route only, 4 threads):
- met1-met3, no layer adjustment (the old set-up): 1164 violations after the first pass,
  still over 1000 after three; 119 after 30 minutes in the morning's run. Nearly all met1
  shorts and spacing: the global router put the long row nets (the row-select trunks,
  `rseln`, 32 pins per row) on met1 through the logic rows.
- met1-met4 alone: no better (1050 after three passes). Adding a wider gap between logic
  cells (3 or 4 sites instead of 2) changed little (102 after 10 passes against 138).
- Global-route layer adjustment (met1 0.6): the long nets leave met1; 96 after 12 passes.
  The remainder was 62 same-net met1 notches at `we_nor2_1` pin A on `rseln`: that pin is a
  0.33 x 0.17 um li1 bar at y 1.075-1.245, so its mcon must sit at y 1.16, 0.03 um off the
  met1 track, and the trunk on the track below jogs onto it with a 0.125 um notch.
  met1 0.9 or met2-only routing left global routing congested (GRT-0116).
- The input gate `we_nor2_2` instead, whose A pin has an mcon point on a met1 track, and
  met2 adjusted 0.55 so the column nets take met4: 4x4 routes to 0 (15 passes) and an 8x8 of
  we_aoi22_1/we_oai21_1 to 0 (6 passes); the 8x8 default mix comes to 4 violations by the
  15th pass and kept them to the 20th: met1 shorts at `we_oai22_1`'s A2 beside its Y met1
  strip, then one at `we_oai211_1`'s C1. Both cells (and we_aoi22_1, we_aoi211_1) were
  redrawn at 6 sites with Y entirely in li1; the default 8x8 then routes to 0.

Measured (2026-12-16 evening, 8 cores, the tspc sweep running beside it): `make array-check`
PASS in 605 s with both flip-flops in the default mix: the 8x8 array in 201 s (Magic drc(full)
0, KLayout 0, LVS match, 0 route violations; 76.82 x 76.16 um), the 4x4 walk (29 of 29 steps)
and the 4x4 leakage reading (reports/array.md).

Checks, each a failure when not met: router violations 0, Magic `drc(full)` on the flattened
array 0, the kit's KLayout deck (feol beol offgrid) 0, netgen LVS (`we::lvs_verdict`) of the
flattened extraction against `TOP.schematic.spice`, which `we::array` writes from the array's
instance list and `schematics/*.spice`. Outputs in build/array/: `dut_array_RxC.mag`, `.gds`,
`.pex.spice` (hierarchical, R and C), `.c.spice` (the same without R, for DC), `.spice` (LVS),
`.schematic.spice`, `array.v`, `array.def`, `.png`, `plan.tcl`, `report.txt`. A failed build
goes to build/array.failed/; a bad argument (unknown or tie cell, ROWS/COLS outside 1..8 or not
a number, an option without a value) stops before anything is written, exit non-zero.

Proof (`tcl/array_check.tcl`): `walk` runs ngspice (tt) on the extracted array with its
parasitics through several addresses (the corners, two inside, the first site of each
flip-flop type); at each the DUT is driven to 0, 1, 0 and back to rest (a flip-flop: a 1 then a
0 clocked in), and after every 10 ns step SENSE and the selected output must be the cell's
function while every other DUT's output stays at rest (a flip-flop: unchanged). The walk runs
on a 4x4 sub-array of the default mix (`WALK_ROWS`/`WALK_COLS`, build/array_walk/; its 16
sites hold all 14 default cells, both flip-flops in row 3): on the 8x8 array `probe` times the
walk's first two steps in ngspice and extrapolates (build/array/walk_probe.txt, in
reports/array.md): on the default-mix 8x8, 55 s for two steps, about 16 min for the whole
walk (190 s of ngspice on the 4x4). `leak` reads
one DUT's leakage on VPWR_DUT in every input state of an array of one cell type (`ARRAY_LEAK`,
default we_aoi22_1, `LEAK_ROWS` x `LEAK_COLS`, default 4x4): with all N DUTs at rest I0 = N x L(0), so R(X) = I(X) - (N-1)/N x I0; it
must match `make leak`'s tt I_VPWR + I_VPB (build/leak/CELL.txt) within 10%. The DC runs use
the extraction without parasitic resistors: on a 2x2 array of we_inv_1 the R network left the
supply current 0.1-0.3 pA off (0.60 pA against 0.26 pA for four DUTs), as large as a DUT's
leakage. Each state is solved twice, as in `make leak`: VPWR_DUT, VPWR and the high inputs are
read with VPWR_DUT = VPWR = 0 V (VGND and the inputs moved down by Vdd), VGND and the low
inputs with VGND = 0 V; the rest state solved again must be bit-identical and KCL over all
sources must close within max(0.05 fA, 1e-4 x the largest). Read at 1.8 V in one solve, the
array's VPWR_DUT current is not a stable number: on the 4x4 we_aoi22_1 array with every DUT at
rest, 120.1 fA with KLU and 108.3 fA with the sparse solver, against 94.2 fA at 0 V with
either (16 x 5.885 fA; `make leak` 5.888 fA); that was the old +1.5 fA-per-DUT offset. Measured
2026-12-16: 16 of 16 states within 0.05% of `make leak`, about 44 s of ngspice.

The walk's time step is at most a quarter of its 0.2 ns input edge (50 ps). With the released
`we_tspcff_1` (18 sites) the walk at a 0.5 ns ceiling failed at its site: a 0 over a stored 1
was not captured (steps 27-28). The waveform showed why: ngspice crossed the flip-flop's clock
edge (0.6 V to 1.5 V) in one 0.28 ns step, so it resolved the race between the master node m and
the input node r the wrong way. The same deck at 20 ps and at 50 ps captures the 0 (m falls to
0.44 V while r is still at 1.54 V), so the fault was in the simulation, not the cell. The walk's
ngspice time went from 53 s to 141 s (190 s in the array-check run above, beside other work).

## Blocks (every-cell block, shift register)

    make block NUM_CORES=2           # build/every/: every present row cell, routed and signed off (CI)
    make block-report                # reports/block_timing.md
    make sr MODE=1x32 [FF=tspc|tg|dfxtp] NUM_CORES=4   # build/sr/MODE[_FF]/ (MODE=4x8 too)
    make sr-sim MODE=4x8 FF=tg [CORNER=tt|ss] [ACT=0|12.5|100]
    make sr-power                    # reports/sr_power.md (builds and simulates what is missing)

`blocks/flow.tcl` places and routes a structural netlist with OpenROAD-flow-scripts (sky130hd;
Weldry LEF, Liberty from lib/ and GDS added; synthesis skipped; every instance and net
dont_touch, CTS replaced by the netlist's own clock buffers; kit logic cells dont_use, only the
kit's tap, fill and decap cells may appear, checked on the final netlist). The merged GDS takes
the kit's hd cells from `$PDK_ROOT/sky130A/libs.ref` (ORFS's platform copy has licon.8a errors
in some cells). Sign-off, every count a failure when not 0: Magic drc(full) on the flattened
merged GDS, the kit's KLayout deck with feol, beol and offgrid, netgen LVS of Magic's
extraction against `write_verilog -include_pwr_gnd` expanded with schematics/*.spice (verdict
from netgen's JSON and report), OpenSTA at tt and ss with the routed SPEF (20 ns clock): no
negative setup or hold slack. A cell of the netlist that the Liberty lacks stops the flow
before ORFS, naming it. `NUM_CORES` (default: the machine's, at most 4) sets ORFS's and
KLayout's threads.

`make block` (blocks/every/): one path A -> Y through every present logic cell (the other
inputs held by the gate's own tie cells; a shared tie net across the block left the router
stubborn tiles), the flip-flops in the path clocked through a we_buf_2; core sized at 30%
utilisation, at least 40 um a side. Its time is almost all detailed routing (pin access of the
cells with an input pin beside the Y strip). Measured on 2 cores (`taskset -c 0,1`,
NUM_CORES=2) with 27 of the 28 present row cells, the same netlist twice on this shared
machine: 269 s and 665 s for the whole flow (load average 14-22 from other jobs; detailed
routing 179 s and 458 s wall, 241 s and 268 s CPU, so the difference is the load; sign-off 17 s
and 36 s). Since we_tspcff_1 was released the block holds all 28 row cells.

`make sr`: 32 flip-flops (`we_tspcff_1`, `FF=tg` `we_tgff_1`, `FF=dfxtp` the kit's dfxtp_1 for
the power comparison only), one `we_buf_2` per eight flip-flops; 1x32 one chain D -> Q, 4x8
four chains D0..3 -> Q0..3. A bad MODE or FF exits 2 naming the allowed values. `make sr-sim`
extracts the routed register flattened with R and C (Magic, `extract do resistance`), and runs
ngspice at 1.8 V, 50 MHz, tt (25 C) or ss (100 C), on tests/cases/lfsr_ACT.txt (written by
blocks/sr/lfsr.tcl: a 16-bit LFSR, 0, 12.5 and 100% data activity); each output, sampled 1 ns
before every rising edge and required within 10% of a rail, must equal its input delayed by the
chain length (48 compared bits per chain). Results in build/sr/MODE[_FF]/sim/CORNER_ACT.txt.
The transient's step ceiling is 1 ns (the clock and data edges are breakpoints of their
sources). Checked against a 50 ps ceiling on the tspc 1x32 register at tt and 100% activity
(2026-12-16): the same 94 sampled bits, average supply current 70.84 uA against 71.81 uA
(-1.4%), leakage the same to 4 digits; 16.5 min of ngspice instead of about 3.
CI runs `make sr-check` (the tspc register, 1x32 at tt and 100%, 4x8 at ss and 12.5%); the
rest are run by hand as above (times in reports/block_timing.md and reports/sr_power.md).

## Folders

| folder | holds |
|---|---|
| `cells/` | CELL.mag, one hand-placed layout per file |
| `schematics/` | CELL.spice, hand-written reference netlists (not derived from layout) |
| `tcl/` | the `we::` package: cells.tcl (the cell table), views.tcl, harness.tcl, template.tcl, util.tcl, ring.tcl, array.tcl; batch.tcl and we.tcl for the shell; `char/` characterisation, Liberty and leakage; `verify/` the functional proof and the Verilog checks |
| `bench/` | design benches: `sizing.tcl` (the gates' FO4 sizing), `ff/` the flip-flop benches (ffbench, the tspc robustness decks and sizing sweep, the idle current) |
| `blocks/` | the ORFS flow and sign-off (`flow.tcl`, `magic_signoff.tcl`, `sta.tcl`), the every-cell block (`every/`) and the shift register (`sr/`) |
| `klayout/` | KLayout scripts (Python, as KLayout wants): report counting, XOR, LEF pin check, PNG |
| `lef/`, `lib/`, `verilog/` | committed views |
| `tests/` | the test runner, damage scripts, bad-input checks; `cases/` the inputs the project writes (the flip-flop sequence, the LFSR patterns); no input is taken from elsewhere, so there is no `fixtures/` |
| `reports/` | short generated reports |
| `docs/` | the template |
| `build/` | everything generated (git-ignored) |
