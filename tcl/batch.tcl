# Batch entry for the shell targets: runs one we:: command in Magic and sets the
# exit status.  The command comes in the environment variable WE_CMD, e.g.
#   WE_CMD="views we_inv_1" magic -dnull -noconsole -rcfile $RC tcl/batch.tcl
source [file join [file dirname [info script]] weldry.tcl]
if {![info exists ::env(WE_CMD)] || $::env(WE_CMD) eq ""} {
    puts stderr "batch.tcl: set WE_CMD to the we:: command to run"
    exit 2
}
set status 0
set words $::env(WE_CMD)
if {[catch {we::[lindex $words 0] {*}[lrange $words 1 end]} msg]} {
    puts stderr "weldry: $msg"
    set status 1
}
exit $status
