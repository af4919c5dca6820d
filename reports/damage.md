# Damaged copies

Made by `make damage` (tests/damage.tcl per kind and cell, then tclsh tests/report.tcl damage).

Caught 3 of 3 made (0 not applicable).

| kind | cell | verdict | figures |
|---|---|---|---|
| contact | we_inv_1 | CAUGHT | polycont 75 215 109 249 removed: lvs mismatch |
| lefpin | we_inv_1 | CAUGHT | pin A moved by 0.270 um: 1 pin(s) off |
| spacing | we_inv_1 | CAUGHT | magic 5 klayout 2 |
