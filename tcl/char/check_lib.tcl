# Committed Liberty equals the regenerated one (bit-exact: every number is rounded).
#   tclsh tcl/char/check_lib.tcl COMMITTED REGENERATED...  (pairs)
#   tclsh tcl/char/check_lib.tcl -complete LIB...     (only: every present cell is in each LIB)
# Both forms fail when a present cell (tcl/we.tcl present) is missing from a file.
source [file join [file dirname [info script]] lib.tcl]
# the released cells: present and not held back (tcl/cells.tcl "held")
set present [exec tclsh $we::root/tcl/we.tcl released]
proc complete {f} {
    global present
    set text [ch::readfile $f]
    set have [lmap {- c} [regexp -all -inline {\n    cell \("([^"]+)"\)} $text] {set c}]
    set miss [lmap c $present {if {$c in $have} continue; set c}]
    if {[llength $miss]} { puts "check-lib: $f lacks released cell(s): [join $miss {, }]"; return 1 }
    puts "check-lib: $f has every released cell ([llength $present])"
    return 0
}
if {[lindex $argv 0] eq "-complete"} {
    set bad 0
    foreach f [lrange $argv 1 end] { if {![file exists $f]} { puts "check-lib: no $f"; incr bad } else { incr bad [complete $f] } }
    exit [expr {$bad > 0}]
}
if {[llength $argv] == 0 || [llength $argv] % 2} { ch::die "usage: tclsh tcl/char/check_lib.tcl COMMITTED REGENERATED ..." 2 }
set bad 0
foreach {old new} $argv {
    if {![file exists $old]} { puts "check-lib: no committed $old"; incr bad; continue }
    if {![file exists $new]} { puts "check-lib: no regenerated $new"; incr bad; continue }
    set a [split [ch::readfile $old] \n]
    set b [split [ch::readfile $new] \n]
    incr bad [complete $old]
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
