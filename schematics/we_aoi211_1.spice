* we_aoi211_1: Y = !((A1&A2)|B1|C1), x1. Hand-written for LVS (not derived from layout).
* Sizing: nfet 0.42 (A1 next to Y in the A stack), pfet_01v8_hvt 1.0 (the widest single finger on the template).
.subckt we_aoi211_1 A1 A2 B1 C1 Y VPWR VGND VPB VNB
XN0 Y A1 n1 VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XN1 n1 A2 VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XN2 Y B1 VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XN3 Y C1 VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XP0 n2 A1 VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1.0 l=0.15
XP1 n2 A2 VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1.0 l=0.15
XP2 n3 B1 n2 VPB sky130_fd_pr__pfet_01v8_hvt w=1.0 l=0.15
XP3 Y C1 n3 VPB sky130_fd_pr__pfet_01v8_hvt w=1.0 l=0.15
.ends
