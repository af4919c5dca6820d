* we_nor2_1: 2-input NOR, x1. Pull-downs n 0.42 each, pull-up stack p 1.0 + 1.0 hvt (A next to Y).
.subckt we_nor2_1 A B Y VPWR VGND VPB VNB
XNA Y A VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XNB Y B VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XPA Y A i VPB sky130_fd_pr__pfet_01v8_hvt w=1.0 l=0.15
XPB i B VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1.0 l=0.15
.ends
