# make sr MODE=1x32|4x8 [FF=tspc|tg|dfxtp]: the 32-bit shift register (blocks/sr/gen.tcl)
# placed and routed by ORFS and signed off (blocks/flow.tcl).
# Work folder build/sr/MODE (FF=tspc) or build/sr/MODE_FF.  A bad MODE or FF: the
# allowed values on stderr, exit 2, nothing written.
source [file join [file dirname [file normalize [info script]]] .. flow.tcl]
source [file join $blk::here sr gen.tcl]
# first word "check": validate only; "workdir": print the work folder
set cmd run
if {[lindex $argv 0] in {check workdir}} { set cmd [lindex $argv 0]; set argv [lrange $argv 1 end] }
lassign $argv mode ff
if {$ff eq ""} { set ff tspc }
if {$mode ni $sr::modes} {
    puts stderr "sr: MODE must be one of: [join $sr::modes {, }] (got '$mode')"
    exit 2
}
if {![dict exists $sr::ffs $ff]} {
    puts stderr "sr: FF must be one of: [join [dict keys $sr::ffs] {, }] (got '$ff')"
    exit 2
}
set work $we::root/build/sr/[expr {$ff eq "tspc" ? $mode : "${mode}_$ff"}]
if {$cmd eq "check"} { exit 0 }
if {$cmd eq "workdir"} { puts $work; exit 0 }
if {[catch {
    set cells {}
    set kitcells {}
    foreach c [sr::cells $ff] {
        if {[string match sky130_fd_sc_hd__* $c]} { lappend kitcells $c; continue }
        we::require_cell $c
        lappend cells $c
    }
    if {!([info exists ::env(WE_REUSE)] && $::env(WE_REUSE))} { file delete -force $work }
    file mkdir $work
    set v $work/[sr::module_name $mode $ff].v
    we::writefile $v [sr::netlist $mode $ff]
    lassign [blk::floorplan $v [concat $cells $kitcells] 35] die core area
    set cfg [dict create name [sr::module_name $mode $ff] netlist $v cells $cells kitcells $kitcells \
                 work $work clock CLK die $die core $core density 0.55 cores [blk::cores]]
    set failed [blk::run $cfg]
    blk::picture $cfg
} msg]} {
    puts stderr "sr: $msg"
    exit 1
}
exit [expr {[llength $failed] > 0}]
