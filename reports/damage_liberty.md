# Liberty damage: one delay table halved

Made by `make damage-liberty`: tests/damage_liberty.tcl per corner and cell (build/damage/liberty/CORNER/CELL/verdict.txt), then `tclsh tests/report.tcl damage-liberty`. In a copy of lib/weldry__CORNER.lib the cell_rise (tt) or cell_fall (ss) table of the arc check-arcs re-simulates is halved; caught when check-arcs on the copy fails naming exactly that table, with the same simulated values as the clean run (build/check_arcs/CORNER.txt, which passed) and the table value halved.

Caught 52 of 52 made.

| kind | made | caught | missed | not applicable |
|---|---|---|---|---|
| tt_025C_1v80 | 26 | 26 | - | we_tiehi_1, we_tielo_1 |
| ss_100C_1v60 | 26 | 26 | - | we_tiehi_1, we_tielo_1 |

| kind | cell | verdict | figures |
|---|---|---|---|
| tt_025C_1v80 | we_inv_1 | CAUGHT | cell_rise A: table 0.2265 -> 0.1132 ns, sim 0.2269 ns (+100.4%): check-arcs fails naming cell_rise |
| tt_025C_1v80 | we_inv_2 | CAUGHT | cell_rise A: table 0.1873 -> 0.0937 ns, sim 0.1894 ns (+102.2%): check-arcs fails naming cell_rise |
| tt_025C_1v80 | we_buf_1 | CAUGHT | cell_rise A: table 0.2272 -> 0.1136 ns, sim 0.2291 ns (+101.7%): check-arcs fails naming cell_rise |
| tt_025C_1v80 | we_buf_2 | CAUGHT | cell_rise A: table 0.2080 -> 0.1040 ns, sim 0.2101 ns (+102.1%): check-arcs fails naming cell_rise |
| tt_025C_1v80 | we_tiehi_1 | not applicable | cell_rise tie cell: no timing arc |
| tt_025C_1v80 | we_tielo_1 | not applicable | cell_rise tie cell: no timing arc |
| tt_025C_1v80 | we_nand2_1 | CAUGHT | cell_rise A: table 0.2242 -> 0.1121 ns, sim 0.2247 ns (+100.4%): check-arcs fails naming cell_rise |
| tt_025C_1v80 | we_nand2_2 | CAUGHT | cell_rise A: table 0.1914 -> 0.0957 ns, sim 0.1931 ns (+101.7%): check-arcs fails naming cell_rise |
| tt_025C_1v80 | we_nand3_1 | CAUGHT | cell_rise A: table 0.2264 -> 0.1132 ns, sim 0.2267 ns (+100.3%): check-arcs fails naming cell_rise |
| tt_025C_1v80 | we_nand3_2 | CAUGHT | cell_rise A: table 0.1977 -> 0.0988 ns, sim 0.1989 ns (+101.2%): check-arcs fails naming cell_rise |
| tt_025C_1v80 | we_nor2_1 | CAUGHT | cell_rise A: table 0.2729 -> 0.1365 ns, sim 0.2728 ns (+99.9%): check-arcs fails naming cell_rise |
| tt_025C_1v80 | we_nor2_2 | CAUGHT | cell_rise A: table 0.2314 -> 0.1157 ns, sim 0.2314 ns (+100.0%): check-arcs fails naming cell_rise |
| tt_025C_1v80 | we_nor3_1 | CAUGHT | cell_rise A: table 0.3142 -> 0.1571 ns, sim 0.3139 ns (+99.8%): check-arcs fails naming cell_rise |
| tt_025C_1v80 | we_nor3_2 | CAUGHT | cell_rise A: table 0.2721 -> 0.1361 ns, sim 0.2718 ns (+99.8%): check-arcs fails naming cell_rise |
| tt_025C_1v80 | we_aoi21_1 | CAUGHT | cell_rise A1: table 0.2878 -> 0.1439 ns, sim 0.2889 ns (+100.8%): check-arcs fails naming cell_rise |
| tt_025C_1v80 | we_aoi21_2 | CAUGHT | cell_rise A1: table 0.2341 -> 0.1170 ns, sim 0.2355 ns (+101.2%): check-arcs fails naming cell_rise |
| tt_025C_1v80 | we_aoi22_1 | CAUGHT | cell_rise A1: table 0.2765 -> 0.1383 ns, sim 0.2780 ns (+101.1%): check-arcs fails naming cell_rise |
| tt_025C_1v80 | we_aoi22_2 | CAUGHT | cell_rise A1: table 0.2419 -> 0.1209 ns, sim 0.2434 ns (+101.2%): check-arcs fails naming cell_rise |
| tt_025C_1v80 | we_aoi211_1 | CAUGHT | cell_rise A1: table 0.3514 -> 0.1757 ns, sim 0.3543 ns (+101.7%): check-arcs fails naming cell_rise |
| tt_025C_1v80 | we_aoi211_2 | CAUGHT | cell_rise A1: table 0.3054 -> 0.1527 ns, sim 0.3083 ns (+101.9%): check-arcs fails naming cell_rise |
| tt_025C_1v80 | we_oai21_1 | CAUGHT | cell_rise A1: table 0.3325 -> 0.1662 ns, sim 0.3332 ns (+100.4%): check-arcs fails naming cell_rise |
| tt_025C_1v80 | we_oai21_2 | CAUGHT | cell_rise A1: table 0.2834 -> 0.1417 ns, sim 0.2842 ns (+100.6%): check-arcs fails naming cell_rise |
| tt_025C_1v80 | we_oai22_1 | CAUGHT | cell_rise A1: table 0.2700 -> 0.1350 ns, sim 0.2699 ns (+99.9%): check-arcs fails naming cell_rise |
| tt_025C_1v80 | we_oai22_2 | CAUGHT | cell_rise A1: table 0.2313 -> 0.1157 ns, sim 0.2313 ns (+99.9%): check-arcs fails naming cell_rise |
| tt_025C_1v80 | we_oai211_1 | CAUGHT | cell_rise A1: table 0.3065 -> 0.1532 ns, sim 0.3067 ns (+100.1%): check-arcs fails naming cell_rise |
| tt_025C_1v80 | we_oai211_2 | CAUGHT | cell_rise A1: table 0.2613 -> 0.1307 ns, sim 0.2617 ns (+100.3%): check-arcs fails naming cell_rise |
| tt_025C_1v80 | we_tspcff_1 | CAUGHT | cell_rise CLK: table 0.3294 -> 0.1647 ns, sim 0.3300 ns (+100.3%): check-arcs fails naming cell_rise |
| tt_025C_1v80 | we_tgff_1 | CAUGHT | cell_rise CLK: table 0.4960 -> 0.2480 ns, sim 0.4986 ns (+101.1%): check-arcs fails naming cell_rise |
| ss_100C_1v60 | we_inv_1 | CAUGHT | cell_fall A: table 0.3454 -> 0.1727 ns, sim 0.3530 ns (+104.4%): check-arcs fails naming cell_fall |
| ss_100C_1v60 | we_inv_2 | CAUGHT | cell_fall A: table 0.2812 -> 0.1406 ns, sim 0.2957 ns (+110.3%): check-arcs fails naming cell_fall |
| ss_100C_1v60 | we_buf_1 | CAUGHT | cell_fall A: table 0.5447 -> 0.2724 ns, sim 0.5509 ns (+102.3%): check-arcs fails naming cell_fall |
| ss_100C_1v60 | we_buf_2 | CAUGHT | cell_fall A: table 0.4783 -> 0.2392 ns, sim 0.4861 ns (+103.2%): check-arcs fails naming cell_fall |
| ss_100C_1v60 | we_tiehi_1 | not applicable | cell_fall tie cell: no timing arc |
| ss_100C_1v60 | we_tielo_1 | not applicable | cell_fall tie cell: no timing arc |
| ss_100C_1v60 | we_nand2_1 | CAUGHT | cell_fall A: table 0.5488 -> 0.2744 ns, sim 0.5491 ns (+100.1%): check-arcs fails naming cell_fall |
| ss_100C_1v60 | we_nand2_2 | CAUGHT | cell_fall A: table 0.4647 -> 0.2324 ns, sim 0.4669 ns (+100.9%): check-arcs fails naming cell_fall |
| ss_100C_1v60 | we_nand3_1 | CAUGHT | cell_fall A: table 0.6462 -> 0.3231 ns, sim 0.6462 ns (+100.0%): check-arcs fails naming cell_fall |
| ss_100C_1v60 | we_nand3_2 | CAUGHT | cell_fall A: table 0.5317 -> 0.2659 ns, sim 0.5319 ns (+100.0%): check-arcs fails naming cell_fall |
| ss_100C_1v60 | we_nor2_1 | CAUGHT | cell_fall A: table 0.3211 -> 0.1605 ns, sim 0.3288 ns (+104.8%): check-arcs fails naming cell_fall |
| ss_100C_1v60 | we_nor2_2 | CAUGHT | cell_fall A: table 0.2744 -> 0.1372 ns, sim 0.2862 ns (+108.6%): check-arcs fails naming cell_fall |
| ss_100C_1v60 | we_nor3_1 | CAUGHT | cell_fall A: table 0.2906 -> 0.1453 ns, sim 0.3002 ns (+106.6%): check-arcs fails naming cell_fall |
| ss_100C_1v60 | we_nor3_2 | CAUGHT | cell_fall A: table 0.2565 -> 0.1283 ns, sim 0.2682 ns (+109.1%): check-arcs fails naming cell_fall |
| ss_100C_1v60 | we_aoi21_1 | CAUGHT | cell_fall A1: table 0.4637 -> 0.2319 ns, sim 0.4644 ns (+100.3%): check-arcs fails naming cell_fall |
| ss_100C_1v60 | we_aoi21_2 | CAUGHT | cell_fall A1: table 0.3801 -> 0.1900 ns, sim 0.3834 ns (+101.8%): check-arcs fails naming cell_fall |
| ss_100C_1v60 | we_aoi22_1 | CAUGHT | cell_fall A1: table 0.5419 -> 0.2710 ns, sim 0.5424 ns (+100.2%): check-arcs fails naming cell_fall |
| ss_100C_1v60 | we_aoi22_2 | CAUGHT | cell_fall A1: table 0.4725 -> 0.2363 ns, sim 0.4734 ns (+100.4%): check-arcs fails naming cell_fall |
| ss_100C_1v60 | we_aoi211_1 | CAUGHT | cell_fall A1: table 0.4386 -> 0.2193 ns, sim 0.4392 ns (+100.3%): check-arcs fails naming cell_fall |
| ss_100C_1v60 | we_aoi211_2 | CAUGHT | cell_fall A1: table 0.3864 -> 0.1932 ns, sim 0.3884 ns (+101.0%): check-arcs fails naming cell_fall |
| ss_100C_1v60 | we_oai21_1 | CAUGHT | cell_fall A1: table 0.4735 -> 0.2367 ns, sim 0.4746 ns (+100.5%): check-arcs fails naming cell_fall |
| ss_100C_1v60 | we_oai21_2 | CAUGHT | cell_fall A1: table 0.3885 -> 0.1942 ns, sim 0.3912 ns (+101.4%): check-arcs fails naming cell_fall |
| ss_100C_1v60 | we_oai22_1 | CAUGHT | cell_fall A1: table 0.3346 -> 0.1673 ns, sim 0.3402 ns (+103.4%): check-arcs fails naming cell_fall |
| ss_100C_1v60 | we_oai22_2 | CAUGHT | cell_fall A1: table 0.2936 -> 0.1468 ns, sim 0.3032 ns (+106.5%): check-arcs fails naming cell_fall |
| ss_100C_1v60 | we_oai211_1 | CAUGHT | cell_fall A1: table 0.5749 -> 0.2875 ns, sim 0.5759 ns (+100.4%): check-arcs fails naming cell_fall |
| ss_100C_1v60 | we_oai211_2 | CAUGHT | cell_fall A1: table 0.4787 -> 0.2394 ns, sim 0.4805 ns (+100.8%): check-arcs fails naming cell_fall |
| ss_100C_1v60 | we_tspcff_1 | CAUGHT | cell_fall CLK: table 0.7391 -> 0.3696 ns, sim 0.7436 ns (+101.2%): check-arcs fails naming cell_fall |
| ss_100C_1v60 | we_tgff_1 | CAUGHT | cell_fall CLK: table 0.8667 -> 0.4334 ns, sim 0.8739 ns (+101.7%): check-arcs fails naming cell_fall |
