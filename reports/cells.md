# Cells beside the kit's nearest cell

Made by `make report-cells` (tclsh tests/report.tcl cells) from build/CELL/report.txt.

| cell | sites | width um | area um2 | devices (p/n) | clocked | kit cell | kit sites | kit area um2 | area ratio | DRC magic taps/abut | DRC klayout | LVS |
|---|---|---|---|---|---|---|---|---|---|---|---|---|
| we_inv_1 | 3 | 1.38 | 3.754 | 2 (1/1) | 0 | inv_1 | 3 | 3.754 | 1.00 | 0/0 | 0 | match |
| we_inv_2 | 3 | 1.38 | 3.754 | 4 (2/2) | 0 | inv_2 | 3 | 3.754 | 1.00 | 0/0 | 0 | match |
| we_buf_1 | 3 | 1.38 | 3.754 | 4 (2/2) | 0 | buf_1 | 3 | 3.754 | 1.00 | 0/0 | 0 | match |
| we_buf_2 | 4 | 1.84 | 5.005 | 6 (3/3) | 0 | buf_2 | 4 | 5.005 | 1.00 | 0/0 | 0 | match |
| we_tiehi_1 | 3 | 1.38 | 3.754 | 2 (1/1) | 0 | conb_1 | 3 | 3.754 | 1.00 | 0/0 | 0 | match |
| we_tielo_1 | 3 | 1.38 | 3.754 | 2 (1/1) | 0 | conb_1 | 3 | 3.754 | 1.00 | 0/0 | 0 | match |
| we_nand2_1 | 3 | 1.38 | 3.754 | 4 (2/2) | 0 | nand2_1 | 3 | 3.754 | 1.00 | 0/0 | 0 | match |
| we_nand2_2 | 5 | 2.30 | 6.256 | 8 (4/4) | 0 | nand2_2 | 5 | 6.256 | 1.00 | 0/0 | 0 | match |
| we_nand3_1 | 4 | 1.84 | 5.005 | 6 (3/3) | 0 | nand3_1 | 4 | 5.005 | 1.00 | 0/0 | 0 | match |
| we_nand3_2 | 8 | 3.68 | 10.010 | 12 (6/6) | 0 | nand3_2 | 8 | 10.010 | 1.00 | 0/0 | 0 | match |
| we_nor2_1 | 3 | 1.38 | 3.754 | 4 (2/2) | 0 | nor2_1 | 3 | 3.754 | 1.00 | 0/0 | 0 | match |
| we_nor2_2 | 5 | 2.30 | 6.256 | 8 (4/4) | 0 | nor2_2 | 5 | 6.256 | 1.00 | 0/0 | 0 | match |
| we_nor3_1 | 4 | 1.84 | 5.005 | 6 (3/3) | 0 | nor3_1 | 4 | 5.005 | 1.00 | 0/0 | 0 | match |
| we_nor3_2 | 8 | 3.68 | 10.010 | 12 (6/6) | 0 | nor3_2 | 8 | 10.010 | 1.00 | 0/0 | 0 | match |
| we_aoi21_1 | 4 | 1.84 | 5.005 | 6 (3/3) | 0 | a21oi_1 | 4 | 5.005 | 1.00 | 0/0 | 0 | match |
| we_aoi21_2 | 7 | 3.22 | 8.758 | 12 (6/6) | 0 | a21oi_2 | 7 | 8.758 | 1.00 | 0/0 | 0 | match |
| we_aoi22_1 | 5 | 2.30 | 6.256 | 8 (4/4) | 0 | a22oi_1 | 6 | 7.507 | 0.83 | 0/0 | 0 | match |
| we_aoi22_2 | 9 | 4.14 | 11.261 | 16 (8/8) | 0 | a22oi_2 | 10 | 12.512 | 0.90 | 0/0 | 0 | match |
| we_aoi211_1 | 5 | 2.30 | 6.256 | 8 (4/4) | 0 | a211oi_1 | 6 | 7.507 | 0.83 | 0/0 | 0 | match |
| we_aoi211_2 | 9 | 4.14 | 11.261 | 16 (8/8) | 0 | a211oi_2 | 10 | 12.512 | 0.90 | 0/0 | 0 | match |
| we_oai21_1 | 4 | 1.84 | 5.005 | 6 (3/3) | 0 | o21ai_1 | 4 | 5.005 | 1.00 | 0/0 | 0 | match |
| we_oai21_2 | 7 | 3.22 | 8.758 | 12 (6/6) | 0 | o21ai_2 | 7 | 8.758 | 1.00 | 0/0 | 0 | match |
| we_oai22_1 | 5 | 2.30 | 6.256 | 8 (4/4) | 0 | o22ai_1 | 5 | 6.256 | 1.00 | 0/0 | 0 | match |
| we_oai22_2 | 9 | 4.14 | 11.261 | 16 (8/8) | 0 | o22ai_2 | 10 | 12.512 | 0.90 | 0/0 | 0 | match |
| we_oai211_1 | 5 | 2.30 | 6.256 | 8 (4/4) | 0 | o211ai_1 | 6 | 7.507 | 0.83 | 0/0 | 0 | match |
| we_oai211_2 | 9 | 4.14 | 11.261 | 16 (8/8) | 0 | o211ai_2 | 10 | 12.512 | 0.90 | 0/0 | 0 | match |
| we_tgff_1 | 16 | 7.36 | 20.019 | 24 (12/12) | 12 | dfxtp_1 | 16 | 20.019 | 1.00 | 0/0 | 0 | match |

Not built (no layout yet, or build failed): we_tspcff_1

One cell's full build (make cell C=we_inv_1, all checks): median 98.6 s of 3 runs (158.271 98.576 77.877 s), 8 cores, load average about 18 (other jobs running beside it; an unloaded build of we_inv_1 with one other cell in the harness took 9 s).
