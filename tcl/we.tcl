# Shell-side helper for the Makefile (tclsh): cell list, input checks, comparisons.
#   tclsh tcl/we.tcl present | require-cell CELL | require-tools T... | check-lef CELL...
set here [file dirname [info script]]
namespace eval we { variable root [file normalize [file join [file dirname [info script]] ..]] }
source $here/cells.tcl
source $here/util.tcl
lassign $argv cmd
set args [lrange $argv 1 end]
switch -- $cmd {
    present {
        foreach c [we::cellnames] { if {[we::present $c]} { lappend out $c } }
        puts [join $out " "]
    }
    released {
        puts [join [we::released_cells] " "]
    }
    held {
        foreach c [we::cellnames] {
            if {[we::present $c] && ![we::released $c]} { puts "$c: [we::cellinfo $c held]" }
        }
    }
    require-cell {
        set c [lindex $args 0]
        if {$c eq ""} { puts stderr "weldry: give a cell: C=CELL; known cells: [we::cellnames]"; exit 2 }
        if {[catch {we::require_cell $c} msg]} { puts stderr "weldry: $msg"; exit 2 }
    }
    require-tools {
        foreach t $args {
            if {[auto_execok $t] eq ""} { puts stderr "weldry: required tool '$t' is not on PATH"; exit 2 }
        }
        if {![info exists env(PDK_ROOT)] || ![file isdirectory $env(PDK_ROOT)/sky130A]} {
            puts stderr "weldry: PDK_ROOT does not hold sky130A"; exit 2
        }
    }
    check-lef {
        set bad 0
        foreach c $args {
            set new $we::root/build/$c/$c.lef
            set old $we::root/lef/$c.lef
            if {![file exists $old]} { puts "check-lef $c: no committed lef/$c.lef"; incr bad; continue }
            if {[we::readfile $old] ne [we::readfile $new]} { puts "check-lef $c: lef/$c.lef differs from build/$c/$c.lef"; incr bad }
        }
        puts "check-lef: [expr {[llength $args] - $bad}] equal, $bad differ"
        exit [expr {$bad > 0}]
    }
    kind { puts [we::cellinfo [lindex $args 0] kind] }
    of-kind {
        # the cells among CELL... of kind KIND (comb, seq, tie), in one call for the Makefile
        set args [lassign $args kind]
        puts [join [lmap c $args {expr {[we::cellinfo $c kind] eq $kind ? $c : [continue]}}] " "]
    }
    kitcell { puts [join [lmap c $args {we::kitcell $c}] " "] }
    kitpairs {
        # CELL:KIT for every released cell with a kit counterpart measured by the harness
        # (tie cells: the kit's conb_1 holds both outputs in one cell, so it is not a pair)
        foreach c [we::released_cells] {
            if {[we::cellinfo $c kind] ne "tie"} { lappend out $c:[we::cellinfo $c kit] }
        }
        puts [join $out " "]
    }
    default { puts stderr "we.tcl: unknown command '$cmd'"; exit 2 }
}
