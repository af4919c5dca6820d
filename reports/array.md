# DUT array: build, sign-off and proofs

Written by `make array-check` (tcl/array_check.tcl report) from the files it names;
the figures are this machine's (8 cores shared with other jobs), wall-clock.

`make array-check` wall time: **707 s** (three builds with sign-off, walk probe, walk, leakage).

## array: dut_array_8x8 (8x8)

| item | value |
|---|---|
| cells | we_nand2_1,we_nor2_1,we_aoi21_1,we_oai21_1,we_aoi22_1,we_oai22_1,we_nand3_1,we_nor3_1,we_aoi211_1,we_oai211_1,we_inv_1,we_buf_1,we_tspcff_1,we_tgff_1 |
| default_absent | none |
| duts | 64 |
| logic_cells | 386 |
| taps | 273 |
| fills | 878 |
| width_um | 76.82 |
| height_um | 76.16 |
| route_violations | 0 |
| drc_magic | 0 |
| drc_klayout | 0 |
| lvs | match |
| route_ms | 96821 |
| pex_ms | 278478 |
| drc_magic_ms | 8937 |
| drc_klayout_ms | 18850 |
| build_ms | 425680 |
| result | PASS |

## array_walk: dut_array_4x4 (4x4)

| item | value |
|---|---|
| cells | we_nand2_1,we_nor2_1,we_aoi21_1,we_oai21_1,we_aoi22_1,we_oai22_1,we_nand3_1,we_nor3_1,we_aoi211_1,we_oai211_1,we_inv_1,we_buf_1,we_tspcff_1,we_tgff_1 |
| default_absent | none |
| duts | 16 |
| logic_cells | 120 |
| taps | 87 |
| fills | 264 |
| width_um | 39.10 |
| height_um | 43.52 |
| route_violations | 0 |
| drc_magic | 0 |
| drc_klayout | 0 |
| lvs | match |
| route_ms | 12647 |
| pex_ms | 27986 |
| drc_magic_ms | 2524 |
| drc_klayout_ms | 10970 |
| build_ms | 59010 |
| result | PASS |

## array_leak: dut_array_4x4 (4x4)

| item | value |
|---|---|
| cells | we_aoi22_1 |
| default_absent | none |
| duts | 16 |
| logic_cells | 142 |
| taps | 102 |
| fills | 313 |
| width_um | 48.30 |
| height_um | 43.52 |
| route_violations | 0 |
| drc_magic | 0 |
| drc_klayout | 0 |
| lvs | match |
| route_ms | 15641 |
| pex_ms | 42280 |
| drc_magic_ms | 3564 |
| drc_klayout_ms | 11637 |
| build_ms | 78735 |
| result | PASS |

## Walk timing probe (array)

```
# walk timing probe on dut_array_8x8.pex.spice: the first 2 of 34 steps (20.0 ns of 340.0 ns)
probe_steps 2
full_steps 34
probe_ngspice_ms 46968
full_walk_estimate_s 798
```

## Address walk (array_walk)

