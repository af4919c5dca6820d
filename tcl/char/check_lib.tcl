# Committed Liberty equals the regenerated one (bit-exact: every number is rounded).
#   tclsh tcl/char/check_lib.tcl COMMITTED REGENERATED...  (pairs)
source [file join [file dirname [info script]] lib.tcl]
if {[llength $argv] == 0 || [llength $argv] % 2} { ch::die "usage: tclsh tcl/char/check_lib.tcl COMMITTED REGENERATED ..." 2 }
set bad 0
foreach {old new} $argv {
    if {![file exists $old]} { puts "check-lib: no committed $old"; incr bad; continue }
    if {![file exists $new]} { puts "check-lib: no regenerated $new"; incr bad; continue }
    set a [split [ch::readfile $old] \n]
    set b [split [ch::readfile $new] \n]
    if {$a eq $b} { puts "check-lib: $old equals $new ([llength $a] lines)"; continue }
    incr bad
    # name the first difference and every cell that differs
    set cell "(header)"; set first ""; set cells {}
    set n [expr {max([llength $a], [llength $b])}]
    for {set i 0} {$i < $n} {incr i} {
        set la [lindex $a $i]; set lb [lindex $b $i]
        if {[regexp {^    cell \("([^"]+)"\)} $la -> c]} { set cell $c }
        if {$la ne $lb} {
            if {$first eq ""} { set first "line [expr {$i + 1}] in $cell:\n  committed:   [string trim $la]\n  regenerated: [string trim $lb]" }
            if {$cell ni $cells} { lappend cells $cell }
        }
    }
    puts "check-lib: $old differs from $new; first difference at $first"
    puts "check-lib: cells that differ: $cells"
}
exit [expr {$bad > 0}]
