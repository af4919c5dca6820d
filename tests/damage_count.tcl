# Damaged copies that the device-count check (make cell: tcl/views.tcl, we::count_faults
# against the "count" of tcl/cells.tcl) must catch.  For every cell with a count, from its
# clean LVS netlist build/CELL/CELL.spice:
#   1. one device removed (the first one): the total and p or n count change;
#   2. the gate of the first device on the clock moved to D: the clocked count changes
#      (a device count alone would not see it).
# The clean netlist itself must pass.  Exit 0 when every copy is caught.
#   tclsh tests/damage_count.tcl
set root [file normalize [file join [file dirname [info script]] ..]]
namespace eval we { variable root }
set we::root $root
source $root/tcl/cells.tcl
source $root/tcl/util.tcl
set dir $root/build/damage/count
file delete -force $dir
file mkdir $dir
set made 0; set caught 0; set bad 0

# the netlist text with device line K (0-based among devices) passed through CMD
proc edit_device {text cell k cmd} {
    set out {}; set in 0; set i 0
    foreach line [split [string map [list "\n+" " "] $text] \n] {
        set w [regexp -all -inline {\S+} $line]
        set key [string tolower [lindex $w 0]]
        if {$key eq ".subckt"} { set in [expr {[lindex $w 1] eq $cell}] }
        if {$key eq ".ends"} { set in 0 }
        if {$in && [regexp {^[xXmM]} $line] && [regexp {sky130_fd_pr__} $line]} {
            if {$i == $k} { set line [{*}$cmd $line] }
            incr i
        }
        if {$line ne "\x00"} { lappend out $line }
    }
    return [join $out \n]
}
proc drop {line} { return "\x00" }
proc gate_to_d {line} { set w [regexp -all -inline {\S+} $line]; lset w 2 D; return [join $w] }

foreach cell [we::cellnames] {
    if {[we::cellinfo $cell count] eq "" || ![we::present $cell]} continue
    set src $root/build/$cell/$cell.spice
    if {![file exists $src]} { puts "damage-count: no $src (run: make cell C=$cell)"; exit 1 }
    set clock [we::cellinfo $cell clock]
    set text [we::readfile $src]
    set clean [we::count_faults $cell [we::count_devices $src $cell $clock]]
    if {[llength $clean]} { puts "damage-count: the clean $cell fails: [join $clean {; }]"; incr bad; continue }
    set devs [we::spice_devices $src $cell]
    set kclk [lsearch -index 3 -exact $devs $clock]
    foreach {kind k cmd} [list removed 0 drop gate_on_D $kclk gate_to_d] {
        incr made
        set f $dir/${cell}_$kind.spice
        we::writefile $f [edit_device $text $cell $k $cmd]
        set faults [we::count_faults $cell [we::count_devices $f $cell $clock]]
        if {[llength $faults]} {
            incr caught
            puts "CAUGHT count $cell $kind ([lindex [lindex $devs $k] 0]): [join $faults {; }]"
        } else {
            puts "MISSED count $cell $kind ([lindex [lindex $devs $k] 0]): the count check passed"
        }
    }
}
puts "damage-count: caught $caught of $made made"
exit [expr {$made == 0 || $caught < $made || $bad > 0}]
