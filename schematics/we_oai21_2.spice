* we_oai21_2: Y = !((A1 | A2) & B1), x2 (every device of we_oai21_1 doubled as two fingers).
* Pull-ups pfet_01v8_hvt: two A1 1.0 - A2 0.85 stacks (A2 at Y), 2 x B1 1.0; pull-downs
* nfet_01v8 0.42: 2 x A1 and 2 x A2 from VGND to n1, 2 x B1 from n1 to Y. Hand-written for LVS.
.subckt we_oai21_2 A1 A2 B1 Y VPWR VGND VPB VNB
XP0 p1a A1 VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1.0 l=0.15
XP1 Y A2 p1a VPB sky130_fd_pr__pfet_01v8_hvt w=0.85 l=0.15
XP2 p1b A1 VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1.0 l=0.15
XP3 Y A2 p1b VPB sky130_fd_pr__pfet_01v8_hvt w=0.85 l=0.15
XP4 Y B1 VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1.0 l=0.15
XP5 Y B1 VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1.0 l=0.15
XN0 n1 A1 VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XN1 n1 A1 VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XN2 n1 A2 VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XN3 n1 A2 VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XN4 Y B1 n1 VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XN5 Y B1 n1 VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
.ends
