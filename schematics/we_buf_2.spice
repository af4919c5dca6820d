* we_buf_2: buffer, x2: two inverter stages. Stage 1 (A -> m) n 0.65 (one finger: 2 x 0.36 = 0.72 does not
* fit 1.84 um, see the sizing note), p 1.0 hvt; stage 2 (m -> Y) n 2 x 0.36 (special_nfet_01v8),
* p 2 x 0.80 hvt, two fingers each: twice we_buf_1's output stage.
.subckt we_buf_2 A Y VPWR VGND VPB VNB
XN1 m A VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XP1 m A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1.0 l=0.15
XN2 Y m VGND VNB sky130_fd_pr__special_nfet_01v8 w=0.36 l=0.15
XN3 Y m VGND VNB sky130_fd_pr__special_nfet_01v8 w=0.36 l=0.15
XP2 Y m VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.8 l=0.15
XP3 Y m VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.8 l=0.15
.ends
