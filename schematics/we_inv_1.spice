* we_inv_1: inverter, x1. Hand-written reference for LVS (not derived from layout).
.subckt we_inv_1 A Y VPWR VGND VPB VNB
XN0 Y A VGND VNB sky130_fd_pr__nfet_01v8 w=0.52 l=0.15
XP0 Y A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1.0 l=0.15
.ends
