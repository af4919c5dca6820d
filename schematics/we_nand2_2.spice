* we_nand2_2: 2-input NAND, x2: every device of we_nand2_1 twice, as two fingers: two pull-down
* stacks n 0.42 + 0.42 (A next to Y), pull-ups 2 x p 1.0 hvt per input.
.subckt we_nand2_2 A B Y VPWR VGND VPB VNB
XNA0 Y A i0 VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XNB0 i0 B VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XNA1 Y A i1 VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XNB1 i1 B VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XPA0 Y A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1.0 l=0.15
XPA1 Y A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1.0 l=0.15
XPB0 Y B VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1.0 l=0.15
XPB1 Y B VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1.0 l=0.15
.ends
