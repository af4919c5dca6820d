* we_tspcff_1: positive-edge true-single-phase flip-flop, 17 devices (8 p, 9 n), 5 gated by CLK.
* Hand-written reference for LVS (not derived from layout); sizes from reports/tspcff_sizing.md.
* Re-derived from Lin et al. (Electronics 2020, 9(5) 783): static AOI-style master, pass-transistor
* SRAM-like slave, and no clocked nMOS in the master's hold path.
*   input stage: r = ~D while CLK=0 (p stack D, CLK); pulled low by D, or by CLK&m (N2-N3,
*                 the stack whose nMOS on m keeps r low while the master holds 1)
*   master:      m = ~r while CLK=0; p stack r then (CLK || mb); n on r.  mb = ~m.
*                 While CLK=1 and the master holds 0 with r low (D rose after the edge), nothing
*                 in the master drives m: N8 connects it to Q and the slave's nMOS N7 (gate qb)
*                 keeps it discharged (the slave is the master's discharge path).
*   slave:       cross-coupled inverters Q/qb written through N8 (m-Q) and N9 (mb-qb) on CLK,
*                 both sides pulled low by the master, as in an SRAM write.
* Clock gates: XP2, XN2, XP4, XN8, XN9.
.subckt we_tspcff_1 D CLK Q VPWR VGND VPB VNB
* input stage
XP1 n1 D VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
XP2 r CLK n1 VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
XN1 r D VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XN2 r CLK ns VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XN3 ns m VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
* master
XP3 na r VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.64 l=0.15
XP4 m CLK na VPB sky130_fd_pr__pfet_01v8_hvt w=0.64 l=0.15
XP5 m mb na VPB sky130_fd_pr__pfet_01v8_hvt w=0.64 l=0.15
XN4 m r VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XP6 mb m VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.64 l=0.15
XN5 mb m VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
* slave
XP7 qb Q VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
XN6 qb Q VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XP8 Q qb VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
XN7 Q qb VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XN8 m CLK Q VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XN9 mb CLK qb VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
.ends
