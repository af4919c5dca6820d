* we_aoi21_2: Y = !((A1 & A2) | B1), x2 (every device of we_aoi21_1 doubled as two fingers).
* Pull-ups pfet_01v8_hvt 1.0: 2 x A1 and 2 x A2 from VPWR to p1, 2 x B1 from p1 to Y;
* pull-downs nfet_01v8 0.42: two A1-A2 stacks (A1 at Y) and 2 x B1. Hand-written for LVS.
.subckt we_aoi21_2 A1 A2 B1 Y VPWR VGND VPB VNB
XP0 p1 A1 VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1.0 l=0.15
XP1 p1 A1 VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1.0 l=0.15
XP2 p1 A2 VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1.0 l=0.15
XP3 p1 A2 VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1.0 l=0.15
XP4 Y B1 p1 VPB sky130_fd_pr__pfet_01v8_hvt w=1.0 l=0.15
XP5 Y B1 p1 VPB sky130_fd_pr__pfet_01v8_hvt w=1.0 l=0.15
XN0 Y A1 n1a VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XN1 n1a A2 VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XN2 Y A1 n1b VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XN3 n1b A2 VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XN4 Y B1 VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XN5 Y B1 VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
.ends
