* we_oai22_2: Y = !((A1|A2)&(B1|B2)), x2: every we_oai22_1 device doubled as two fingers.
* Sizing: nfet 2 x 0.61, pfet_01v8_hvt 2 x 1.0 (two copies of each 2-stack, A1/B1 next to Y).
.subckt we_oai22_2 A1 A2 B1 B2 Y VPWR VGND VPB VNB
XN0 Y A1 n1 VNB sky130_fd_pr__nfet_01v8 w=0.61 l=0.15
XN1 Y A1 n1 VNB sky130_fd_pr__nfet_01v8 w=0.61 l=0.15
XN2 Y A2 n1 VNB sky130_fd_pr__nfet_01v8 w=0.61 l=0.15
XN3 Y A2 n1 VNB sky130_fd_pr__nfet_01v8 w=0.61 l=0.15
XN4 n1 B1 VGND VNB sky130_fd_pr__nfet_01v8 w=0.61 l=0.15
XN5 n1 B1 VGND VNB sky130_fd_pr__nfet_01v8 w=0.61 l=0.15
XN6 n1 B2 VGND VNB sky130_fd_pr__nfet_01v8 w=0.61 l=0.15
XN7 n1 B2 VGND VNB sky130_fd_pr__nfet_01v8 w=0.61 l=0.15
XP0 p1 A2 VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1.0 l=0.15
XP1 Y A1 p1 VPB sky130_fd_pr__pfet_01v8_hvt w=1.0 l=0.15
XP2 p2 A2 VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1.0 l=0.15
XP3 Y A1 p2 VPB sky130_fd_pr__pfet_01v8_hvt w=1.0 l=0.15
XP4 p3 B2 VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1.0 l=0.15
XP5 Y B1 p3 VPB sky130_fd_pr__pfet_01v8_hvt w=1.0 l=0.15
XP6 p4 B2 VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1.0 l=0.15
XP7 Y B1 p4 VPB sky130_fd_pr__pfet_01v8_hvt w=1.0 l=0.15
.ends
