# Logic damage: inputs swapped, inner node cut

Made by `make damage-logic`: tests/damage_swap.tcl and tests/damage_cut.tcl on every present cell (build/damage/KIND/CELL/verdict.txt), then `tclsh tests/report.tcl damage-logic`. A copy is caught when LVS reports a mismatch AND the functional proof (ngspice on the copy's extracted netlist with parasitics against the Verilog model, tt and ss) finds mismatching vectors; in a flip-flop's keeper stack node (not the named tspcff node) LVS decides and the proof's verdict is shown (a keeper cut leaves the latch holding on charge: we_tgff_1's held both values for 100 us at tt and ss).

- swap: the first pair of inputs whose swap changes the truth table of tcl/cells.tcl, labels swapped.
- cut: an inner series node (no pin, only sources and drains) cut in every finger (pieces whose nets in the clean extraction share the same gates); we_tspcff_1: its slave discharge node ns between XN8 and XN6.

Caught 36 of 36 made.

| kind | made | caught | missed | not applicable |
|---|---|---|---|---|
| swap | 14 | 14 | - | we_inv_1, we_inv_2, we_buf_1, we_buf_2, we_tiehi_1, we_tielo_1, we_nand2_1, we_nand2_2, we_nand3_1, we_nand3_2, we_nor2_1, we_nor2_2, we_nor3_1, we_nor3_2 |
| cut | 22 | 22 | - | we_inv_1, we_inv_2, we_buf_1, we_buf_2, we_tiehi_1, we_tielo_1 |

