* we_oai211_1: Y = !((A1|A2)&B1&C1), x1. Hand-written for LVS (not derived from layout).
* Sizing: nfet 0.42 (3-stack, C1 next to Y), pfet_01v8_hvt 1.0 (A2-A1 stack with A1 next to Y).
.subckt we_oai211_1 A1 A2 B1 C1 Y VPWR VGND VPB VNB
XN0 n1 A1 VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XN1 n1 A2 VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XN2 n2 B1 n1 VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XN3 Y C1 n2 VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XP0 p1 A2 VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1.0 l=0.15
XP1 Y A1 p1 VPB sky130_fd_pr__pfet_01v8_hvt w=1.0 l=0.15
XP2 Y B1 VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1.0 l=0.15
XP3 Y C1 VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1.0 l=0.15
.ends
