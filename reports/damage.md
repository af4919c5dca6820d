# Damaged copies

Made by `make damage` (tests/damage.tcl per kind and cell, then tclsh tests/report.tcl damage).

Caught 84 of 84 made (0 not applicable).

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
