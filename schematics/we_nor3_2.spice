* we_nor3_2: 3-input NOR, x2 (every device of we_nor3_1 doubled as two fingers).
* Pull-up two stacks of pfet_01v8_hvt 1.0 (A at Y, C at VPWR); pull-downs 6 x nfet_01v8
* 0.42 in parallel. Hand-written for LVS, not derived from layout.
.subckt we_nor3_2 A B C Y VPWR VGND VPB VNB
XP0 Y A p1a VPB sky130_fd_pr__pfet_01v8_hvt w=1.0 l=0.15
XP1 p1a B p2a VPB sky130_fd_pr__pfet_01v8_hvt w=1.0 l=0.15
XP2 p2a C VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1.0 l=0.15
XP3 Y A p1b VPB sky130_fd_pr__pfet_01v8_hvt w=1.0 l=0.15
XP4 p1b B p2b VPB sky130_fd_pr__pfet_01v8_hvt w=1.0 l=0.15
XP5 p2b C VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1.0 l=0.15
XN0 Y A VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XN1 Y A VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XN2 Y B VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XN3 Y B VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XN4 Y C VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XN5 Y C VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
.ends
