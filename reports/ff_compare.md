# Flip-flop comparison

Command: `tclsh bench/ff/ffbench.tcl -corners tt -cache build/tspcz/ffcache_y (one process per cell; tt only this time)`

Same bench and models for every cell: CLK and D through kit buf_1 drivers, Q into a kit inv_1, 1.8 V, 25 C, 50 MHz; tt and ss model corners.  Weldry cells: extracted netlists with parasitics (`build/CELL/CELL.pex.spice`); dfxtp_1: the kit's netlist, no parasitics (reference only).  Power = own supply + cost of driving its CLK and D pins; leakage = supply current x VDD after 50 us, with ngspice gmin 1e-15 (the default 1e-12 S added about 44 pW per cell here).  Setup/hold: pin separation at 10% clk-Q push-out, worst of rising and falling D.  The (schematic) columns run the hand-written netlists, which like the kit's carry no wiring or junction capacitance: they separate circuit from layout.  Definitions: `bench/ff/ffbench.tcl`.

| | we_tspcff_1 | we_tgff_1 | dfxtp_1 (kit netlist) | we_tspcff_1 (schematic) | we_tgff_1 (schematic) |
|---|---|---|---|---|---|
| devices / clocked | 17 / 5 | 24 / 12 | 24 / 12 | 17 / 5 | 24 / 12 |
| tt clk-Q rise / fall (ps) | 174 / 349 | 341 / 362 | 190 / 168 | 106 / 219 | 189 / 175 |
| tt setup (ps) | 295 | 93 | 78 | 138 | 57 |
| tt hold (ps) | 60 | -10 | -25 | 45 | -18 |
| tt clock power, 0% activity (uW) | 1.46 | 2.67 | 1.09 | 0.79 | 1.07 |
| tt power, 12.5% activity (uW) | 1.68 | 2.93 | 1.28 | 0.92 | 1.23 |
| tt power, 100% activity (uW) | 3.14 | 4.74 | 2.55 | 1.83 | 2.34 |
| tt leakage min / mean / max (pW) | 2.9 / 7.6 / 11.4 | 10.7 / 16.3 / 22.2 | 10.7 / 15.7 / 20.9 | 3.0 / 7.5 / 11.2 | 10.5 / 16.2 / 22.2 |

Leakage per state (pW), columns D CLK Q:

| corner | cell | 000 | 001 | 010 | 011 | 100 | 101 | 110 | 111 |
|---|---|---|---|---|---|---|---|---|---|
| tt | we_tspcff_1 | 2.9 | 7.0 | 9.0 | 10.2 | 3.8 | 7.5 | 9.1 | 11.4 |
| tt | we_tgff_1 | 17.8 | 14.6 | 14.0 | 10.7 | 18.3 | 14.0 | 22.2 | 18.6 |
| tt | dfxtp_1 (kit netlist) | 16.7 | 13.0 | 12.7 | 10.7 | 18.4 | 14.3 | 20.9 | 18.7 |
| tt | we_tspcff_1 (schematic) | 3.0 | 7.2 | 9.1 | 9.4 | 3.2 | 7.6 | 9.0 | 11.2 |
| tt | we_tgff_1 (schematic) | 18.1 | 14.4 | 14.1 | 10.5 | 18.2 | 14.1 | 22.2 | 18.4 |

Own-supply share of the power (uW, without pin-driving cost), 0% / 12.5% / 100%:

- tt we_tspcff_1: 0.68 / 0.88 / 2.24
- tt we_tgff_1: 2.33 / 2.57 / 4.25
- tt dfxtp_1 (kit netlist): 0.87 / 1.05 / 2.24
- tt we_tspcff_1 (schematic): 0.37 / 0.49 / 1.32
- tt we_tgff_1 (schematic): 0.85 / 1.00 / 2.04

Note (we_tspcff_1, static TSPC redesign, held): the leakage above is read 50 us after the state is
set. In the state D=0, CLK=1, Q=1 the input node r has no driver. Over roughly 100 us it leaks up
to about 0.5 V, and the DC operating point then draws 25 nA on the schematic and 0.29 uA on the
extraction at tt. See reports/tspcff_sizing.md. All five columns were measured in one session
(2026-12-16), each cell in its own ffbench process with -cache; ss was not run this time.