```
# array address walk on dut_array_4x4.pex.spice (tt, 25 C, 1.8 V), 29 steps of 10.0 ns, ngspice 59.4 s
# step r c cell DIN... expected SENSE sel_out changed_others
0   0 0 we_nand2_1   DIN=0000  addr 1      SENSE=1.800 out=1.800 others_changed=0 ok
1   0 0 we_nand2_1   DIN=1100  step 0      SENSE=0.000 out=0.000 others_changed=0 ok
2   0 0 we_nand2_1   DIN=0100  step 1      SENSE=1.800 out=1.800 others_changed=0 ok
3   0 0 we_nand2_1   DIN=1100  step 0      SENSE=0.000 out=0.000 others_changed=0 ok
4   0 0 we_nand2_1   DIN=0000  step 1      SENSE=1.800 out=1.800 others_changed=0 ok
5   3 3 we_nor2_1    DIN=0000  addr 1      SENSE=1.800 out=1.800 others_changed=0 ok
6   3 3 we_nor2_1    DIN=0100  step 0      SENSE=0.000 out=0.000 others_changed=0 ok
7   3 3 we_nor2_1    DIN=0000  step 1      SENSE=1.800 out=1.800 others_changed=0 ok
8   3 3 we_nor2_1    DIN=0100  step 0      SENSE=0.000 out=0.000 others_changed=0 ok
9   3 3 we_nor2_1    DIN=0000  step 1      SENSE=1.800 out=1.800 others_changed=0 ok
10  2 3 we_buf_1     DIN=0000  addr 0      SENSE=0.000 out=0.000 others_changed=0 ok
11  2 3 we_buf_1     DIN=0000  step 0      SENSE=0.000 out=0.000 others_changed=0 ok
12  2 3 we_buf_1     DIN=1000  step 1      SENSE=1.800 out=1.800 others_changed=0 ok
13  2 3 we_buf_1     DIN=0000  step 0      SENSE=0.000 out=0.000 others_changed=0 ok
14  2 3 we_buf_1     DIN=0000  step 0      SENSE=0.000 out=0.000 others_changed=0 ok
15  3 1 we_tgff_1    DIN=0000  addr -      SENSE=1.800 out=1.800 others_changed=0 ok
16  3 1 we_tgff_1    DIN=1000  step -      SENSE=1.800 out=1.800 others_changed=0 ok
17  3 1 we_tgff_1    DIN=1100  step 1      SENSE=1.800 out=1.800 others_changed=0 ok
18  3 1 we_tgff_1    DIN=1000  step 1      SENSE=1.800 out=1.800 others_changed=0 ok
19  3 1 we_tgff_1    DIN=0000  step 1      SENSE=1.800 out=1.800 others_changed=0 ok
20  3 1 we_tgff_1    DIN=0100  step 0      SENSE=0.000 out=0.000 others_changed=0 ok
21  3 1 we_tgff_1    DIN=0000  step 0      SENSE=0.000 out=0.000 others_changed=0 ok
22  3 0 we_tspcff_1  DIN=0000  addr -      SENSE=0.000 out=0.000 others_changed=0 ok
23  3 0 we_tspcff_1  DIN=1000  step -      SENSE=0.000 out=0.000 others_changed=0 ok
24  3 0 we_tspcff_1  DIN=1100  step 1      SENSE=0.000 out=0.000 others_changed=0 FAIL
25  3 0 we_tspcff_1  DIN=1000  step 1      SENSE=0.000 out=0.000 others_changed=0 FAIL
26  3 0 we_tspcff_1  DIN=0000  step 1      SENSE=0.000 out=0.000 others_changed=0 FAIL
27  3 0 we_tspcff_1  DIN=0100  step 0      SENSE=0.000 out=0.000 others_changed=0 ok
28  3 0 we_tspcff_1  DIN=0000  step 0      SENSE=0.000 out=0.000 others_changed=0 ok
sites_walked 5
checked_steps 25
others_probed 15
ngspice_ms 59435
failed step 24 (3,0 we_tspcff_1): SENSE 0.000 V, expected 1
failed step 24 (3,0 we_tspcff_1): output 0.000 V, expected 1
failed step 25 (3,0 we_tspcff_1): SENSE 0.000 V, expected 1
failed step 25 (3,0 we_tspcff_1): output 0.000 V, expected 1
failed step 26 (3,0 we_tspcff_1): SENSE 0.000 V, expected 1
failed step 26 (3,0 we_tspcff_1): output 0.000 V, expected 1
result FAIL
```

## Leakage of one DUT on VPWR_DUT (array_leak)

```
# leakage of one we_aoi22_1 read on VPWR_DUT, site (2,2) of a 4x4 array of we_aoi22_1 (tt, 25 C, 1.8 V)
# ngspice op on dut_array_4x4.c.spice, gmin = abstol = 1e-18 (as make leak), 20.8 s
# I0 = VPWR_DUT current with every DUT at rest (all inputs 0) = 16 x L(0) = 0.1201 pA
# reading R(X) = I_VPWR_DUT(X) - (15/16) x I0; reference: make leak (we_aoi22_1.txt) tt I_VPWR + I_VPB
state                    I_VPWR_DUT         R_pA make_leak_pA      dev%  check  I_VPWR_pA
!A1&!A2&!B1&!B2              0.1201       0.0075       0.0059   +27.50%   FAIL     227.50
!A1&!A2&!B1&B2               0.1478       0.0352       0.0336    +4.73%     ok     229.10
!A1&!A2&B1&!B2               0.1408       0.0282       0.0264    +6.71%     ok     229.11
!A1&!A2&B1&B2                3.1217       3.0090       3.0075    +0.05%     ok     235.03
!A1&A2&!B1&!B2               0.1478       0.0352       0.0336    +4.76%     ok     229.10
!A1&A2&!B1&B2                0.1758       0.0632       0.0614    +2.92%     ok     230.70
!A1&A2&B1&!B2                0.1685       0.0559       0.0542    +3.23%     ok     230.71
!A1&A2&B1&B2                 3.1219       3.0093       3.0075    +0.06%     ok     236.63
A1&!A2&!B1&!B2               0.1408       0.0282       0.0264    +6.70%     ok     229.10
A1&!A2&!B1&B2                0.1685       0.0559       0.0542    +3.21%     ok     230.71
A1&!A2&B1&!B2                0.1613       0.0487       0.0470    +3.62%     ok     230.71
A1&!A2&B1&B2                 3.1219       3.0093       3.0075    +0.06%     ok     236.64
A1&A2&!B1&!B2                0.2537       0.1411       0.1394    +1.19%     ok     235.02
A1&A2&!B1&B2                 1.7775       1.6649       1.6633    +0.10%     ok     236.63
A1&A2&B1&!B2                 1.7773       1.6647       1.6633    +0.08%     ok     236.63
A1&A2&B1&B2                  3.1144       3.0018       3.0004    +0.04%     ok     238.24
states 16
states_within_10pct 15
ngspice_ms 20771
result FAIL
```
