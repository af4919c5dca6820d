# Damaged copies

Made by `make damage` (tests/damage.tcl per kind and cell, then tclsh tests/report.tcl damage).

Caught 140 of 140 made (0 not applicable).

| kind | cell | verdict | figures |
|---|---|---|---|
| contact | we_aoi211_1 | CAUGHT | polycont 69 215 103 249 removed: lvs mismatch |
| contact | we_aoi211_2 | CAUGHT | polycont 77 215 111 249 removed: lvs mismatch |
| contact | we_aoi21_1 | CAUGHT | polycont 31 215 65 249 removed: lvs mismatch |
| contact | we_aoi21_2 | CAUGHT | polycont 31 215 65 249 removed: lvs mismatch |
| contact | we_aoi22_1 | CAUGHT | polycont 69 215 103 249 removed: lvs mismatch |
| contact | we_aoi22_2 | CAUGHT | polycont 77 215 111 249 removed: lvs mismatch |
| contact | we_buf_1 | CAUGHT | polycont 33 215 67 249 removed: lvs mismatch |
| contact | we_buf_2 | CAUGHT | polycont 33 215 67 249 removed: lvs mismatch |
| contact | we_inv_1 | CAUGHT | polycont 75 215 109 249 removed: lvs mismatch |
| contact | we_inv_2 | CAUGHT | polycont 37 215 71 249 removed: lvs mismatch |
| contact | we_nand2_1 | CAUGHT | polycont 37 215 71 249 removed: lvs mismatch |
| contact | we_nand2_2 | CAUGHT | polycont 86 215 120 249 removed: lvs mismatch |
| contact | we_nand3_1 | CAUGHT | polycont 31 215 65 249 removed: lvs mismatch |
| contact | we_nand3_2 | CAUGHT | polycont 85 215 119 249 removed: lvs mismatch |
| contact | we_nor2_1 | CAUGHT | polycont 37 215 71 249 removed: lvs mismatch |
| contact | we_nor2_2 | CAUGHT | polycont 86 215 120 249 removed: lvs mismatch |
| contact | we_nor3_1 | CAUGHT | polycont 31 215 65 249 removed: lvs mismatch |
| contact | we_nor3_2 | CAUGHT | polycont 85 215 119 249 removed: lvs mismatch |
| contact | we_oai211_1 | CAUGHT | polycont 69 215 103 249 removed: lvs mismatch |
| contact | we_oai211_2 | CAUGHT | polycont 77 215 111 249 removed: lvs mismatch |
| contact | we_oai21_1 | CAUGHT | polycont 85 215 119 249 removed: lvs mismatch |
| contact | we_oai21_2 | CAUGHT | polycont 31 215 65 249 removed: lvs mismatch |
| contact | we_oai22_1 | CAUGHT | polycont 57 215 91 249 removed: lvs mismatch |
| contact | we_oai22_2 | CAUGHT | polycont 77 215 111 249 removed: lvs mismatch |
| contact | we_tgff_1 | CAUGHT | polycont 77 157 111 191 removed: lvs mismatch |
| contact | we_tiehi_1 | CAUGHT | polycont 154 215 188 249 removed: lvs mismatch |
| contact | we_tielo_1 | CAUGHT | polycont 154 215 188 249 removed: lvs mismatch |
| contact | we_tspcff_1 | CAUGHT | polycont 1395 283 1429 317 removed: lvs mismatch |
| kitcopy | we_aoi211_1 | CAUGHT | sky130_fd_sc_hd__a211oi_1's own layout: equal to 1 of 26 kit cells of its width |
| kitcopy | we_aoi211_2 | CAUGHT | sky130_fd_sc_hd__a211oi_2's own layout: equal to 1 of 20 kit cells of its width |
| kitcopy | we_aoi21_1 | CAUGHT | sky130_fd_sc_hd__a21oi_1's own layout: equal to 1 of 15 kit cells of its width |
| kitcopy | we_aoi21_2 | CAUGHT | sky130_fd_sc_hd__a21oi_2's own layout: equal to 1 of 46 kit cells of its width |
| kitcopy | we_aoi22_1 | CAUGHT | sky130_fd_sc_hd__a22oi_1's own layout: equal to 1 of 26 kit cells of its width |
| kitcopy | we_aoi22_2 | CAUGHT | sky130_fd_sc_hd__a22oi_2's own layout: equal to 1 of 20 kit cells of its width |
| kitcopy | we_buf_1 | CAUGHT | sky130_fd_sc_hd__buf_1's own layout: equal to 1 of 12 kit cells of its width |
| kitcopy | we_buf_2 | CAUGHT | sky130_fd_sc_hd__buf_2's own layout: equal to 1 of 15 kit cells of its width |
| kitcopy | we_inv_1 | CAUGHT | sky130_fd_sc_hd__inv_1's own layout: equal to 1 of 12 kit cells of its width |
| kitcopy | we_inv_2 | CAUGHT | sky130_fd_sc_hd__inv_2's own layout: equal to 1 of 12 kit cells of its width |
| kitcopy | we_nand2_1 | CAUGHT | sky130_fd_sc_hd__nand2_1's own layout: equal to 1 of 12 kit cells of its width |
| kitcopy | we_nand2_2 | CAUGHT | sky130_fd_sc_hd__nand2_2's own layout: equal to 1 of 21 kit cells of its width |
| kitcopy | we_nand3_1 | CAUGHT | sky130_fd_sc_hd__nand3_1's own layout: equal to 1 of 15 kit cells of its width |
| kitcopy | we_nand3_2 | CAUGHT | sky130_fd_sc_hd__nand3_2's own layout: equal to 1 of 42 kit cells of its width |
| kitcopy | we_nor2_1 | CAUGHT | sky130_fd_sc_hd__nor2_1's own layout: equal to 1 of 12 kit cells of its width |
| kitcopy | we_nor2_2 | CAUGHT | sky130_fd_sc_hd__nor2_2's own layout: equal to 1 of 21 kit cells of its width |
| kitcopy | we_nor3_1 | CAUGHT | sky130_fd_sc_hd__nor3_1's own layout: equal to 1 of 15 kit cells of its width |
| kitcopy | we_nor3_2 | CAUGHT | sky130_fd_sc_hd__nor3_2's own layout: equal to 1 of 42 kit cells of its width |
| kitcopy | we_oai211_1 | CAUGHT | sky130_fd_sc_hd__o211ai_1's own layout: equal to 1 of 26 kit cells of its width |
| kitcopy | we_oai211_2 | CAUGHT | sky130_fd_sc_hd__o211ai_2's own layout: equal to 1 of 20 kit cells of its width |
| kitcopy | we_oai21_1 | CAUGHT | sky130_fd_sc_hd__o21ai_1's own layout: equal to 1 of 15 kit cells of its width |
| kitcopy | we_oai21_2 | CAUGHT | sky130_fd_sc_hd__o21ai_2's own layout: equal to 1 of 46 kit cells of its width |
| kitcopy | we_oai22_1 | CAUGHT | sky130_fd_sc_hd__o22ai_1's own layout: equal to 1 of 21 kit cells of its width |
| kitcopy | we_oai22_2 | CAUGHT | sky130_fd_sc_hd__o22ai_2's own layout: equal to 1 of 20 kit cells of its width |
| kitcopy | we_tgff_1 | CAUGHT | sky130_fd_sc_hd__dfxtp_1's own layout: equal to 1 of 20 kit cells of its width |
| kitcopy | we_tiehi_1 | CAUGHT | sky130_fd_sc_hd__conb_1's own layout: equal to 1 of 12 kit cells of its width |
| kitcopy | we_tielo_1 | CAUGHT | sky130_fd_sc_hd__conb_1's own layout: equal to 1 of 12 kit cells of its width |
| kitcopy | we_tspcff_1 | CAUGHT | sky130_fd_sc_hd__dfxtp_1's own layout: equal to 1 of 20 kit cells of its width |
| lefpin | we_aoi211_1 | CAUGHT | pin A1 moved by 0.430 um: 1 pin(s) off |
| lefpin | we_aoi211_2 | CAUGHT | pin A1 moved by 0.430 um: 1 pin(s) off |
| lefpin | we_aoi21_1 | CAUGHT | pin A1 moved by 0.430 um: 1 pin(s) off |
| lefpin | we_aoi21_2 | CAUGHT | pin A1 moved by 0.430 um: 1 pin(s) off |
| lefpin | we_aoi22_1 | CAUGHT | pin A1 moved by 0.430 um: 1 pin(s) off |
| lefpin | we_aoi22_2 | CAUGHT | pin A1 moved by 0.340 um: 1 pin(s) off |
| lefpin | we_buf_1 | CAUGHT | pin A moved by 0.270 um: 1 pin(s) off |
| lefpin | we_buf_2 | CAUGHT | pin A moved by 0.270 um: 1 pin(s) off |
| lefpin | we_inv_1 | CAUGHT | pin A moved by 0.270 um: 1 pin(s) off |
| lefpin | we_inv_2 | CAUGHT | pin A moved by 0.270 um: 1 pin(s) off |
| lefpin | we_nand2_1 | CAUGHT | pin A moved by 0.270 um: 1 pin(s) off |
| lefpin | we_nand2_2 | CAUGHT | pin A moved by 0.520 um: 1 pin(s) off |
| lefpin | we_nand3_1 | CAUGHT | pin A moved by 0.430 um: 1 pin(s) off |
| lefpin | we_nand3_2 | CAUGHT | pin A moved by 0.430 um: 1 pin(s) off |
| lefpin | we_nor2_1 | CAUGHT | pin A moved by 0.270 um: 1 pin(s) off |
| lefpin | we_nor2_2 | CAUGHT | pin A moved by 0.270 um: 1 pin(s) off |
| lefpin | we_nor3_1 | CAUGHT | pin A moved by 0.430 um: 1 pin(s) off |
| lefpin | we_nor3_2 | CAUGHT | pin A moved by 0.270 um: 1 pin(s) off |
| lefpin | we_oai211_1 | CAUGHT | pin A1 moved by 0.430 um: 1 pin(s) off |
| lefpin | we_oai211_2 | CAUGHT | pin A1 moved by 0.430 um: 1 pin(s) off |
| lefpin | we_oai21_1 | CAUGHT | pin A1 moved by 0.430 um: 1 pin(s) off |
| lefpin | we_oai21_2 | CAUGHT | pin A1 moved by 0.430 um: 1 pin(s) off |
| lefpin | we_oai22_1 | CAUGHT | pin A1 moved by 0.430 um: 1 pin(s) off |
| lefpin | we_oai22_2 | CAUGHT | pin A1 moved by 0.430 um: 1 pin(s) off |
| lefpin | we_tgff_1 | CAUGHT | pin D moved by 0.430 um: 1 pin(s) off |
| lefpin | we_tiehi_1 | CAUGHT | pin HI moved by 0.770 um: 1 pin(s) off |
| lefpin | we_tielo_1 | CAUGHT | pin LO moved by 0.350 um: 1 pin(s) off |
| lefpin | we_tspcff_1 | CAUGHT | pin D moved by 0.430 um: 1 pin(s) off |
| spacing | we_aoi211_1 | CAUGHT | magic 5 klayout 2 |
| spacing | we_aoi211_2 | CAUGHT | magic 5 klayout 2 |
| spacing | we_aoi21_1 | CAUGHT | magic 5 klayout 2 |
| spacing | we_aoi21_2 | CAUGHT | magic 5 klayout 2 |
| spacing | we_aoi22_1 | CAUGHT | magic 5 klayout 2 |
| spacing | we_aoi22_2 | CAUGHT | magic 5 klayout 2 |
| spacing | we_buf_1 | CAUGHT | magic 5 klayout 2 |
| spacing | we_buf_2 | CAUGHT | magic 5 klayout 2 |
| spacing | we_inv_1 | CAUGHT | magic 5 klayout 2 |
| spacing | we_inv_2 | CAUGHT | magic 5 klayout 2 |
| spacing | we_nand2_1 | CAUGHT | magic 5 klayout 2 |
| spacing | we_nand2_2 | CAUGHT | magic 5 klayout 2 |
| spacing | we_nand3_1 | CAUGHT | magic 5 klayout 2 |
| spacing | we_nand3_2 | CAUGHT | magic 5 klayout 2 |
| spacing | we_nor2_1 | CAUGHT | magic 5 klayout 2 |
| spacing | we_nor2_2 | CAUGHT | magic 5 klayout 2 |
| spacing | we_nor3_1 | CAUGHT | magic 5 klayout 2 |
| spacing | we_nor3_2 | CAUGHT | magic 5 klayout 2 |
| spacing | we_oai211_1 | CAUGHT | magic 5 klayout 2 |
| spacing | we_oai211_2 | CAUGHT | magic 5 klayout 2 |
| spacing | we_oai21_1 | CAUGHT | magic 5 klayout 2 |
| spacing | we_oai21_2 | CAUGHT | magic 5 klayout 2 |
| spacing | we_oai22_1 | CAUGHT | magic 5 klayout 2 |
| spacing | we_oai22_2 | CAUGHT | magic 5 klayout 2 |
| spacing | we_tgff_1 | CAUGHT | magic 12 klayout 2 |
| spacing | we_tiehi_1 | CAUGHT | magic 5 klayout 2 |
| spacing | we_tielo_1 | CAUGHT | magic 5 klayout 2 |
| spacing | we_tspcff_1 | CAUGHT | magic 5 klayout 2 |
| template | we_aoi211_1 | CAUGHT | nwell lower edge at 1.355 um: no nwell rectangle -38 261 590 582 (x -0.19 past each edge, y 1.305..2.91) |
| template | we_aoi211_2 | CAUGHT | nwell lower edge at 1.355 um: no nwell rectangle -38 261 866 582 (x -0.19 past each edge, y 1.305..2.91) |
| template | we_aoi21_1 | CAUGHT | nwell lower edge at 1.355 um: no nwell rectangle -38 261 406 582 (x -0.19 past each edge, y 1.305..2.91) |
| template | we_aoi21_2 | CAUGHT | nwell lower edge at 1.355 um: no nwell rectangle -38 261 682 582 (x -0.19 past each edge, y 1.305..2.91) |
| template | we_aoi22_1 | CAUGHT | nwell lower edge at 1.355 um: no nwell rectangle -38 261 590 582 (x -0.19 past each edge, y 1.305..2.91) |
| template | we_aoi22_2 | CAUGHT | nwell lower edge at 1.355 um: no nwell rectangle -38 261 866 582 (x -0.19 past each edge, y 1.305..2.91) |
| template | we_buf_1 | CAUGHT | nwell lower edge at 1.355 um: no nwell rectangle -38 261 314 582 (x -0.19 past each edge, y 1.305..2.91) |
| template | we_buf_2 | CAUGHT | nwell lower edge at 1.355 um: no nwell rectangle -38 261 406 582 (x -0.19 past each edge, y 1.305..2.91) |
| template | we_inv_1 | CAUGHT | nwell lower edge at 1.355 um: no nwell rectangle -38 261 314 582 (x -0.19 past each edge, y 1.305..2.91) |
| template | we_inv_2 | CAUGHT | nwell lower edge at 1.355 um: no nwell rectangle -38 261 314 582 (x -0.19 past each edge, y 1.305..2.91) |
| template | we_nand2_1 | CAUGHT | nwell lower edge at 1.355 um: no nwell rectangle -38 261 314 582 (x -0.19 past each edge, y 1.305..2.91) |
| template | we_nand2_2 | CAUGHT | nwell lower edge at 1.355 um: no nwell rectangle -38 261 498 582 (x -0.19 past each edge, y 1.305..2.91) |
| template | we_nand3_1 | CAUGHT | nwell lower edge at 1.355 um: no nwell rectangle -38 261 406 582 (x -0.19 past each edge, y 1.305..2.91) |
| template | we_nand3_2 | CAUGHT | nwell lower edge at 1.355 um: no nwell rectangle -38 261 774 582 (x -0.19 past each edge, y 1.305..2.91) |
| template | we_nor2_1 | CAUGHT | nwell lower edge at 1.355 um: no nwell rectangle -38 261 314 582 (x -0.19 past each edge, y 1.305..2.91) |
| template | we_nor2_2 | CAUGHT | nwell lower edge at 1.355 um: no nwell rectangle -38 261 498 582 (x -0.19 past each edge, y 1.305..2.91) |
| template | we_nor3_1 | CAUGHT | nwell lower edge at 1.355 um: no nwell rectangle -38 261 406 582 (x -0.19 past each edge, y 1.305..2.91) |
| template | we_nor3_2 | CAUGHT | nwell lower edge at 1.355 um: no nwell rectangle -38 261 774 582 (x -0.19 past each edge, y 1.305..2.91) |
| template | we_oai211_1 | CAUGHT | nwell lower edge at 1.355 um: no nwell rectangle -38 261 590 582 (x -0.19 past each edge, y 1.305..2.91) |
| template | we_oai211_2 | CAUGHT | nwell lower edge at 1.355 um: no nwell rectangle -38 261 866 582 (x -0.19 past each edge, y 1.305..2.91) |
| template | we_oai21_1 | CAUGHT | nwell lower edge at 1.355 um: no nwell rectangle -38 261 406 582 (x -0.19 past each edge, y 1.305..2.91) |
| template | we_oai21_2 | CAUGHT | nwell lower edge at 1.355 um: no nwell rectangle -38 261 682 582 (x -0.19 past each edge, y 1.305..2.91) |
| template | we_oai22_1 | CAUGHT | nwell lower edge at 1.355 um: no nwell rectangle -38 261 590 582 (x -0.19 past each edge, y 1.305..2.91) |
| template | we_oai22_2 | CAUGHT | nwell lower edge at 1.355 um: no nwell rectangle -38 261 866 582 (x -0.19 past each edge, y 1.305..2.91) |
| template | we_tgff_1 | CAUGHT | nwell lower edge at 1.355 um: no nwell rectangle -38 261 1510 582 (x -0.19 past each edge, y 1.305..2.91) |
| template | we_tiehi_1 | CAUGHT | nwell lower edge at 1.355 um: no nwell rectangle -38 261 314 582 (x -0.19 past each edge, y 1.305..2.91) |
| template | we_tielo_1 | CAUGHT | nwell lower edge at 1.355 um: no nwell rectangle -38 261 314 582 (x -0.19 past each edge, y 1.305..2.91) |
| template | we_tspcff_1 | CAUGHT | nwell lower edge at 1.355 um: no nwell rectangle -38 261 1694 582 (x -0.19 past each edge, y 1.305..2.91) |
