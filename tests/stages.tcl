# Stages added as the flow grows (read by tests/run.tcl after its own list).
lappend stages \
    check-verilog {check-verilog} "verilog/weldry.v compiles in Icarus and equals its regeneration" \
    verify        {verify}        "ngspice on every extracted netlist (with parasitics) matches the Verilog model at tt and ss" \
    damage-logic  {damage-logic}  "aoi21 A1/B1 swapped and a nand3 stack node cut: caught by LVS and by simulation"
