* we_nand2_1: 2-input NAND, x1. Pull-down stack n 0.42 + 0.42 (A next to Y), pull-ups p 1.0 hvt each.
.subckt we_nand2_1 A B Y VPWR VGND VPB VNB
XNA Y A i VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XNB i B VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XPA Y A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1.0 l=0.15
XPB Y B VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1.0 l=0.15
.ends
