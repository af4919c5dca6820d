* we_oai21_1: Y = !((A1 | A2) & B1), x1. Pull-ups pfet_01v8_hvt: A1 1.0 - A2 0.85 stack (A2 at Y),
* B1 1.0 alone; pull-downs nfet_01v8 0.42: B1 at Y over A1 || A2. Hand-written for LVS.
.subckt we_oai21_1 A1 A2 B1 Y VPWR VGND VPB VNB
XP0 p1 A1 VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1.0 l=0.15
XP1 Y A2 p1 VPB sky130_fd_pr__pfet_01v8_hvt w=0.85 l=0.15
XP2 Y B1 VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1.0 l=0.15
XN0 n1 A1 VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XN1 n1 A2 VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XN2 Y B1 n1 VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
.ends
