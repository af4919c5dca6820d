# Flip-flop comparison

Command: `make ffbench`

Same bench and models for every cell: CLK and D through kit buf_1 drivers, Q into a kit inv_1, 1.8 V, 25 C, 50 MHz; tt and ss model corners.  Weldry cells: extracted netlists with parasitics (`build/CELL/CELL.pex.spice`); dfxtp_1: the kit's netlist, no parasitics (reference only).  Power = own supply + cost of driving its CLK and D pins; leakage = supply current x VDD.  Setup/hold: pin separation at 10% clk-Q push-out, worst of rising and falling D.  The (schematic) columns run the hand-written netlists, which like the kit's carry no wiring or junction capacitance: they separate circuit from layout.  Definitions: `bench/ff/ffbench.tcl`.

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
| tt leakage min / mean / max (pW) | 53.8 / 59.7 / 65.8 | 54.0 / 59.2 / 64.6 | 53.8 / 59.8 / 65.9 |
| ss clk-Q rise / fall (ps) | 474 / 488 | 244 / 216 | 260 / 228 |
| ss setup (ps) | 141 | 104 | 89 |
| ss hold (ps) | -6 | -35 | -23 |
| ss clock power, 0% activity (uW) | 2.64 | 1.07 | 1.07 |
| ss power, 12.5% activity (uW) | 2.90 | 1.25 | 1.22 |
| ss power, 100% activity (uW) | 4.68 | 2.45 | 2.24 |
| ss leakage min / mean / max (pW) | 53.7 / 60.1 / 66.7 | 52.9 / 58.8 / 64.7 | 53.5 / 60.2 / 66.9 |

Leakage per state (pW), columns D CLK Q:

| corner | cell | 000 | 001 | 010 | 011 | 100 | 101 | 110 | 111 |
|---|---|---|---|---|---|---|---|---|---|
| tt | we_tgff_1 | 61.4 | 58.1 | 57.6 | 53.8 | 61.4 | 57.6 | 65.8 | 61.7 |
| tt | dfxtp_1 (kit netlist) | 60.2 | 56.6 | 56.4 | 54.0 | 61.9 | 58.0 | 64.6 | 62.0 |
| tt | we_tgff_1 (schematic) | 61.5 | 58.1 | 57.8 | 53.8 | 61.6 | 57.8 | 65.9 | 61.7 |
| ss | we_tgff_1 | 61.8 | 58.1 | 57.4 | 53.7 | 61.8 | 58.2 | 66.7 | 62.9 |
| ss | dfxtp_1 (kit netlist) | 59.8 | 55.5 | 55.4 | 52.9 | 62.1 | 57.7 | 64.7 | 62.2 |
| ss | we_tgff_1 (schematic) | 62.0 | 58.4 | 57.6 | 53.5 | 62.0 | 58.4 | 66.9 | 62.8 |

Own-supply share of the power (uW, without pin-driving cost), 0% / 12.5% / 100%:

- tt we_tgff_1: 2.32 / 2.57 / 4.25
- tt dfxtp_1 (kit netlist): 0.87 / 1.05 / 2.24
- tt we_tgff_1 (schematic): 0.85 / 1.00 / 2.04
- ss we_tgff_1: 2.28 / 2.52 / 4.17
- ss dfxtp_1 (kit netlist): 0.84 / 1.01 / 2.12
- ss we_tgff_1 (schematic): 0.84 / 0.98 / 1.92
