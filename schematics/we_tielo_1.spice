* we_tielo_1: tie-low. LO driven by an nfet (n 0.42) whose gate net g is held high by a
* diode-connected pfet (p 0.42 hvt, gate and drain on g, source on VPWR); no gate oxide sits on a rail.
.subckt we_tielo_1 LO VPWR VGND VPB VNB
XN0 LO g VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XP0 g g VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
.ends
