* we_aoi211_2: Y = !((A1&A2)|B1|C1), x2: every we_aoi211_1 device doubled as two fingers.
* Sizing: nfet 2 x 0.42 (two copies of the A1-A2 stack, A1 next to Y), pfet_01v8_hvt 2 x 1.0
* (two copies of the B1-C1 pull-up chain below the shared A1||A2 node).
.subckt we_aoi211_2 A1 A2 B1 C1 Y VPWR VGND VPB VNB
XN0 Y A1 n1 VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XN1 n1 A2 VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XN2 Y A1 n2 VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XN3 n2 A2 VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XN4 Y B1 VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XN5 Y B1 VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XN6 Y C1 VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XN7 Y C1 VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XP0 p1 A1 VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1.0 l=0.15
XP1 p1 A1 VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1.0 l=0.15
XP2 p1 A2 VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1.0 l=0.15
XP3 p1 A2 VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1.0 l=0.15
XP4 p2 B1 p1 VPB sky130_fd_pr__pfet_01v8_hvt w=1.0 l=0.15
XP5 Y C1 p2 VPB sky130_fd_pr__pfet_01v8_hvt w=1.0 l=0.15
XP6 p3 B1 p1 VPB sky130_fd_pr__pfet_01v8_hvt w=1.0 l=0.15
XP7 Y C1 p3 VPB sky130_fd_pr__pfet_01v8_hvt w=1.0 l=0.15
.ends
