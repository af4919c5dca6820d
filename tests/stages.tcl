# Stages added as the flow grows (read by tests/run.tcl after its own list).
# Not here yet, each with the reason (README "What CI checks"): the Liberty checks
# (check-lib, check-arcs, sta-check, damage-liberty: no committed Liberty yet), ro-check and
# block (they read the Liberty), array-check and sr (not yet shown to pass end to end).
lappend stages \
    check-verilog {check-verilog} "verilog/weldry.v compiles in Icarus and equals its regeneration" \
    verify        {verify}        "ngspice on every extracted netlist (with parasitics) matches the Verilog model at tt and ss" \
    damage-logic  {damage-logic}  "aoi21 A1/B1 swapped and a nand3 stack node cut: caught by LVS and by simulation" \
    sizing        {sizing}        "the sizing rule: FO4 rise/fall balance of x1 gates, x2 output resistance half of x1"
# block: the every-cell block (blocks/every/): each present row cell at least once, placed
# and routed by ORFS (sky130hd), Magic drc(full) and the KLayout deck (feol, beol, offgrid)
# on the flattened merged GDS, netgen LVS, OpenSTA at tt and ss (reports/block_timing.md)
lappend stages \
    block          {block}          "every row cell routed by ORFS in one block: Magic drc(full) 0, KLayout deck 0, netgen LVS match, STA tt/ss without violations"