| kind | cell | verdict | figures |
|---|---|---|---|
| swap | we_inv_1 | not applicable | no pair of inputs (A) whose swap changes ~A: symmetric or single input |
| swap | we_inv_2 | not applicable | no pair of inputs (A) whose swap changes ~A: symmetric or single input |
| swap | we_buf_1 | not applicable | no pair of inputs (A) whose swap changes A: symmetric or single input |
| swap | we_buf_2 | not applicable | no pair of inputs (A) whose swap changes A: symmetric or single input |
| swap | we_tiehi_1 | not applicable | no pair of inputs (none) whose swap changes 1'b1: symmetric or single input |
| swap | we_tielo_1 | not applicable | no pair of inputs (none) whose swap changes 1'b0: symmetric or single input |
| swap | we_nand2_1 | not applicable | no pair of inputs (A, B) whose swap changes ~(A&B): symmetric or single input |
| swap | we_nand2_2 | not applicable | no pair of inputs (A, B) whose swap changes ~(A&B): symmetric or single input |
| swap | we_nand3_1 | not applicable | no pair of inputs (A, B, C) whose swap changes ~(A&B&C): symmetric or single input |
| swap | we_nand3_2 | not applicable | no pair of inputs (A, B, C) whose swap changes ~(A&B&C): symmetric or single input |
| swap | we_nor2_1 | not applicable | no pair of inputs (A, B) whose swap changes ~(A/B): symmetric or single input |
| swap | we_nor2_2 | not applicable | no pair of inputs (A, B) whose swap changes ~(A/B): symmetric or single input |
| swap | we_nor3_1 | not applicable | no pair of inputs (A, B, C) whose swap changes ~(A/B/C): symmetric or single input |
| swap | we_nor3_2 | not applicable | no pair of inputs (A, B, C) whose swap changes ~(A/B/C): symmetric or single input |
| swap | we_aoi21_1 | CAUGHT | A1<->B1 function differs in 2 of 8 input combinations; labels A1 x1 B1 x1 swapped; flow rc 1, lvs mismatch (why_lvs we_aoi21_1: pins differ: B1 VPWR A2 A1 VGND VPB Y VNB / {(no matching pin)} VPWR A2 {(no matching pin)} VGND VPB Y VNB; why_lvs we_aoi21_1: unmatched pin; why_lvs report says: failed pin matching; why_lvs report says: Top level cell failed pin matching; why_lvs no unique match in final result); verify we_aoi21_1: FAIL all input combinations, tt 8/11 min1=-0.000V max0=1.800V; ss 8/11 min1=-0.000V max0=1.600V (6 mismatching samples) |
| swap | we_aoi21_2 | CAUGHT | A1<->B1 function differs in 2 of 8 input combinations; labels A1 x1 B1 x1 swapped; flow rc 1, lvs mismatch (why_lvs we_aoi21_2: pins differ: VNB Y VPWR A1 B1 VPB A2 VGND / VNB Y VPWR {(no matching pin)} {(no matching pin)} VPB A2 VGND; why_lvs we_aoi21_2: unmatched pin; why_lvs report says: failed pin matching; why_lvs report says: Top level cell failed pin matching; why_lvs no unique match in final result); verify we_aoi21_2: FAIL all input combinations, tt 8/11 min1=-0.000V max0=1.800V; ss 8/11 min1=-0.000V max0=1.600V (6 mismatching samples) |
| swap | we_aoi22_1 | CAUGHT | A1<->B1 function differs in 4 of 16 input combinations; labels A1 x1 B1 x1 swapped; flow rc 1, lvs mismatch (why_lvs we_aoi22_1: pins differ: B1 A2 VGND A1 B2 VPWR Y VNB VPB / {(no matching pin)} A2 VGND {(no matching pin)} B2 VPWR Y VNB VPB; why_lvs we_aoi22_1: unmatched pin; why_lvs report says: failed pin matching; why_lvs report says: Top level cell failed pin matching; why_lvs no unique match in final result); verify we_aoi22_1: FAIL all input combinations, tt 21/27 min1=-0.000V max0=1.800V; ss 21/27 min1=-0.000V max0=1.600V (12 mismatching samples) |
| swap | we_aoi22_2 | CAUGHT | A1<->B1 function differs in 4 of 16 input combinations; labels A1 x1 B1 x1 swapped; flow rc 1, lvs mismatch (why_lvs we_aoi22_2: pins differ: VNB Y VGND VPB B1 A2 A1 B2 VPWR / VNB Y VGND VPB {(no matching pin)} A2 {(no matching pin)} B2 VPWR; why_lvs we_aoi22_2: unmatched pin; why_lvs report says: failed pin matching; why_lvs report says: Top level cell failed pin matching; why_lvs no unique match in final result); verify we_aoi22_2: FAIL all input combinations, tt 21/27 min1=-0.000V max0=1.800V; ss 21/27 min1=-0.000V max0=1.600V (12 mismatching samples) |
| swap | we_aoi211_1 | CAUGHT | A1<->B1 function differs in 2 of 16 input combinations; labels A1 x1 B1 x1 swapped; flow rc 1, lvs mismatch (why_lvs we_aoi211_1: pins differ: Y VNB VPB VGND B1 A2 A1 C1 VPWR / Y VNB VPB VGND {(no matching pin)} A2 {(no matching pin)} C1 VPWR; why_lvs we_aoi211_1: unmatched pin; why_lvs report says: failed pin matching; why_lvs report says: Top level cell failed pin matching; why_lvs no unique match in final result); verify we_aoi211_1: FAIL all input combinations, tt 22/27 min1=0.000V max0=1.800V; ss 22/27 min1=0.000V max0=1.600V (10 mismatching samples) |
| swap | we_aoi211_2 | CAUGHT | A1<->B1 function differs in 2 of 16 input combinations; labels A1 x1 B1 x1 swapped; flow rc 1, lvs mismatch (why_lvs we_aoi211_2: pins differ: Y VNB VPB VGND B1 A2 A1 C1 VPWR / Y VNB VPB VGND {(no matching pin)} A2 {(no matching pin)} C1 VPWR; why_lvs we_aoi211_2: unmatched pin; why_lvs report says: failed pin matching; why_lvs report says: Top level cell failed pin matching; why_lvs no unique match in final result); verify we_aoi211_2: FAIL all input combinations, tt 22/27 min1=0.000V max0=1.800V; ss 22/27 min1=0.000V max0=1.600V (10 mismatching samples) |
| swap | we_oai21_1 | CAUGHT | A1<->B1 function differs in 2 of 8 input combinations; labels A1 x1 B1 x1 swapped; flow rc 1, lvs mismatch (why_lvs we_oai21_1: pins differ: B1 VPWR A2 A1 VGND VPB Y VNB / {(no matching pin)} VPWR A2 {(no matching pin)} VGND VPB Y VNB; why_lvs we_oai21_1: unmatched pin; why_lvs report says: failed pin matching; why_lvs report says: Top level cell failed pin matching; why_lvs no unique match in final result); verify we_oai21_1: FAIL all input combinations, tt 8/11 min1=0.000V max0=1.800V; ss 8/11 min1=0.000V max0=1.600V (6 mismatching samples) |
| swap | we_oai21_2 | CAUGHT | A1<->B1 function differs in 2 of 8 input combinations; labels A1 x1 B1 x1 swapped; flow rc 1, lvs mismatch (why_lvs we_oai21_2: pins differ: VPB A1 VGND B1 VPWR A2 VNB Y / VPB {(no matching pin)} VGND {(no matching pin)} VPWR A2 VNB Y; why_lvs we_oai21_2: unmatched pin; why_lvs report says: failed pin matching; why_lvs report says: Top level cell failed pin matching; why_lvs no unique match in final result); verify we_oai21_2: FAIL all input combinations, tt 8/11 min1=0.000V max0=1.800V; ss 8/11 min1=0.000V max0=1.600V (6 mismatching samples) |
| swap | we_oai22_1 | CAUGHT | A1<->B1 function differs in 4 of 16 input combinations; labels A1 x1 B1 x1 swapped; flow rc 1, lvs mismatch (why_lvs we_oai22_1: pins differ: B1 A2 A1 VGND B2 VPWR Y VNB VPB / {(no matching pin)} A2 {(no matching pin)} VGND B2 VPWR Y VNB VPB; why_lvs we_oai22_1: unmatched pin; why_lvs report says: failed pin matching; why_lvs report says: Top level cell failed pin matching; why_lvs no unique match in final result); verify we_oai22_1: FAIL all input combinations, tt 20/27 min1=0.000V max0=1.800V; ss 20/27 min1=0.000V max0=1.600V (14 mismatching samples) |
| swap | we_oai22_2 | CAUGHT | A1<->B1 function differs in 4 of 16 input combinations; labels A1 x1 B1 x1 swapped; flow rc 1, lvs mismatch (why_lvs we_oai22_2: pins differ: Y VPB VNB VPWR B1 A2 A1 B2 VGND / Y VPB VNB VPWR {(no matching pin)} A2 {(no matching pin)} B2 VGND; why_lvs we_oai22_2: unmatched pin; why_lvs report says: failed pin matching; why_lvs report says: Top level cell failed pin matching; why_lvs no unique match in final result); verify we_oai22_2: FAIL all input combinations, tt 20/27 min1=0.000V max0=1.800V; ss 20/27 min1=0.000V max0=1.600V (14 mismatching samples) |
| swap | we_oai211_1 | CAUGHT | A1<->B1 function differs in 2 of 16 input combinations; labels A1 x1 B1 x1 swapped; flow rc 1, lvs mismatch (why_lvs we_oai211_1: pins differ: VPWR B1 VGND A2 A1 C1 VNB Y VPB / VPWR {(no matching pin)} VGND A2 {(no matching pin)} C1 VNB Y VPB; why_lvs we_oai211_1: unmatched pin; why_lvs report says: failed pin matching; why_lvs report says: Top level cell failed pin matching; why_lvs no unique match in final result); verify we_oai211_1: FAIL all input combinations, tt 21/27 min1=0.000V max0=1.800V; ss 21/27 min1=0.000V max0=1.600V (12 mismatching samples) |
| swap | we_oai211_2 | CAUGHT | A1<->B1 function differs in 2 of 16 input combinations; labels A1 x1 B1 x1 swapped; flow rc 1, lvs mismatch (why_lvs we_oai211_2: pins differ: VNB Y VPB VPWR B1 A2 A1 C1 VGND / VNB Y VPB VPWR {(no matching pin)} A2 {(no matching pin)} C1 VGND; why_lvs we_oai211_2: unmatched pin; why_lvs report says: failed pin matching; why_lvs report says: Top level cell failed pin matching; why_lvs no unique match in final result); verify we_oai211_2: FAIL all input combinations, tt 21/27 min1=0.000V max0=1.800V; ss 21/27 min1=0.000V max0=1.600V (12 mismatching samples) |
| swap | we_tspcff_1 | CAUGHT | D<->CLK function differs in 2 of 4 input combinations; labels D x1 CLK x1 swapped; flow rc 1, lvs mismatch (why_lvs we_tspcff_1: pins differ: D VGND CLK VNB Q VPB VPWR / {(no matching pin)} VGND {(no matching pin)} VNB Q VPB VPWR; why_lvs we_tspcff_1: unmatched pin; why_lvs report says: failed pin matching; why_lvs report says: Top level cell failed pin matching; why_lvs no unique match in final result); verify we_tspcff_1: FAIL D sequence, tt 49/96 min1=1.800V max0=1.800V; ss 46/96 min1=1.600V max0=1.600V (97 mismatching samples) |
| swap | we_tgff_1 | CAUGHT | D<->CLK function differs in 2 of 4 input combinations; labels D x1 CLK x1 swapped; flow rc 1, lvs mismatch (why_lvs we_tgff_1: pins differ: D CLK Q VNB VPB VGND VPWR / {(no matching pin)} {(no matching pin)} Q VNB VPB VGND VPWR; why_lvs we_tgff_1: unmatched pin; why_lvs report says: failed pin matching; why_lvs report says: Top level cell failed pin matching; why_lvs no unique match in final result); verify we_tgff_1: FAIL D sequence, tt 46/96 min1=1.800V max0=1.800V; ss 49/96 min1=1.600V max0=1.602V (97 mismatching samples) |
| cut | we_inv_1 | not applicable | the schematic has no inner series node (every source/drain net is a pin, a rail or a gate) |
| cut | we_inv_2 | not applicable | the schematic has no inner series node (every source/drain net is a pin, a rail or a gate) |
| cut | we_buf_1 | not applicable | the schematic has no inner series node (every source/drain net is a pin, a rail or a gate) |
| cut | we_buf_2 | not applicable | the schematic has no inner series node (every source/drain net is a pin, a rail or a gate) |
| cut | we_tiehi_1 | not applicable | the schematic has no inner series node (every source/drain net is a pin, a rail or a gate) |
| cut | we_tielo_1 | not applicable | the schematic has no inner series node (every source/drain net is a pin, a rail or a gate) |
| cut | we_nand2_1 | CAUGHT | n-stack node 0 of 1 (net a_110_47# between gates A/B) cut in 1 piece(s): (110 47 166 131 by slit 120 47 156 131) (.mag units); flow rc 1, lvs mismatch (why_lvs we_nand2_1: net counts differ: 9 / 8; why_lvs we_nand2_1: badnets present; why_lvs we_nand2_1: unmatched pin; why_lvs report says: Netlists do not match; why_lvs report says: failed pin matching; why_lvs report says: Top level cell failed pin matching; why_lvs no unique match in final result); verify we_nand2_1: FAIL all input combinations, tt 3/7 min1=1.800V max0=1.973V; ss 3/7 min1=1.600V max0=1.764V (8 mismatching samples) |
| cut | we_nand2_2 | CAUGHT | n-stack node 0 of 2 (net a_116_47# between gates A/B) cut in 2 piece(s): (116 47 172 131 by slit 126 47 162 131), (288 47 344 131 by slit 298 47 334 131) (.mag units); flow rc 1, lvs mismatch (why_lvs we_nand2_2: device counts differ: {sky130_fd_pr__pfet_01v8_hvt 2} {sky130_fd_pr__nfet_01v8 2} / {sky130_fd_pr__pfet_01v8_hvt 2} {sky130_fd_pr__nfet_01v8 4}; why_lvs we_nand2_2: badnets present; why_lvs we_nand2_2: badelements present; why_lvs we_nand2_2: pins differ: Y VGND VNB A B VPB VPWR {(no matching pin)} {(no matching pin)} / {(no matching pin)} {(no matching pin)} {(no matching pin)} {(no matching pin)} {(no matching pin)} {(no matching pin)} {(no matching pin)} B VNB; why_lvs we_nand2_2: unmatched pin; why_lvs report says: Netlists do not match; why_lvs report says: failed pin matching; why_lvs report says: Top level cell failed pin matching; why_lvs no unique match in final result); verify we_nand2_2: FAIL all input combinations, tt 3/7 min1=1.800V max0=2.036V; ss 3/7 min1=1.600V max0=1.836V (8 mismatching samples) |
| cut | we_nand3_1 | CAUGHT | n-stack node 0 of 2 (net a_109_47# between gates B/C) cut in 1 piece(s): (109 47 175 131 by slit 119 47 165 131) (.mag units); flow rc 1, lvs mismatch (why_lvs we_nand3_1: net counts differ: 11 / 10; why_lvs we_nand3_1: badnets present; why_lvs report says: Netlists do not match; why_lvs no unique match in final result); verify we_nand3_1: FAIL all input combinations, tt 7/15 min1=1.800V max0=1.979V; ss 7/15 min1=1.600V max0=1.796V (16 mismatching samples) |
| cut | we_nand3_2 | CAUGHT | n-stack node 0 of 4 (net a_109_47# between gates A/B) cut in 2 piece(s): (109 47 175 131 by slit 119 47 165 131), (549 47 615 131 by slit 559 47 605 131) (.mag units); flow rc 1, lvs mismatch (why_lvs we_nand3_2: device counts differ: {sky130_fd_pr__nfet_01v8 5} {sky130_fd_pr__pfet_01v8_hvt 3} / {sky130_fd_pr__nfet_01v8 6} {sky130_fd_pr__pfet_01v8_hvt 3}; why_lvs we_nand3_2: net counts differ: 13 / 12; why_lvs we_nand3_2: badnets present; why_lvs we_nand3_2: badelements present; why_lvs we_nand3_2: pins differ: Y A VGND B C VPWR / {(no matching pin)} {(no matching pin)} VGND B C {(no matching pin)}; why_lvs we_nand3_2: unmatched pin; why_lvs report says: Netlists do not match; why_lvs no unique match in final result); verify we_nand3_2: FAIL all input combinations, tt 7/15 min1=1.800V max0=2.086V; ss 7/15 min1=1.600V max0=1.870V (16 mismatching samples) |
| cut | we_nor2_1 | CAUGHT | p-stack node 0 of 1 (net a_110_297# between gates A/B) cut in 1 piece(s): (110 297 166 497 by slit 120 297 156 497) (.mag units); flow rc 1, lvs mismatch (why_lvs we_nor2_1: net counts differ: 9 / 8; why_lvs we_nor2_1: badnets present; why_lvs report says: Netlists do not match; why_lvs no unique match in final result); verify we_nor2_1: FAIL all input combinations, tt 4/7 min1=-0.072V max0=0.000V; ss 4/7 min1=-0.071V max0=0.000V (6 mismatching samples) |
| cut | we_nor2_2 | CAUGHT | p-stack node 0 of 2 (net a_116_297# between gates A/B) cut in 2 piece(s): (116 297 172 497 by slit 126 297 162 497), (288 297 344 497 by slit 298 297 334 497) (.mag units); flow rc 1, lvs mismatch (why_lvs we_nor2_2: device counts differ: {sky130_fd_pr__pfet_01v8_hvt 2} {sky130_fd_pr__nfet_01v8 2} / {sky130_fd_pr__pfet_01v8_hvt 4} {sky130_fd_pr__nfet_01v8 2}; why_lvs we_nor2_2: badnets present; why_lvs we_nor2_2: badelements present; why_lvs we_nor2_2: pins differ: VPWR Y VNB VGND A B VPB {(no matching pin)} {(no matching pin)} / {(no matching pin)} {(no matching pin)} {(no matching pin)} {(no matching pin)} {(no matching pin)} {(no matching pin)} {(no matching pin)} B Y; why_lvs we_nor2_2: unmatched pin; why_lvs report says: Netlists do not match; why_lvs report says: failed pin matching; why_lvs report says: Top level cell failed pin matching; why_lvs no unique match in final result); verify we_nor2_2: FAIL all input combinations, tt 4/7 min1=-0.104V max0=0.000V; ss 4/7 min1=-0.106V max0=0.000V (6 mismatching samples) |
| cut | we_nor3_1 | CAUGHT | p-stack node 0 of 2 (net a_109_297# between gates B/C) cut in 1 piece(s): (109 297 175 497 by slit 119 297 165 497) (.mag units); flow rc 1, lvs mismatch (why_lvs we_nor3_1: net counts differ: 11 / 10; why_lvs we_nor3_1: badnets present; why_lvs report says: Netlists do not match; why_lvs no unique match in final result); verify we_nor3_1: FAIL all input combinations, tt 8/15 min1=-0.104V max0=0.000V; ss 8/15 min1=-0.106V max0=0.000V (14 mismatching samples) |
| cut | we_nor3_2 | CAUGHT | p-stack node 0 of 4 (net a_109_297# between gates A/B) cut in 2 piece(s): (109 297 175 497 by slit 119 297 165 497), (493 297 559 497 by slit 503 297 549 497) (.mag units); flow rc 1, lvs mismatch (why_lvs we_nor3_2: device counts differ: {sky130_fd_pr__nfet_01v8 3} {sky130_fd_pr__pfet_01v8_hvt 5} / {sky130_fd_pr__nfet_01v8 3} {sky130_fd_pr__pfet_01v8_hvt 6}; why_lvs we_nor3_2: net counts differ: 13 / 12; why_lvs we_nor3_2: badnets present; why_lvs we_nor3_2: badelements present; why_lvs we_nor3_2: pins differ: Y A VPWR VGND VNB C B VPB {(no matching pin)} {(no matching pin)} {(no matching pin)} / {(no matching pin)} {(no matching pin)} {(no matching pin)} {(no matching pin)} {(no matching pin)} C {(no matching pin)} {(no matching pin)} VPWR VPB VNB; why_lvs we_nor3_2: unmatched pin; why_lvs report says: Netlists do not match; why_lvs report says: failed pin matching; why_lvs report says: Top level cell failed pin matching; why_lvs no unique match in final result); verify we_nor3_2: FAIL all input combinations, tt 8/15 min1=-0.139V max0=0.000V; ss 8/15 min1=-0.143V max0=0.000V (14 mismatching samples) |
| cut | we_aoi21_1 | CAUGHT | n-stack node 0 of 1 (net a_109_47# between gates A1/A2) cut in 1 piece(s): (109 47 175 131 by slit 119 47 165 131) (.mag units); flow rc 1, lvs mismatch (why_lvs we_aoi21_1: net counts differ: 11 / 10; why_lvs we_aoi21_1: badnets present; why_lvs report says: Netlists do not match; why_lvs no unique match in final result); verify we_aoi21_1: FAIL all input combinations, tt 10/11 min1=1.800V max0=1.919V; ss 10/11 min1=1.600V max0=1.706V (2 mismatching samples) |
| cut | we_aoi21_2 | CAUGHT | n-stack node 0 of 2 (net a_109_47# between gates A1/A2) cut in 2 piece(s): (109 47 175 131 by slit 119 47 165 131), (289 47 343 131 by slit 299 47 333 131) (.mag units); flow rc 1, lvs mismatch (why_lvs we_aoi21_2: device counts differ: {sky130_fd_pr__pfet_01v8_hvt 3} {sky130_fd_pr__nfet_01v8 3} / {sky130_fd_pr__pfet_01v8_hvt 3} {sky130_fd_pr__nfet_01v8 5}; why_lvs we_aoi21_2: badnets present; why_lvs we_aoi21_2: badelements present; why_lvs we_aoi21_2: pins differ: Y VNB A2 A1 VGND B1 VPWR VPB {(no matching pin)} {(no matching pin)} / {(no matching pin)} {(no matching pin)} {(no matching pin)} {(no matching pin)} {(no matching pin)} B1 VPWR VPB Y VNB; why_lvs we_aoi21_2: unmatched pin; why_lvs report says: Netlists do not match; why_lvs report says: failed pin matching; why_lvs report says: Top level cell failed pin matching; why_lvs no unique match in final result); verify we_aoi21_2: FAIL all input combinations, tt 10/11 min1=1.800V max0=1.963V; ss 10/11 min1=1.600V max0=1.746V (2 mismatching samples) |
| cut | we_aoi22_1 | CAUGHT | n-stack node 0 of 2 (net a_113_47# between gates A1/A2) cut in 1 piece(s): (113 47 171 131 by slit 123 47 161 131) (.mag units); flow rc 1, lvs mismatch (why_lvs we_aoi22_1: net counts differ: 13 / 12; why_lvs we_aoi22_1: badnets present; why_lvs report says: Netlists do not match; why_lvs no unique match in final result); verify we_aoi22_1: FAIL all input combinations, tt 21/27 min1=1.800V max0=1.946V; ss 21/27 min1=1.600V max0=1.725V (12 mismatching samples) |
| cut | we_aoi22_2 | CAUGHT | n-stack node 0 of 4 (net a_121_47# between gates A1/A2) cut in 2 piece(s): (121 47 179 131 by slit 131 47 169 131), (297 47 355 131 by slit 307 47 345 131) (.mag units); flow rc 1, lvs mismatch (why_lvs we_aoi22_2: device counts differ: {sky130_fd_pr__pfet_01v8_hvt 4} {sky130_fd_pr__nfet_01v8 6} / {sky130_fd_pr__pfet_01v8_hvt 4} {sky130_fd_pr__nfet_01v8 8}; why_lvs we_aoi22_2: badnets present; why_lvs we_aoi22_2: badelements present; why_lvs we_aoi22_2: pins differ: VPB Y B1 B2 VGND VNB A2 A1 VPWR {(no matching pin)} {(no matching pin)} {(no matching pin)} {(no matching pin)} / {(no matching pin)} {(no matching pin)} {(no matching pin)} {(no matching pin)} {(no matching pin)} {(no matching pin)} {(no matching pin)} {(no matching pin)} {(no matching pin)} B2 VPWR VGND VNB; why_lvs we_aoi22_2: unmatched pin; why_lvs report says: Netlists do not match; why_lvs report says: failed pin matching; why_lvs report says: Top level cell failed pin matching; why_lvs no unique match in final result); verify we_aoi22_2: FAIL all input combinations, tt 21/27 min1=1.800V max0=1.995V; ss 21/27 min1=1.600V max0=1.768V (12 mismatching samples) |
| cut | we_aoi211_1 | CAUGHT | n-stack node 0 of 2 (net a_113_47# between gates A1/A2) cut in 1 piece(s): (113 47 171 131 by slit 123 47 161 131) (.mag units); flow rc 1, lvs mismatch (why_lvs we_aoi211_1: net counts differ: 13 / 12; why_lvs we_aoi211_1: badnets present; why_lvs report says: Netlists do not match; why_lvs no unique match in final result); verify we_aoi211_1: FAIL all input combinations, tt 26/27 min1=1.800V max0=1.882V; ss 26/27 min1=1.600V max0=1.673V (2 mismatching samples) |
| cut | we_aoi211_2 | CAUGHT | n-stack node 0 of 4 (net a_121_47# between gates A1/A2) cut in 2 piece(s): (121 47 179 131 by slit 131 47 169 131), (297 47 355 131 by slit 307 47 345 131) (.mag units); flow rc 1, lvs mismatch (why_lvs we_aoi211_2: device counts differ: {sky130_fd_pr__pfet_01v8_hvt 6} {sky130_fd_pr__nfet_01v8 4} / {sky130_fd_pr__pfet_01v8_hvt 6} {sky130_fd_pr__nfet_01v8 6}; why_lvs we_aoi211_2: badnets present; why_lvs we_aoi211_2: badelements present; why_lvs we_aoi211_2: pins differ: VPB B1 C1 VGND Y VNB A1 A2 VPWR {(no matching pin)} {(no matching pin)} {(no matching pin)} / {(no matching pin)} {(no matching pin)} {(no matching pin)} {(no matching pin)} {(no matching pin)} {(no matching pin)} {(no matching pin)} {(no matching pin)} {(no matching pin)} A2 B1 VGND; why_lvs we_aoi211_2: unmatched pin; why_lvs report says: Netlists do not match; why_lvs report says: failed pin matching; why_lvs report says: Top level cell failed pin matching; why_lvs no unique match in final result); verify we_aoi211_2: FAIL all input combinations, tt 26/27 min1=1.800V max0=1.910V; ss 26/27 min1=1.600V max0=1.698V (2 mismatching samples) |
| cut | we_oai21_1 | CAUGHT | p-stack node 0 of 1 (net a_201_297# between gates A1/A2) cut in 1 piece(s): (201 297 259 497 by slit 211 297 249 497) (.mag units); flow rc 1, lvs mismatch (why_lvs we_oai21_1: net counts differ: 11 / 10; why_lvs we_oai21_1: badnets present; why_lvs report says: Netlists do not match; why_lvs no unique match in final result); verify we_oai21_1: FAIL all input combinations, tt 10/11 min1=-0.040V max0=0.000V; ss 10/11 min1=-0.037V max0=0.000V (2 mismatching samples) |
| cut | we_oai21_2 | CAUGHT | p-stack node 0 of 2 (net a_109_327# between gates A1/A2) cut in 2 piece(s): (109 297 163 497 by slit 119 297 153 497), (277 297 331 497 by slit 287 297 321 497) (.mag units); flow rc 1, lvs mismatch (why_lvs we_oai21_2: device counts differ: {sky130_fd_pr__pfet_01v8_hvt 3} {sky130_fd_pr__nfet_01v8 3} / {sky130_fd_pr__pfet_01v8_hvt 5} {sky130_fd_pr__nfet_01v8 3}; why_lvs we_oai21_2: badnets present; why_lvs we_oai21_2: badelements present; why_lvs we_oai21_2: pins differ: Y VPB A2 A1 VPWR B1 VGND VNB {(no matching pin)} {(no matching pin)} / {(no matching pin)} {(no matching pin)} {(no matching pin)} {(no matching pin)} {(no matching pin)} B1 VGND VNB Y VPB; why_lvs we_oai21_2: unmatched pin; why_lvs report says: Netlists do not match; why_lvs report says: failed pin matching; why_lvs report says: Top level cell failed pin matching; why_lvs no unique match in final result); verify we_oai21_2: FAIL all input combinations, tt 10/11 min1=-0.048V max0=0.000V; ss 10/11 min1=-0.046V max0=0.000V (2 mismatching samples) |
| cut | we_oai22_1 | CAUGHT | p-stack node 0 of 2 (net a_113_297# between gates A1/A2) cut in 1 piece(s): (113 297 171 497 by slit 123 297 161 497) (.mag units); flow rc 1, lvs mismatch (why_lvs we_oai22_1: net counts differ: 13 / 12; why_lvs we_oai22_1: badnets present; why_lvs report says: Netlists do not match; why_lvs no unique match in final result); verify we_oai22_1: FAIL all input combinations, tt 21/27 min1=-0.092V max0=0.000V; ss 21/27 min1=-0.089V max0=0.000V (12 mismatching samples) |
| cut | we_oai22_2 | CAUGHT | p-stack node 0 of 4 (net a_121_297# between gates A1/A2) cut in 2 piece(s): (121 297 179 497 by slit 131 297 169 497), (297 297 355 497 by slit 307 297 345 497) (.mag units); flow rc 1, lvs mismatch (why_lvs we_oai22_2: device counts differ: {sky130_fd_pr__pfet_01v8_hvt 6} {sky130_fd_pr__nfet_01v8 4} / {sky130_fd_pr__pfet_01v8_hvt 8} {sky130_fd_pr__nfet_01v8 4}; why_lvs we_oai22_2: badnets present; why_lvs we_oai22_2: badelements present; why_lvs we_oai22_2: pins differ: VPWR B2 B1 Y VNB VPB A1 A2 VGND {(no matching pin)} {(no matching pin)} {(no matching pin)} / {(no matching pin)} B2 {(no matching pin)} {(no matching pin)} {(no matching pin)} {(no matching pin)} {(no matching pin)} {(no matching pin)} VGND A1 A2 VPWR; why_lvs we_oai22_2: unmatched pin; why_lvs report says: Netlists do not match; why_lvs report says: failed pin matching; why_lvs report says: Top level cell failed pin matching; why_lvs no unique match in final result); verify we_oai22_2: FAIL all input combinations, tt 21/27 min1=-0.121V max0=0.000V; ss 21/27 min1=-0.122V max0=0.000V (12 mismatching samples) |
| cut | we_oai211_1 | CAUGHT | n-stack node 0 of 2 (net a_289_47# between gates B1/C1) cut in 1 piece(s): (289 47 347 131 by slit 299 47 337 131) (.mag units); flow rc 1, lvs mismatch (why_lvs we_oai211_1: net counts differ: 13 / 12; why_lvs we_oai211_1: badnets present; why_lvs report says: Netlists do not match; why_lvs no unique match in final result); verify we_oai211_1: FAIL all input combinations, tt 13/27 min1=1.800V max0=2.067V; ss 13/27 min1=1.600V max0=1.844V (28 mismatching samples) |
| cut | we_oai211_2 | CAUGHT | n-stack node 0 of 4 (net a_473_47# between gates B1/C1) cut in 2 piece(s): (473 47 531 131 by slit 483 47 521 131), (649 47 707 131 by slit 659 47 697 131) (.mag units); flow rc 1, lvs mismatch (why_lvs we_oai211_2: device counts differ: {sky130_fd_pr__pfet_01v8_hvt 6} {sky130_fd_pr__nfet_01v8 4} / {sky130_fd_pr__pfet_01v8_hvt 6} {sky130_fd_pr__nfet_01v8 6}; why_lvs we_oai211_2: badnets present; why_lvs we_oai211_2: badelements present; why_lvs we_oai211_2: pins differ: A2 A1 VPB Y VNB VPWR C1 B1 VGND {(no matching pin)} {(no matching pin)} {(no matching pin)} / {(no matching pin)} {(no matching pin)} {(no matching pin)} {(no matching pin)} {(no matching pin)} {(no matching pin)} {(no matching pin)} {(no matching pin)} VGND B1 Y VPB; why_lvs we_oai211_2: unmatched pin; why_lvs report says: Netlists do not match; why_lvs report says: failed pin matching; why_lvs report says: Top level cell failed pin matching; why_lvs no unique match in final result); verify we_oai211_2: FAIL all input combinations, tt 13/27 min1=1.800V max0=2.159V; ss 13/27 min1=1.600V max0=1.926V (28 mismatching samples) |
| cut | we_tspcff_1 | CAUGHT | n-diffusion node of ns cut (245 47 322 175 by slit 255 47 265 175) (.mag units); flow rc 1, lvs mismatch (why_lvs we_tspcff_1: net counts differ: 15 / 14; why_lvs we_tspcff_1: badnets present; why_lvs report says: Netlists do not match; why_lvs no unique match in final result); verify we_tspcff_1: FAIL D sequence, tt 50/96 min1=-0.000V max0=-0.000V; ss 50/96 min1=-0.000V max0=0.000V (92 mismatching samples) |
| cut | we_tgff_1 | CAUGHT | n-stack node 0 of 4 (net a_439_47# between gates a_27_47#/a_519_21#) cut in 1 piece(s): (439 47 519 119 by slit 449 47 509 119) (.mag units); flow rc 1, lvs mismatch (why_lvs we_tgff_1: net counts differ: 19 / 18; why_lvs we_tgff_1: badnets present; why_lvs report says: Netlists do not match; why_lvs no unique match in final result); verify we_tgff_1: PASS D sequence, tt 96/96 min1=1.800V max0=0.000V; ss 96/96 min1=1.600V max0=0.000V (0 mismatching samples) (keeper node: LVS decides) |
