* we_nor2_2: 2-input NOR, x2: every device of we_nor2_1 twice, as two fingers: pull-downs
* 2 x n 0.42 per input, two pull-up stacks p 1.0 + 1.0 hvt (A next to Y).
.subckt we_nor2_2 A B Y VPWR VGND VPB VNB
XNA0 Y A VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XNA1 Y A VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XNB0 Y B VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XNB1 Y B VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XPA0 Y A i0 VPB sky130_fd_pr__pfet_01v8_hvt w=1.0 l=0.15
XPB0 i0 B VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1.0 l=0.15
XPA1 Y A i1 VPB sky130_fd_pr__pfet_01v8_hvt w=1.0 l=0.15
XPB1 i1 B VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1.0 l=0.15
.ends
