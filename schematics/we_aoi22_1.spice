* we_aoi22_1: Y = !((A1&A2)|(B1&B2)), x1. Hand-written for LVS (not derived from layout).
* Sizing: nfet 0.42 (two 2-stacks, A1/B1 next to Y), pfet_01v8_hvt 1.0 (the widest single finger on the template).
.subckt we_aoi22_1 A1 A2 B1 B2 Y VPWR VGND VPB VNB
XN0 Y A1 n1 VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XN1 n1 A2 VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XN2 Y B1 n2 VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XN3 n2 B2 VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XP0 n3 A1 VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1.0 l=0.15
XP1 n3 A2 VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1.0 l=0.15
XP2 Y B1 n3 VPB sky130_fd_pr__pfet_01v8_hvt w=1.0 l=0.15
XP3 Y B2 n3 VPB sky130_fd_pr__pfet_01v8_hvt w=1.0 l=0.15
.ends
