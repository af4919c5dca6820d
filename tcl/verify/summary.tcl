# make verify: one summary line per cell from build/verify/CELL.txt; exit 1 unless
# every cell named has a PASS.
#   tclsh tcl/verify/summary.tcl CELL...
set root [file dirname [file dirname [file dirname [file normalize [info script]]]]]
set bad 0
foreach c $argv {
    set f $root/build/verify/$c.txt
    if {![file exists $f]} { puts "verify $c: FAIL no result (did make cell C=$c pass?)"; incr bad; continue }
    set h [open $f]; gets $h line; close $h
    set line [string trimleft $line "# "]
    puts $line
    if {![string match "verify $c: PASS*" $line]} { incr bad }
}
puts "verify: [expr {[llength $argv] - $bad}] of [llength $argv] cells pass at tt and ss"
exit [expr {$bad > 0}]
