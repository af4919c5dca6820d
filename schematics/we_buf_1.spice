* we_buf_1: buffer, x1: two inverter stages. Stage 1 (A -> m) n 0.36, p 0.50 hvt; stage 2 (m -> Y)
* n 0.36, p 0.80 hvt. The 0.36 um nfets are sky130_fd_pr__special_nfet_01v8 (W < 0.42 under areaid.sc).
.subckt we_buf_1 A Y VPWR VGND VPB VNB
XN1 m A VGND VNB sky130_fd_pr__special_nfet_01v8 w=0.36 l=0.15
XP1 m A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.5 l=0.15
XN2 Y m VGND VNB sky130_fd_pr__special_nfet_01v8 w=0.36 l=0.15
XP2 Y m VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.8 l=0.15
.ends
