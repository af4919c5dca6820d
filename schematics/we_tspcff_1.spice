* we_tspcff_1: positive-edge true-single-phase flip-flop, 17 devices (8 p, 9 n), 5 gated by CLK.
* Hand-written reference for LVS (not derived from layout); sizes from reports/tspcff_sizing.md.
* Re-derived for a Q that drives the kit's dfxtp_1 load range and slow clock edges: Q is the output
* of a static inverter (XP8/XN7) whose only other connection is the gates of the slave keeper;
* no pass device or stack touches Q.
*   input stage: r = ~D while CLK=0 (p stack D, CLK; n stack D, m).  Its pull-down runs through
*                XN3 (gate m): once the master has evaluated m=0 after the rising edge, D can no
*                longer pull r low (no hold-time race on m).
*   master:      m precharged by XP4 while CLK=0, evaluated at the rising edge through XN4 (r)
*                and XN2 (CLK): m = D after the edge.  Held while CLK=1 by XP5 (gate qb) and XN9
*                (gate qb, L 0.5 um, weak): XN9 discharges m through ns, the slave's discharge
*                node, so the slave keeps the master low (XN8 CLK or XN6 Q to VGND).
*   slave:       qb = ~m while CLK=1 (XP6; XN5 over ns, ns to VGND by XN8 on CLK); while CLK=0
*                qb is kept by Q: pull-up XP7 (Q) over XP9 (CLK, off while CLK=1, so the write of
*                qb=0 has no fight) and pull-down XN5 (m, precharged 1) over XN6 (Q) (off when
*                qb is written 1: m=0 cuts the keeper, no fight).
*   output:      Q = ~qb (XP8, XN7).
* Clock gates: XP2, XP4, XP9, XN2, XN8.
.subckt we_tspcff_1 D CLK Q VPWR VGND VPB VNB
* input stage
XP1 n1 D VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
XP2 r CLK n1 VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
XN1 nr D VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XN3 r m nr VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
* master
XP4 m CLK VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
XN4 m r nm VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XN2 nm CLK VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XP5 m qb VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.35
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
