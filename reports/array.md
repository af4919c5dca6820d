# DUT array: build, sign-off and proofs

Written by `make array-check` (tcl/array_check.tcl report) from the files it names;
the figures are this machine's (8 cores shared with other jobs), wall-clock.

`make array-check` wall time: **1481 s** (three builds with sign-off, walk probe, walk, leakage).

## array.failed: dut_array_8x8 (8x8)

| item | value |
|---|---|
| cells | we_nand2_1,we_nor2_1,we_aoi21_1,we_oai21_1,we_aoi22_1,we_oai22_1,we_nand3_1,we_nor3_1,we_aoi211_1,we_oai211_1,we_inv_1,we_buf_1,we_tspcff_1,we_tgff_1 |
| default_absent | none |
| duts | 64 |
| logic_cells | 386 |
| taps | 269 |
| fills | 710 |
| width_um | 74.98 |
| height_um | 76.16 |
| route_violations | 4 |
| drc_magic | 0 |
| drc_klayout | 1 |
| lvs | mismatch |
| route_ms | 483291 |
| pex_ms | 181357 |
| drc_magic_ms | 6705 |
| drc_klayout_ms | 16300 |
| build_ms | 698311 |
| result | FAIL |
| failed | route_violations 4 |
| failed | drc_klayout 1 |
| failed | lvs: dut_array_8x8_lvs: net counts differ: 1258 / 1262; dut_array_8x8_lvs: badnets present; report says: Netlists do not match; no unique match in final result |

## array_walk: dut_array_4x4 (4x4)

| item | value |
|---|---|
| cells | we_nand2_1,we_nor2_1,we_aoi21_1,we_oai21_1,we_aoi22_1,we_oai22_1,we_nand3_1,we_nor3_1,we_aoi211_1,we_oai211_1,we_inv_1,we_buf_1,we_tspcff_1,we_tgff_1 |
| default_absent | none |
| duts | 16 |
| logic_cells | 120 |
| taps | 85 |
| fills | 213 |
| width_um | 38.18 |
| height_um | 43.52 |
| route_violations | 0 |
| drc_magic | 0 |
| drc_klayout | 0 |
| lvs | match |
| route_ms | 90242 |
| pex_ms | 35284 |
| drc_magic_ms | 2956 |
| drc_klayout_ms | 13246 |
| build_ms | 146753 |
| result | PASS |

## array_leak: dut_array_4x4 (4x4)

| item | value |
|---|---|
| cells | we_aoi22_1 |
| default_absent | none |
| duts | 16 |
| logic_cells | 142 |
| taps | 96 |
| fills | 245 |
| width_um | 43.70 |
| height_um | 43.52 |
| route_violations | 0 |
| drc_magic | 0 |
| drc_klayout | 0 |
| lvs | match |
| route_ms | 30870 |
| pex_ms | 41731 |
| drc_magic_ms | 3565 |
| drc_klayout_ms | 13600 |
| build_ms | 96064 |
| result | PASS |

## array_ao: dut_array_8x8 (8x8)

| item | value |
|---|---|
| cells | we_aoi22_1,we_oai21_1 |
| default_absent | none |
| duts | 64 |
| logic_cells | 434 |
| taps | 291 |
| fills | 798 |
| width_um | 80.50 |
| height_um | 76.16 |
| route_violations | 0 |
| drc_magic | 0 |
| drc_klayout | 0 |
| lvs | match |
| route_ms | 145545 |
| pex_ms | 186568 |
| drc_magic_ms | 7252 |
| drc_klayout_ms | 22622 |
| build_ms | 397414 |
| result | PASS |

## Walk timing probe (array.failed)

```
# walk timing probe on dut_array_8x8.pex.spice: the first 2 of 34 steps (20.0 ns of 340.0 ns)
probe_steps 2
full_steps 34
probe_ngspice_ms 284095
full_walk_estimate_s 4830
```

## Walk timing probe (array_ao)

```
# walk timing probe on dut_array_8x8.pex.spice: the first 2 of 20 steps (20.0 ns of 200.0 ns)
probe_steps 2
full_steps 20
probe_ngspice_ms 461316
full_walk_estimate_s 4613
```

## Address walk (array_walk)

```
# array address walk on dut_array_4x4.pex.spice (tt, 25 C, 1.8 V), 29 steps of 10.0 ns, ngspice 199.0 s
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
24  3 0 we_tspcff_1  DIN=1100  step 1      SENSE=1.800 out=1.800 others_changed=0 ok
25  3 0 we_tspcff_1  DIN=1000  step 1      SENSE=1.800 out=1.800 others_changed=0 ok
26  3 0 we_tspcff_1  DIN=0000  step 1      SENSE=1.800 out=1.800 others_changed=0 ok
27  3 0 we_tspcff_1  DIN=0100  step 0      SENSE=0.000 out=0.000 others_changed=0 ok
28  3 0 we_tspcff_1  DIN=0000  step 0      SENSE=0.000 out=0.000 others_changed=0 ok
sites_walked 5
checked_steps 25
others_probed 15
ngspice_ms 199005
result PASS
```

## Leakage of one DUT on VPWR_DUT (array_leak)

```
# leakage of one we_aoi22_1 read on VPWR_DUT, site (2,2) of a 4x4 array of we_aoi22_1 (tt, 25 C, 1.8 V)
# ngspice op on dut_array_4x4.c.spice, gmin = abstol = 1e-18 (as make leak), 38.1 s
# I0 = VPWR_DUT current with every DUT at rest (all inputs 0) = 16 x L(0) = 0.1083 pA
# reading R(X) = I_VPWR_DUT(X) - (15/16) x I0; reference: make leak (we_aoi22_1.txt) tt I_VPWR + I_VPB
state                    I_VPWR_DUT         R_pA make_leak_pA      dev%  check  I_VPWR_pA
!A1&!A2&!B1&!B2              0.1083       0.0068       0.0059   +14.77%   FAIL     227.65
!A1&!A2&!B1&B2               0.1359       0.0343       0.0336    +2.18%     ok     229.30
!A1&!A2&B1&!B2               0.1288       0.0272       0.0264    +3.13%     ok     229.28
!A1&!A2&B1&B2                3.1104       3.0088       3.0075    +0.04%     ok     235.26
!A1&A2&!B1&!B2               0.1359       0.0343       0.0336    +2.18%     ok     229.28
!A1&A2&!B1&B2                0.1634       0.0619       0.0614    +0.76%     ok     230.93
!A1&A2&B1&!B2                0.1563       0.0547       0.0542    +0.98%     ok     230.91
!A1&A2&B1&B2                 3.1100       3.0084       3.0075    +0.03%     ok     236.89
A1&!A2&!B1&!B2               0.1288       0.0272       0.0264    +3.13%     ok     229.28
A1&!A2&!B1&B2                0.1563       0.0548       0.0542    +1.03%     ok     230.93
A1&!A2&B1&!B2                0.1492       0.0477       0.0470    +1.39%     ok     230.91
A1&!A2&B1&B2                 3.1100       3.0084       3.0075    +0.03%     ok     236.89
A1&A2&!B1&!B2                0.2416       0.1400       0.1393    +0.52%     ok     235.25
A1&A2&!B1&B2                 1.7635       1.6619       1.6632    -0.08%     ok     236.89
A1&A2&B1&!B2                 1.7639       1.6624       1.6632    -0.05%     ok     236.88
A1&A2&B1&B2                  3.1015       3.0000       3.0003    -0.01%     ok     238.53
states 16
states_within_10pct 15
ngspice_ms 38092
result FAIL
```
