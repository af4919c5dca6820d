# DUT array: build, sign-off and proofs

Written by `make array-check` (tcl/array_check.tcl report) from the files it names;
the figures are this machine's (8 cores shared with other jobs), wall-clock.

`make array-check` wall time: **605 s** (three builds with sign-off, walk probe, walk, leakage).

## array: dut_array_8x8 (8x8)

| item | value |
|---|---|
| cells | we_nand2_1,we_nor2_1,we_aoi21_1,we_oai21_1,we_aoi22_1,we_oai22_1,we_nand3_1,we_nor3_1,we_aoi211_1,we_oai211_1,we_inv_1,we_buf_1,we_tspcff_1,we_tgff_1 |
| default_absent | none |
| duts | 64 |
| logic_cells | 386 |
| taps | 274 |
| fills | 875 |
| width_um | 76.82 |
| height_um | 76.16 |
| route_violations | 0 |
| drc_magic | 0 |
| drc_klayout | 0 |
| lvs | match |
| route_ms | 72380 |
| pex_ms | 107895 |
| drc_magic_ms | 4503 |
| drc_klayout_ms | 6703 |
| build_ms | 200686 |
| result | PASS |

## array_walk: dut_array_4x4 (4x4)

| item | value |
|---|---|
| cells | we_nand2_1,we_nor2_1,we_aoi21_1,we_oai21_1,we_aoi22_1,we_oai22_1,we_nand3_1,we_nor3_1,we_aoi211_1,we_oai211_1,we_inv_1,we_buf_1,we_tspcff_1,we_tgff_1 |
| default_absent | none |
| duts | 16 |
| logic_cells | 120 |
| taps | 88 |
| fills | 263 |
| width_um | 39.10 |
| height_um | 43.52 |
| route_violations | 0 |
| drc_magic | 0 |
| drc_klayout | 0 |
| lvs | match |
| route_ms | 12889 |
| pex_ms | 28203 |
| drc_magic_ms | 1898 |
| drc_klayout_ms | 5738 |
| build_ms | 52120 |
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
| route_ms | 13394 |
| pex_ms | 42690 |
| drc_magic_ms | 2846 |
| drc_klayout_ms | 5642 |
| build_ms | 67753 |
| result | PASS |

## Walk timing probe (array)

```
# walk timing probe on dut_array_8x8.pex.spice: the first 2 of 34 steps (20.0 ns of 340.0 ns)
probe_steps 2
full_steps 34
probe_ngspice_ms 55284
full_walk_estimate_s 940
```

## Address walk (array_walk)

```
# array address walk on dut_array_4x4.pex.spice (tt, 25 C, 1.8 V), 29 steps of 10.0 ns, ngspice 190.4 s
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
ngspice_ms 190368
result PASS
```

## Leakage of one DUT on VPWR_DUT (array_leak)

```
# leakage of one we_aoi22_1 read on VPWR_DUT, site (2,2) of a 4x4 array of we_aoi22_1 (tt, 25 C, 1.8 V)
# ngspice op on dut_array_4x4.c.spice, gmin = abstol = 1e-18 (as make leak), 29.8 s
# each state solved twice (as make leak): VPWR_DUT, VPWR and high inputs read with VPWR_DUT = VPWR = 0 V and
#   VGND = -1.8 V, VGND and low inputs with VGND = 0 V (the output from this one)
# I0 = VPWR_DUT current with every DUT at rest (all inputs 0) = 16 x L(0) = 0.0942 pA (5.8850 fA per DUT)
# (I0 read with VPWR_DUT at 1.8 V instead, not used: 0.1201 pA; see the comment of leak in tcl/array_check.tcl)
# reading R(X) = I_VPWR_DUT(X) - (15/16) x I0; reference: make leak (we_aoi22_1.txt) tt I_VPWR + I_VPB
# KCL: sum of all source currents (each from its solution), fA; limit max(0.05 fA, 1e-4 x the largest)
state                    I_VPWR_DUT         R_pA make_leak_pA      dev%  check  I_VPWR_pA     Y    KCL_fA
!A1&!A2&!B1&!B2              0.0942       0.0059       0.0059    -0.05%     ok     226.36 1.800   +0.0083
!A1&!A2&!B1&B2               0.1219       0.0336       0.0336    +0.02%     ok     227.98 1.800   +0.0124
!A1&!A2&B1&!B2               0.1147       0.0264       0.0264    +0.05%     ok     227.98 1.800   -0.0044
!A1&!A2&B1&B2                3.0958       3.0076       3.0075    +0.00%     ok     233.92 0.000   +0.0004
!A1&A2&!B1&!B2               0.1219       0.0336       0.0336    +0.04%     ok     227.98 1.800   +0.0126
!A1&A2&!B1&B2                0.1497       0.0614       0.0614    +0.01%     ok     229.59 1.800   -0.0008
!A1&A2&B1&!B2                0.1424       0.0542       0.0542    +0.00%     ok     229.59 1.800   +0.0181
!A1&A2&B1&B2                 3.0958       3.0075       3.0075    -0.00%     ok     235.54 0.000   +0.0174
A1&!A2&!B1&!B2               0.1147       0.0264       0.0264    +0.05%     ok     227.98 1.800   -0.0031
A1&!A2&!B1&B2                0.1425       0.0542       0.0542    +0.02%     ok     229.59 1.800   -0.0091
A1&!A2&B1&!B2                0.1352       0.0470       0.0470    +0.01%     ok     229.59 1.800   -0.0016
A1&!A2&B1&B2                 3.0958       3.0075       3.0075    -0.00%     ok     235.54 0.000   +0.0103
A1&A2&!B1&!B2                0.2277       0.1394       0.1394    +0.01%     ok     233.92 0.000   +0.0066
A1&A2&!B1&B2                 1.7516       1.6634       1.6633    +0.00%     ok     235.54 0.000   +0.0031
A1&A2&B1&!B2                 1.7516       1.6634       1.6633    +0.00%     ok     235.54 0.000   +0.0038
A1&A2&B1&B2                  3.0887       3.0005       3.0004    +0.00%     ok     237.15 0.000   +0.0280
states 16
states_within_10pct 16
ngspice_ms 29775
result PASS
```
