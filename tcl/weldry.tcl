# Weldry: entry point of the Magic-side package.  Source it inside Magic:
#     source $WELDRY/tcl/weldry.tcl
# and use we::views, we::ring, we::array.  The shell targets (make cell, make ro,
# make array) run the same procs in batch Magic through tcl/batch.tcl.
namespace eval we {
    variable root [file normalize [file join [file dirname [info script]] ..]]
    variable pdk_root ""
    variable pdk sky130A
}

# Fails with one line naming what is missing.
proc we::require_env {} {
    variable pdk_root
    variable pdk
    if {![info exists ::env(PDK_ROOT)] || $::env(PDK_ROOT) eq ""} {
        error "PDK_ROOT is not set (expected the folder holding sky130A)"
    }
    if {[info exists ::env(PDK)] && $::env(PDK) ne ""} { set pdk $::env(PDK) }
    set pdk_root $::env(PDK_ROOT)
    if {![file isdirectory $pdk_root/$pdk]} {
        error "PDK_ROOT/$pdk ($pdk_root/$pdk) is not a folder"
    }
}

proc we::require_tools {args} {
    foreach t $args {
        if {[auto_execok $t] eq ""} { error "required tool '$t' is not on PATH" }
    }
}

proc we::kitdir {} { variable pdk_root; variable pdk; return $pdk_root/$pdk }

foreach f {cells.tcl util.tcl template.tcl harness.tcl views.tcl} {
    source [file join $we::root tcl $f]
}
foreach f {ring.tcl array.tcl} {
    if {[file exists [file join $we::root tcl $f]]} { source [file join $we::root tcl $f] }
}
