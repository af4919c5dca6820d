* we_oai211_2: Y = !((A1|A2)&B1&C1), x2: every we_oai211_1 device doubled as two fingers.
* Sizing: nfet 2 x 0.42 (two copies of the B1-C1 chain above the shared A1||A2 node, C1 next to Y),
* pfet_01v8_hvt 2 x 1.0 (two copies of the A2-A1 stack, A1 next to Y).
.subckt we_oai211_2 A1 A2 B1 C1 Y VPWR VGND VPB VNB
XN0 n1 A1 VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XN1 n1 A1 VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XN2 n1 A2 VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XN3 n1 A2 VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XN4 n2 B1 n1 VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XN5 Y C1 n2 VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XN6 n3 B1 n1 VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XN7 Y C1 n3 VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XP0 p1 A2 VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1.0 l=0.15
XP1 Y A1 p1 VPB sky130_fd_pr__pfet_01v8_hvt w=1.0 l=0.15
XP2 p2 A2 VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1.0 l=0.15
XP3 Y A1 p2 VPB sky130_fd_pr__pfet_01v8_hvt w=1.0 l=0.15
XP4 Y B1 VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1.0 l=0.15
XP5 Y B1 VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1.0 l=0.15
XP6 Y C1 VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1.0 l=0.15
XP7 Y C1 VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1.0 l=0.15
.ends
