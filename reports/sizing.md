# Sizing: FO4 rise/fall balance and x2 drive

Made by `make sizing` (bench/sizing.tcl on the extracted netlists at tt_025C_1v80, kit cells on their kit netlists; bench/sizing_report.tcl).

Rule: (1) x1: worst FO4 rise/fall ratio <= 1.25, or, where one hvt pull-up finger per series device cannot reach it inside the kit's x1 width, no worse than the kit's nearest cell on the same bench; (2) x2: output resistance 0.5x the x1's within 15% (0.425..0.575).

| cell | FO4 rise ps | FO4 fall ps | ratio | kit cell | kit ratio | rule 1 |
|---|---|---|---|---|---|---|
| we_inv_1 | 106.0 | 67.6 | 1.568 | inv_1 | 2.023 | pass (kit bound) |
| we_buf_1 | 146.1 | 146.6 | 1.004 | buf_1 | 1.348 | pass (<= 1.25) |
| we_nand2_1 | 131.1 | 116.9 | 1.122 | nand2_1 | 1.499 | pass (<= 1.25) |
| we_nand3_1 | 170.8 | 179.6 | 1.051 | nand3_1 | 1.268 | pass (<= 1.25) |
| we_nor2_1 | 213.7 | 108.1 | 1.977 | nor2_1 | 2.779 | pass (kit bound) |
| we_nor3_1 | 348.7 | 143.8 | 2.424 | nor3_1 | 3.460 | pass (kit bound) |
| we_aoi21_1 | 261.6 | 160.1 | 1.634 | a21oi_1 | 2.364 | pass (kit bound) |
| we_aoi22_1 | 317.0 | 187.8 | 1.688 | a22oi_1 | 2.446 | pass (kit bound) |
| we_aoi211_1 | 401.5 | 204.5 | 1.963 | a211oi_1 | 3.006 | pass (kit bound) |
| we_oai21_1 | 291.8 | 167.3 | 1.745 | o21ai_1 | 2.341 | pass (kit bound) |
| we_oai22_1 | 291.2 | 158.5 | 1.838 | o22ai_1 | 2.430 | pass (kit bound) |
| we_oai211_1 | 290.7 | 210.1 | 1.384 | o211ai_1 | 1.994 | pass (kit bound) |

| x2 cell | R pull-up ohm | R pull-down ohm | ratio to x1 (up / down) | rule 2 |
|---|---|---|---|---|
| we_inv_2 | 4474 | 2431 | 0.507 / 0.504 | pass |
| we_buf_2 | 5573 | 2948 | 0.486 / 0.506 | pass |
| we_nand2_2 | 4568 | 4936 | 0.518 / 0.516 | pass |
| we_nand3_2 | 4764 | 6879 | 0.533 / 0.515 | pass |
| we_nor2_2 | 8831 | 2955 | 0.522 / 0.504 | pass |
| we_nor3_2 | 13460 | 3082 | 0.538 / 0.525 | pass |
| we_aoi21_2 | 8888 | 4807 | 0.506 / 0.503 | pass |
| we_aoi22_2 | 8520 | 4971 | 0.500 / 0.519 | pass |
| we_aoi211_2 | 12626 | 4843 | 0.501 / 0.505 | pass |
| we_oai21_2 | 10003 | 4796 | 0.531 / 0.502 | pass |
| we_oai22_2 | 8588 | 3268 | 0.504 / 0.501 | pass |
| we_oai211_2 | 8577 | 6708 | 0.503 / 0.502 | pass |
