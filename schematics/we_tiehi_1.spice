* we_tiehi_1: tie-high. HI driven by a pfet (p 1.0 hvt, wide enough to hold HI within 5% of VPWR under a 10 uA load) whose gate net g is held low by a
* diode-connected nfet (n 0.42, gate and drain on g, source on VGND); no gate oxide sits on a rail.
.subckt we_tiehi_1 HI VPWR VGND VPB VNB
XP0 HI g VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1.0 l=0.15
XN0 g g VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
.ends
