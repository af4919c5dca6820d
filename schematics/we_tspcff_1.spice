* we_tspcff_1: positive-edge true-single-phase flip-flop, 17 devices (8 p, 9 n), 5 gated by CLK.
* Hand-written reference for LVS (not derived from layout); sizes from reports/tspcff_sizing.md.
* Q is the output of a static inverter (XP8/XN7) whose only other connection is the gates of
* the slave keeper; no pass device or stack touches Q.
*   input stage: r = ~D while CLK=0 (p stack XP1 D, XP2 CLK; XN1 D to VGND).
*   master:      m precharged by XP4 while CLK=0, evaluated at the rising edge through XN4 (r)
*                over the shared footer nm (XN2, CLK): m = D after the edge.
*                r and m hold each other while CLK=1: XN3 (gate m, L 2.0, weak) keeps r low
*                through the same footer once a 1 is captured, so no node floats when D falls
*                after the edge (the old r-to-VGND stack left r undriven there: 25 nA at tt).
*                XN3 is long so that at the edge with D=0 m discharges before r does (a
*                cross-coupled pair on one footer, resolved by the ratio).
*                m=1 is held by XP5 (gate qb, weak); m=0 by XN9 (gate qb, L 0.5, weak) into ns,
*                the slave's discharge node: the slave discharges the master.
*   slave:       qb = ~m while CLK=1 (XP6; XN5 over ns, ns to VGND by XN8 on CLK); while CLK=0
*                qb is kept by Q: pull-up XP7 (Q) over XP9 (CLK, off while CLK=1, so the write of
*                qb=0 has no fight) and pull-down XN5 (m, precharged 1) over XN6 (Q).
*   output:      Q = ~qb (XP8, XN7).
* Clock gates: XP2, XP4, XP9, XN2, XN8.
.subckt we_tspcff_1 D CLK Q VPWR VGND VPB VNB
* input stage
XP1 n1 D VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.64 l=0.15
XP2 r CLK n1 VPB sky130_fd_pr__pfet_01v8_hvt w=0.64 l=0.15
XN1 r D VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=1.0
XN3 r m nm VNB sky130_fd_pr__nfet_01v8 w=0.42 l=1.0
* master
XP4 m CLK VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
XN4 m r nm VNB sky130_fd_pr__nfet_01v8 w=0.64 l=0.15
XN2 nm CLK VGND VNB sky130_fd_pr__nfet_01v8 w=0.64 l=0.15
XP5 m qb VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=1.0
XN9 m qb ns VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.5
* slave
XP6 qb m VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.64 l=0.15
XN5 qb m ns VNB sky130_fd_pr__nfet_01v8 w=0.64 l=0.15
XN8 ns CLK VGND VNB sky130_fd_pr__nfet_01v8 w=0.64 l=0.15
XN6 ns Q VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XP9 np CLK VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
XP7 qb Q np VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
* output
XP8 Q qb VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1.0 l=0.15
XN7 Q qb VGND VNB sky130_fd_pr__nfet_01v8 w=0.64 l=0.15
.ends
