# Stages added as the flow grows (read by tests/run.tcl after its own list).
# The Liberty stages come first: check-lib regenerates both corners from the extracted
# cells (build/char/weldry__CORNER.lib, made by its own prerequisites) and compares them
# with lib/; check-arcs, sta-check and damage-liberty read the committed lib/; check-verilog
# compares verilog/weldry.v with a generation from the committed tt Liberty.
# Not here yet, each with the reason (README "What CI checks"): ro-check (reads the
# Liberty; not yet shown to pass end to end within the budget), array-check and sr.
lappend stages \
    check-lib      {check-lib}      "lib/weldry__tt_025C_1v80.lib and ss_100C_1v60.lib equal a fresh characterisation of every present cell" \
    check-arcs     {check-arcs}     "one arc per cell re-simulated in its own deck within 10% of the interpolated Liberty table, tt and ss" \
    sta-check      {sta-check}      "OpenSTA reads both Liberty files with no warning" \
    damage-liberty {damage-liberty} "a Liberty copy with one delay table halved is caught by check-arcs" \
    check-verilog  {check-verilog}  "verilog/weldry.v compiles in Icarus and equals its regeneration" \
    verify         {verify}         "ngspice on every extracted netlist (with parasitics) matches the Verilog model at tt and ss" \
    leak-check     {leak-check}     "make leak on every cell: no state leaks more than the pfet_01v8 variant (equal-by-physics states reported)" \
    damage-logic   {damage-logic}   "aoi21 A1/B1 swapped and a nand3 stack node cut: caught by LVS and by simulation" \
    sizing         {sizing}         "the sizing rule: FO4 rise/fall balance of x1 gates, x2 output resistance half of x1"
# block: the every-cell block (blocks/every/): each present row cell at least once, placed
# and routed by ORFS (sky130hd), Magic drc(full) and the KLayout deck (feol, beol, offgrid)
# on the flattened merged GDS, netgen LVS, OpenSTA at tt and ss (reports/block_timing.md)
lappend stages \
    block          {block}          "every row cell routed by ORFS in one block: Magic drc(full) 0, KLayout deck 0, netgen LVS match, STA tt/ss without violations"
# ro-check is not a CI stage yet: it does not pass (the we_tspcff_1 divider does not toggle at
# the inv ring's 293 MHz) and the 4-input gates' rings take 5-25+ minutes to route; run it by
# hand with `make ro-check` (README "Ring oscillators").
