* we_inv_2: inverter, x2: every device twice we_inv_1's (n 2 x 0.52, p 2 x 1.0 hvt, two fingers each).
.subckt we_inv_2 A Y VPWR VGND VPB VNB
XN0 Y A VGND VNB sky130_fd_pr__nfet_01v8 w=0.52 l=0.15
XN1 Y A VGND VNB sky130_fd_pr__nfet_01v8 w=0.52 l=0.15
XP0 Y A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1.0 l=0.15
XP1 Y A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1.0 l=0.15
.ends
