* we_nand3_2: 3-input NAND, x2 (every device of we_nand3_1 doubled as two fingers).
* Pull-ups 6 x pfet_01v8_hvt 1.0 in parallel; pull-down two stacks of nfet_01v8 0.42
* (A at Y, C at VGND). Hand-written for LVS, not derived from layout.
.subckt we_nand3_2 A B C Y VPWR VGND VPB VNB
XP0 Y A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1.0 l=0.15
XP1 Y A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1.0 l=0.15
XP2 Y B VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1.0 l=0.15
XP3 Y B VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1.0 l=0.15
XP4 Y C VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1.0 l=0.15
XP5 Y C VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1.0 l=0.15
XN0 Y A n1a VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XN1 n1a B n2a VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XN2 n2a C VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XN3 Y A n1b VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XN4 n1b B n2b VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XN5 n2b C VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
.ends
