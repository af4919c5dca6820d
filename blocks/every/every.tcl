# make block: the "every cell" block (blocks/every/gen.tcl) placed, routed by ORFS and
# signed off like the shift register (blocks/flow.tcl).  Work folder build/every/.
#   tclsh blocks/every/every.tcl ?CELL ...?      (default: every present row cell)
# Kept small (one instance of each cell, a ~45 um core) because CI runs it on every landing.
source [file join [file dirname [file normalize [info script]]] .. flow.tcl]
set cells $argv
if {![llength $cells]} {
    set cells [we::released_cells]
}
set work $we::root/build/every
if {[catch {
    if {!([info exists ::env(WE_REUSE)] && $::env(WE_REUSE))} { file delete -force $work }
    file mkdir $work
    exec tclsh $blk::here/every/gen.tcl $work/we_every.v {*}$cells
    lassign [blk::floorplan $work/we_every.v $cells 30] die core area
    set cfg [dict create name we_every netlist $work/we_every.v cells $cells kitcells {} \
                 work $work clock CLK die $die core $core density 0.5 cores [blk::cores]]
    set failed [blk::run $cfg]
} msg]} {
    puts stderr "block: $msg"
    exit 1
}
exit [expr {[llength $failed] > 0}]
