# CI check over `make leak` results: every cell's build/leak/CELL.txt must end in PASS
# (in every input state, at tt and ss, the cell leaks less than its pfet_01v8 variant,
# or the state is equal by physics: every pfet that holds a drain-source voltage is on).
# One line per cell: states checked, states equal by physics, verdict.  Exit 1 when a
# cell fails or has no result.
#   tclsh tcl/char/leak_check.tcl ?-dir DIR? CELL...      (DIR default build/leak)
source [file join [file dirname [info script]] lib.tcl]
set dir $we::root/build/leak
if {[lindex $argv 0] eq "-dir"} { set dir [file normalize [lindex $argv 1]]; set argv [lrange $argv 2 end] }
if {![llength $argv]} { ch::die "usage: tclsh tcl/char/leak_check.tcl ?-dir DIR? CELL..." 2 }
set bad 0
foreach cell $argv {
    set f $dir/$cell.txt
    if {![file exists $f]} { puts "leak-check $cell: FAIL: no $f (make leak C=$cell failed to run)"; incr bad; continue }
    set t [ch::readfile $f]
    set verdicts [regexp -all -inline -line {^    -> .*$} $t]
    set equal [llength [lsearch -all -regexp $verdicts {^    -> equal by physics}]]
    set less [llength [lsearch -all -regexp $verdicts {^    -> hvt leaks less}]]
    set fails [llength [lsearch -all -regexp $verdicts {FAIL}]]
    if {![regexp -line "^leak $cell: (PASS|FAIL)" $t -> v]} { set v FAIL; incr fails }
    if {$v ne "PASS" || $fails} { incr bad }
    puts [format "leak-check %-12s %3d state-corners: %3d hvt leaks less, %3d equal by physics, %d fail -> %s" \
              $cell [llength $verdicts] $less $equal $fails [expr {$v eq "PASS" && !$fails ? "PASS" : "FAIL"}]]
}
puts "leak-check: [llength $argv] cells, [expr {$bad ? "$bad FAIL" : "all PASS"}]"
exit [expr {$bad > 0}]
