* we_nor3_1: 3-input NOR, x1. Pull-up stack pfet_01v8_hvt 1.0 (A at Y, C at VPWR);
* pull-downs 3 x nfet_01v8 0.42 in parallel. Hand-written for LVS, not derived from layout.
.subckt we_nor3_1 A B C Y VPWR VGND VPB VNB
XP0 Y A p1 VPB sky130_fd_pr__pfet_01v8_hvt w=1.0 l=0.15
XP1 p1 B p2 VPB sky130_fd_pr__pfet_01v8_hvt w=1.0 l=0.15
XP2 p2 C VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1.0 l=0.15
XN0 Y A VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XN1 Y B VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XN2 Y C VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
.ends
