* we_nand3_1: 3-input NAND, x1. Pull-ups 3 x pfet_01v8_hvt 1.0 in parallel; pull-down
* stack nfet_01v8 0.42 (A at Y, C at VGND). Hand-written for LVS, not derived from layout.
.subckt we_nand3_1 A B C Y VPWR VGND VPB VNB
XP0 Y A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1.0 l=0.15
XP1 Y B VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1.0 l=0.15
XP2 Y C VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1.0 l=0.15
XN0 Y A n1 VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XN1 n1 B n2 VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XN2 n2 C VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
.ends
