# Stages added as the flow grows (read by tests/run.tcl after its own list).
# The Liberty stages come first: check-lib regenerates both corners from the extracted
# cells (build/char/weldry__CORNER.lib, made by its own prerequisites) and compares them
# with lib/; check-arcs, sta-check and damage-liberty read the committed lib/; check-verilog
# compares verilog/weldry.v with a generation from the committed tt Liberty.
# leak-check: every state of every cell leaks less than the cell's pfet_01v8 variant, or is
# equal by physics within 0.1% (each state solved twice with the rails moved so no supply
# current is read off a sub-ohm rail resistor; tcl/char/measure.tcl); damage-leak: copies it
# must catch.  Not a CI stage, run by hand: sizing (a design report, reports/sizing.md).
# Not here, each with the reason (README "What CI checks"): array-check and the rest of the
# shift-register matrix (their builds and simulations do not fit the budget beside the rest).
lappend stages \
    damage-count   {damage-count}   "the flip-flops' device counts (17: 8 p, 9 n, 5 clocked; 24: 12 clocked) checked on every build; a device removed or a clock gate moved to D is caught" \
    check-lib      {check-lib}      "lib/weldry__tt_025C_1v80.lib and ss_100C_1v60.lib equal a fresh characterisation of every present cell" \
    check-arcs     {check-arcs}     "one arc per cell re-simulated in its own deck within 10% of the interpolated Liberty table, tt and ss" \
    sta-check      {sta-check}      "OpenSTA reads both Liberty files with no warning" \
    leak-check     {leak-check}     "every cell leaks less than its pfet_01v8 variant in every state, tt and ss, or equal by physics (said so)" \
    damage-leak    {damage-leak}    "pull-ups made pfet_01v8 in we_inv_1 and we_nand2_1, and a failing verdict in a result file: caught by make leak / leak-check" \
    damage-liberty {damage-liberty} "per corner and cell with an arc, a Liberty copy with one delay table of the checked arc halved (cell_rise tt, cell_fall ss) is caught by check-arcs naming that table; reports/damage_liberty.md" \
    check-verilog  {check-verilog}  "verilog/weldry.v compiles in Icarus and equals its regeneration" \
    verify         {verify}         "ngspice on every extracted netlist (with parasitics) matches the Verilog model at tt and ss" \
    damage-logic   {damage-logic}   "on every cell it fits: two inputs whose swap changes the function swapped, an inner series node cut (the tspcff slave-to-master node); each caught by LVS and by simulation; reports/damage_logic.md"
# block: the every-cell block (blocks/every/): each present row cell at least once, placed
# and routed by ORFS (sky130hd), Magic drc(full) and the KLayout deck (feol, beol, offgrid)
# on the flattened merged GDS, netgen LVS, OpenSTA at tt and ss (reports/block_timing.md)
lappend stages \
    block          {block}          "every row cell routed by ORFS in one block: Magic drc(full) 0, KLayout deck 0, netgen LVS match, STA tt/ss without violations" \
    sr-check       {sr-check}       "the 32-bit we_tspcff_1 register in both modes routed by ORFS and signed off, its LFSR pattern shifted bit for bit in ngspice on the extraction (1x32 tt 100%, 4x8 ss 12.5%)"
# ro-check: the bad arguments of make ro, then every gate's ring (x1, N=31) built, routed,
# DRC- and LVS-checked and simulated at tt and ss against the committed Liberty
lappend stages \
    ro-check       {ro-check}       "bad ring arguments refused; every gate's N=31 ring clean (router, Magic, KLayout, LVS) and within 10% of 2N Liberty stage delays at tt and ss; reports/rings.md"
