# The Weldry hd template

Every Weldry cell is drawn on the sky130_fd_sc_hd template so that it abuts the kit's
`sky130_fd_sc_hd__tapvpwrvgnd_1` and fill cells. `tcl/template.tcl` checks each rule
below on the `.mag` text; `make cell` fails on any fault.

Units in `.mag` files: `magscale 1 2`, one unit = 0.005 um.

| item | value (um) | .mag units |
|---|---|---|
| height | 2.72 | 544 |
| site (`unithd`) | 0.46; width a multiple of it | 92 |
| met1 rails VGND / VPWR | y -0.24..0.24 / 2.48..2.96, full width | -48..48 / 496..592 |
| li1 rails | y -0.085..0.085 / 2.635..2.805, full width, mcon (`viali`) on the 0.46 grid (x 0.145..0.315 + k*0.46) | -17..17 / 527..561 |
| nwell | x -0.19 .. W+0.19, y 1.305..2.91 | -38..W+38, 261..582 |
| nsdm hint | full width, y -0.19..1.015 | `MASKHINTS_NSDM 0 -38 W 203` |
| psdm hint | full width, y 1.355..2.91 | `MASKHINTS_PSDM 0 271 W 582` |
| hvtp hint | full width, y 1.25..2.72 | `MASKHINTS_HVTP 0 250 W 544` |
| npc hint | full width, y 0.975..1.345; poly contacts (`polycont`) normally lie in y 1.075..1.245, inside it; a contact outside (we_tgff_1) gets Magic's own NPC, which must merge with the band (both DRC decks check it) | `MASKHINTS_NPC 0 195 W 269` |
| ports | VPWR, VGND on metal1; VPB on nwell; VNB on pwell; signals on locali (li1) | |
| properties | `LEFclass CORE`, `LEFsite unithd`, `LEFsymmetry X Y R90`, `FIXED_BBOX 0 0 W 544` | |

Devices: `scpmoshvt` (extracts as `sky130_fd_pr__pfet_01v8_hvt`) for pull-ups, `scnmos`
(`sky130_fd_pr__nfet_01v8`; below W 0.42 it extracts as `sky130_fd_pr__special_nfet_01v8`)
for pull-downs. The sc types emit `areaid.sc` (81/4) in GDS.

Rules that shaped the first cells (Magic full style and the kit's KLayout deck):
- poly ends at least 0.105 um (21 units) from the top and bottom cell edges (poly.2 across
  mirrored rows); poly endcap 0.13 past diffusion; pdiff at least 0.18 inside nwell
  (pdiff from y 297); ndiff at least 0.34 from nwell (ndiff top <= 193).
- diffusion contact: enclosed 0.04 by diff, and 0.06 in one direction (licon.5c);
  li1 encloses a contact by 0.08 in one direction (li.5); li1 spacing 0.17.
- poly contact: 0.05 poly enclosure, 0.08 in one direction; 0.19 from diffusion.

The harnesses (`tcl/harness.tcl`) place the cell between two kit taps, and in four mirrored
rows (R0, MX, MY, R180) next to itself and every other Weldry cell.
