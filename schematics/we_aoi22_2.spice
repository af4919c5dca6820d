* we_aoi22_2: Y = !((A1&A2)|(B1&B2)), x2: every we_aoi22_1 device doubled as two fingers.
* Sizing: nfet 2 x 0.42 (two parallel copies of each 2-stack, A1/B1 next to Y), pfet_01v8_hvt 2 x 1.0.
.subckt we_aoi22_2 A1 A2 B1 B2 Y VPWR VGND VPB VNB
XN0 Y A1 n1 VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XN1 n1 A2 VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XN2 Y A1 n2 VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XN3 n2 A2 VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XN4 Y B1 n3 VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XN5 n3 B2 VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XN6 Y B1 n4 VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XN7 n4 B2 VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XP0 p1 A1 VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1.0 l=0.15
XP1 p1 A1 VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1.0 l=0.15
XP2 p1 A2 VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1.0 l=0.15
XP3 p1 A2 VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1.0 l=0.15
XP4 Y B1 p1 VPB sky130_fd_pr__pfet_01v8_hvt w=1.0 l=0.15
XP5 Y B1 p1 VPB sky130_fd_pr__pfet_01v8_hvt w=1.0 l=0.15
XP6 Y B2 p1 VPB sky130_fd_pr__pfet_01v8_hvt w=1.0 l=0.15
XP7 Y B2 p1 VPB sky130_fd_pr__pfet_01v8_hvt w=1.0 l=0.15
.ends
