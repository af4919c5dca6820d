# Flip-flop comparison

Command: `make ffbench`

Same bench and models for every cell: CLK and D through kit buf_1 drivers, Q into a kit inv_1, 1.8 V, 25 C, 50 MHz; tt and ss model corners.  Weldry cells: extracted netlists with parasitics (`build/CELL/CELL.pex.spice`); dfxtp_1: the kit's netlist, no parasitics (reference only).  Power = own supply + cost of driving its CLK and D pins; leakage = supply current x VDD after 50 us, with ngspice gmin 1e-15 (the default 1e-12 S added about 44 pW per cell here).  Setup/hold: pin separation at 10% clk-Q push-out, worst of rising and falling D.  The (schematic) columns run the hand-written netlists, which like the kit's carry no wiring or junction capacitance: they separate circuit from layout.  Definitions: `bench/ff/ffbench.tcl`.

Not measured (no netlist yet): we_tspcff_1, we_tspcff_1 (schematic)

| | we_tgff_1 | dfxtp_1 (kit netlist) | we_tgff_1 (schematic) |
|---|---|---|---|
| devices / clocked | 24 / 12 | 24 / 12 | 24 / 12 |
| tt clk-Q rise / fall (ps) | 340 / 362 | 190 / 168 | 189 / 175 |
| tt setup (ps) | 95 | 78 | 57 |
| tt hold (ps) | -10 | -25 | -18 |
| tt clock power, 0% activity (uW) | 2.66 | 1.09 | 1.07 |
| tt power, 12.5% activity (uW) | 2.92 | 1.28 | 1.23 |
| tt power, 100% activity (uW) | 4.73 | 2.55 | 2.34 |
| tt leakage min / mean / max (pW) | 10.7 / 16.3 / 22.2 | 10.7 / 15.7 / 20.9 | 10.5 / 16.2 / 22.2 |
| ss clk-Q rise / fall (ps) | 474 / 488 | 244 / 216 | 260 / 228 |
| ss setup (ps) | 141 | 104 | 89 |
| ss hold (ps) | -6 | -35 | -23 |
| ss clock power, 0% activity (uW) | 2.64 | 1.07 | 1.07 |
| ss power, 12.5% activity (uW) | 2.90 | 1.25 | 1.22 |
| ss power, 100% activity (uW) | 4.68 | 2.45 | 2.24 |
| ss leakage min / mean / max (pW) | 11.0 / 17.1 / 23.6 | 9.9 / 15.7 / 21.5 | 10.6 / 17.0 / 23.6 |

Leakage per state (pW), columns D CLK Q:

| corner | cell | 000 | 001 | 010 | 011 | 100 | 101 | 110 | 111 |
|---|---|---|---|---|---|---|---|---|---|
| tt | we_tgff_1 | 17.8 | 14.6 | 14.0 | 10.7 | 18.0 | 14.0 | 22.2 | 18.6 |
| tt | dfxtp_1 (kit netlist) | 16.7 | 13.0 | 12.7 | 10.7 | 18.4 | 14.3 | 20.9 | 18.7 |
| tt | we_tgff_1 (schematic) | 18.1 | 14.4 | 14.1 | 10.5 | 18.2 | 14.1 | 22.2 | 18.4 |
| ss | we_tgff_1 | 18.6 | 15.1 | 14.3 | 11.0 | 18.9 | 15.1 | 23.6 | 20.2 |
| ss | dfxtp_1 (kit netlist) | 16.7 | 12.3 | 12.2 | 9.9 | 19.0 | 14.5 | 21.5 | 19.2 |
| ss | we_tgff_1 (schematic) | 18.9 | 15.1 | 14.3 | 10.6 | 18.9 | 15.1 | 23.6 | 19.8 |

Own-supply share of the power (uW, without pin-driving cost), 0% / 12.5% / 100%:

- tt we_tgff_1: 2.32 / 2.57 / 4.25
- tt dfxtp_1 (kit netlist): 0.87 / 1.05 / 2.24
- tt we_tgff_1 (schematic): 0.85 / 1.00 / 2.04
- ss we_tgff_1: 2.28 / 2.52 / 4.17
- ss dfxtp_1 (kit netlist): 0.84 / 1.01 / 2.12
- ss we_tgff_1 (schematic): 0.84 / 0.98 / 1.92
