# Flip-flop comparison

Command: `make ffbench`

Same bench and models for every cell: CLK and D through kit buf_1 drivers, Q into a kit inv_1, 1.8 V, 25 C, 50 MHz; tt and ss model corners.  Weldry cells: extracted netlists with parasitics (`build/CELL/CELL.pex.spice`); dfxtp_1: the kit's netlist, no parasitics (reference only).  Power = own supply + cost of driving its CLK and D pins; leakage = supply current x VDD after 50 us, with ngspice gmin 1e-15 (the default 1e-12 S added about 44 pW per cell here).  Setup/hold: pin separation at 10% clk-Q push-out, worst of rising and falling D.  The (schematic) columns run the hand-written netlists, which like the kit's carry no wiring or junction capacitance: they separate circuit from layout.  Definitions: `bench/ff/ffbench.tcl`.

| | we_tspcff_1 | we_tgff_1 | dfxtp_1 (kit netlist) | we_tspcff_1 (schematic) | we_tgff_1 (schematic) |
|---|---|---|---|---|---|
| devices / clocked | 17 / 5 | 24 / 12 | 24 / 12 | 17 / 5 | 24 / 12 |
| tt clk-Q rise / fall (ps) | 201 / 332 | 341 / 362 | 190 / 168 | 111 / 198 | 189 / 175 |
| tt setup (ps) | 505 | 93 | 78 | 361 | 57 |
| tt hold (ps) | 54 | -10 | -25 | 23 | -18 |
| tt clock power, 0% activity (uW) | 2.07 | 2.67 | 1.09 | 0.94 | 1.07 |
| tt power, 12.5% activity (uW) | 2.34 | 2.93 | 1.28 | 1.12 | 1.23 |
| tt power, 100% activity (uW) | 4.22 | 4.74 | 2.55 | 2.41 | 2.34 |
| tt leakage min / mean / max (pW) | 4.2 / 8.0 / 11.3 | 10.7 / 16.3 / 22.2 | 10.7 / 15.7 / 20.9 | 3.2 / 7.6 / 10.8 | 10.5 / 16.2 / 22.2 |
| ss clk-Q rise / fall (ps) | 248 / 419 | 474 / 489 | 244 / 216 | 135 / 252 | 260 / 228 |
| ss setup (ps) | 617 | 140 | 104 | 441 | 89 |
| ss hold (ps) | 77 | -5 | -35 | 32 | -23 |
| ss clock power, 0% activity (uW) | 2.07 | 2.64 | 1.07 | 0.94 | 1.07 |
| ss power, 12.5% activity (uW) | 2.35 | 2.90 | 1.25 | 1.12 | 1.22 |
| ss power, 100% activity (uW) | 4.24 | 4.68 | 2.45 | 2.38 | 2.24 |
| ss leakage min / mean / max (pW) | 2.8 / 7.8 / 10.8 | 11.0 / 17.1 / 23.6 | 9.9 / 15.7 / 21.5 | 2.2 / 7.4 / 10.5 | 10.6 / 17.0 / 23.6 |

Leakage per state (pW), columns D CLK Q:

| corner | cell | 000 | 001 | 010 | 011 | 100 | 101 | 110 | 111 |
|---|---|---|---|---|---|---|---|---|---|
| tt | we_tspcff_1 | 4.2 | 8.9 | 8.3 | 10.0 | 4.2 | 7.4 | 11.3 | 10.0 |
| tt | we_tgff_1 | 17.8 | 14.6 | 14.0 | 10.7 | 18.3 | 14.0 | 22.2 | 18.6 |
| tt | dfxtp_1 (kit netlist) | 16.7 | 13.0 | 12.7 | 10.7 | 18.4 | 14.3 | 20.9 | 18.7 |
| tt | we_tspcff_1 (schematic) | 3.3 | 7.9 | 8.3 | 9.9 | 3.2 | 7.5 | 10.8 | 9.9 |
| tt | we_tgff_1 (schematic) | 18.1 | 14.4 | 14.1 | 10.5 | 18.2 | 14.1 | 22.2 | 18.4 |
| ss | we_tspcff_1 | 2.8 | 9.3 | 7.9 | 10.2 | 3.7 | 7.6 | 10.8 | 10.3 |
| ss | we_tgff_1 | 18.6 | 15.1 | 14.3 | 11.0 | 18.8 | 15.1 | 23.6 | 20.2 |
| ss | dfxtp_1 (kit netlist) | 16.7 | 12.3 | 12.2 | 9.9 | 19.0 | 14.5 | 21.5 | 19.2 |
| ss | we_tspcff_1 (schematic) | 2.3 | 8.2 | 7.9 | 10.3 | 2.2 | 7.8 | 10.5 | 10.3 |
| ss | we_tgff_1 (schematic) | 18.9 | 15.1 | 14.3 | 10.6 | 18.9 | 15.1 | 23.6 | 19.8 |

Own-supply share of the power (uW, without pin-driving cost), 0% / 12.5% / 100%:

- tt we_tspcff_1: 0.76 / 0.98 / 2.51
- tt we_tgff_1: 2.33 / 2.57 / 4.25
- tt dfxtp_1 (kit netlist): 0.87 / 1.05 / 2.24
- tt we_tspcff_1 (schematic): 0.43 / 0.58 / 1.60
- tt we_tgff_1 (schematic): 0.85 / 1.00 / 2.04
- ss we_tspcff_1: 0.76 / 0.98 / 2.51
- ss we_tgff_1: 2.29 / 2.53 / 4.17
- ss dfxtp_1 (kit netlist): 0.84 / 1.01 / 2.12
- ss we_tspcff_1 (schematic): 0.42 / 0.56 / 1.56
- ss we_tgff_1 (schematic): 0.84 / 0.98 / 1.92
