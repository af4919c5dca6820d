# Flip-flop comparison

Command: `tclsh bench/ff/ffbench.tcl -corners tt (tt only this time, one process per cell with -cache; `make ffbench` runs tt and ss)`

Same bench and models for every cell: CLK and D through kit buf_1 drivers, Q into a kit inv_1, 1.8 V, 25 C, 50 MHz; tt and ss model corners.  Weldry cells: extracted netlists with parasitics (`build/CELL/CELL.pex.spice`); dfxtp_1: the kit's netlist, no parasitics (reference only).  Power = own supply + cost of driving its CLK and D pins; leakage = supply current x VDD after 50 us, with ngspice gmin 1e-15 (the default 1e-12 S added about 44 pW per cell here).  Setup/hold: pin separation at 10% clk-Q push-out, worst of rising and falling D.  The (schematic) columns run the hand-written netlists, which like the kit's carry no wiring or junction capacitance: they separate circuit from layout.  Definitions: `bench/ff/ffbench.tcl`.

| | we_tspcff_1 | we_tgff_1 | dfxtp_1 (kit netlist) | we_tspcff_1 (schematic) | we_tgff_1 (schematic) |
|---|---|---|---|---|---|
| devices / clocked | 17 / 5 | 24 / 12 | 24 / 12 | 17 / 5 | 24 / 12 |
| tt clk-Q rise / fall (ps) | 174 / 101 | 341 / 362 | 190 / 168 | 90 / 51 | 189 / 175 |
| tt setup (ps) | 438 | 93 | 78 | 239 | 57 |
| tt hold (ps) | 58 | -10 | -25 | 31 | -18 |
| tt clock power, 0% activity (uW) | 0.94 | 2.67 | 1.09 | 0.34 | 1.07 |
| tt power, 12.5% activity (uW) | 1.28 | 2.93 | 1.28 | 0.55 | 1.23 |
| tt power, 100% activity (uW) | 3.60 | 4.74 | 2.55 | 1.92 | 2.34 |
| tt leakage min / mean / max (pW) | 7.0 / 9.4 / 13.7 | 10.7 / 16.3 / 22.1 | 10.7 / 15.7 / 20.9 | 7.1 / 9.2 / 13.5 | 10.5 / 16.2 / 22.2 |

Leakage per state (pW), columns D CLK Q:

| corner | cell | 000 | 001 | 010 | 011 | 100 | 101 | 110 | 111 |
|---|---|---|---|---|---|---|---|---|---|
| tt | we_tspcff_1 | 7.0 | 8.7 | 9.6 | 10.9 | 7.2 | 7.0 | 13.7 | 10.9 |
| tt | we_tgff_1 | 17.8 | 14.6 | 14.0 | 10.7 | 18.2 | 14.0 | 22.1 | 18.6 |
| tt | dfxtp_1 (kit netlist) | 16.7 | 13.0 | 12.7 | 10.7 | 18.4 | 14.3 | 20.9 | 18.7 |
| tt | we_tspcff_1 (schematic) | 7.3 | 7.5 | 9.2 | 10.9 | 7.2 | 7.1 | 13.5 | 11.0 |
| tt | we_tgff_1 (schematic) | 18.1 | 14.4 | 14.1 | 10.5 | 18.2 | 14.1 | 22.2 | 18.4 |

Own-supply share of the power (uW, without pin-driving cost), 0% / 12.5% / 100%:

- tt we_tspcff_1: 0.00 / 0.32 / 2.47
- tt we_tgff_1: 2.33 / 2.57 / 4.25
- tt dfxtp_1 (kit netlist): 0.87 / 1.05 / 2.24
- tt we_tspcff_1 (schematic): 0.02 / 0.20 / 1.47
- tt we_tgff_1 (schematic): 0.85 / 1.00 / 2.04
