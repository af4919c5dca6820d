* we_oai22_1: Y = !((A1|A2)&(B1|B2)), x1. Hand-written for LVS (not derived from layout).
* Sizing: nfet 0.61 (the 4-input n network needs two contact rows on the 5-site cell),
* pfet_01v8_hvt 1.0 (two 2-stacks, A1/B1 next to Y).
.subckt we_oai22_1 A1 A2 B1 B2 Y VPWR VGND VPB VNB
XN0 Y A1 n1 VNB sky130_fd_pr__nfet_01v8 w=0.61 l=0.15
XN1 Y A2 n1 VNB sky130_fd_pr__nfet_01v8 w=0.61 l=0.15
XN2 n1 B1 VGND VNB sky130_fd_pr__nfet_01v8 w=0.61 l=0.15
XN3 n1 B2 VGND VNB sky130_fd_pr__nfet_01v8 w=0.61 l=0.15
XP0 p1 A2 VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1.0 l=0.15
XP1 Y A1 p1 VPB sky130_fd_pr__pfet_01v8_hvt w=1.0 l=0.15
XP2 p2 B2 VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1.0 l=0.15
XP3 Y B1 p2 VPB sky130_fd_pr__pfet_01v8_hvt w=1.0 l=0.15
.ends
