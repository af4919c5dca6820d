* we_tgff_1: positive-edge master-slave transmission-gate flip-flop, x1, 24 devices.
* Hand-written reference for LVS (not derived from layout).
* ckb = ~CLK, ck = CLK (two local clock inverters).  Master transparent while CLK=0,
* slave while CLK=1; each latch holds through a clocked tristate feedback inverter.
* The ck inverter and latch nfets are 0.36 um special_nfet_01v8 (allowed under areaid.sc);
* sizes are what the 16-site layout holds (P4 0.42, output 0.65/1.0).
* db = ~D, m1 = ~D, m2 = D, s1 = D, s2 = ~D, Q = D.  12 devices have a clock gate.
.subckt we_tgff_1 D CLK Q VPWR VGND VPB VNB
* local clock inverters
XN0 ckb CLK VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XP0 ckb CLK VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.64 l=0.15
XN1 ck ckb VGND VNB sky130_fd_pr__special_nfet_01v8 w=0.36 l=0.15
XP1 ck ckb VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.64 l=0.15
* input inverter
XN2 db D VGND VNB sky130_fd_pr__special_nfet_01v8 w=0.36 l=0.15
XP2 db D VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
* master transmission gate (on while CLK=0)
XN3 db ckb m1 VNB sky130_fd_pr__special_nfet_01v8 w=0.36 l=0.15
XP3 db ck m1 VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
* master forward inverter
XN4 m2 m1 VGND VNB sky130_fd_pr__special_nfet_01v8 w=0.36 l=0.15
XP4 m2 m1 VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
* master feedback tristate inverter (on while CLK=1)
XN5 mfn m2 VGND VNB sky130_fd_pr__special_nfet_01v8 w=0.36 l=0.15
XN6 m1 ck mfn VNB sky130_fd_pr__special_nfet_01v8 w=0.36 l=0.15
XP5 mfp m2 VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
XP6 m1 ckb mfp VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
* slave transmission gate (on while CLK=1)
XN7 m2 ck s1 VNB sky130_fd_pr__special_nfet_01v8 w=0.36 l=0.15
XP7 m2 ckb s1 VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
* slave forward inverter
XN8 s2 s1 VGND VNB sky130_fd_pr__special_nfet_01v8 w=0.36 l=0.15
XP8 s2 s1 VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.64 l=0.15
* slave feedback tristate inverter (on while CLK=0)
XN9 sfn s2 VGND VNB sky130_fd_pr__special_nfet_01v8 w=0.36 l=0.15
XN10 s1 ckb sfn VNB sky130_fd_pr__special_nfet_01v8 w=0.36 l=0.15
XP9 sfp s2 VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
XP10 s1 ck sfp VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
* output inverter: Q is buffered from the storage nodes
XN11 Q s2 VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XP11 Q s2 VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1.0 l=0.15
.ends
