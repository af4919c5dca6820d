# Damaged copy of the Liberty file: one delay table (cell_rise of the arc that check-arcs
# re-simulates, in the first cell that has one) halved.  check-arcs must pass on the
# committed file and fail on the copy, naming that table.  Exit 0 when caught, 1 when not.
#   tclsh tests/damage_liberty.tcl ?LIB? ?CORNER?
set root [file normalize [file join [file dirname [info script]] ..]]
source $root/tcl/char/lib.tcl
set lib [expr {[llength $argv] > 0 ? [lindex $argv 0] : "$root/lib/weldry__tt_025C_1v80.lib"}]
set corner [expr {[llength $argv] > 1 ? [lindex $argv 1] : "tt_025C_1v80"}]
set dir $root/build/damage/liberty
file delete -force $dir
file mkdir $dir
set text [ch::readfile $lib]

# the first cell with an arc, and its checked pin
set target ""
foreach {- c} [regexp -all -inline {\n    cell \("([^"]+)"\)} $text] {
    if {[we::known $c] && [we::cellinfo $c kind] ne "tie"} { set target $c; break }
}
if {$target eq ""} { puts "damage-liberty: no cell with an arc in $lib"; exit 1 }
set pin [expr {[we::cellinfo $target kind] eq "seq" ? [we::cellinfo $target clock] : [lindex [we::cellinfo $target in] 0]}]

# halve every value of that cell_rise table
set ci [string first "    cell (\"$target\") \{" $text]
set ti -1
set from $ci
while {1} {
    set t [string first "            timing () \{" $text $from]
    if {$t < 0} { puts "damage-liberty: no timing group for $target $pin"; exit 1 }
    set te [string first "\n            \}" $text $t]
    if {[string first "related_pin : \"$pin\";" [string range $text $t $te]] >= 0} { set ti $t; break }
    set from $te
}
set a [string first "cell_rise (" $text $ti]
set va [string first "values(" $text $a]
set vb [string first ");" $text $va]
set vals [string range $text $va $vb]
set halved [regsub -all {[-0-9.]+(?:e-?[0-9]+)?} $vals {[ch::num [expr {0.5 * &}]]}]
set halved [subst -nobackslashes -novariables $halved]
set damaged [string replace $text $va $vb $halved]
if {$damaged eq $text} { puts "damage-liberty: halving changed nothing"; exit 1 }
ch::writefile $dir/[file tail $lib] $damaged

set rc_ok [catch {exec tclsh $root/tcl/char/check_arcs.tcl $lib $corner $target 2>@1} out_ok]
set rc_bad [catch {exec tclsh $root/tcl/char/check_arcs.tcl $dir/[file tail $lib] $corner $target 2>@1} out_bad]
set v "damage-liberty: cell_rise of $target $pin halved in a copy of [file tail $lib]\n"
append v "committed: [expr {$rc_ok ? "check-arcs FAILED" : "check-arcs passed"}]\n$out_ok\n"
append v "damaged:   [expr {$rc_bad ? "check-arcs failed" : "check-arcs PASSED"}]\n$out_bad\n"
set caught [expr {!$rc_ok && $rc_bad && [regexp {FAIL: .*cell_rise} $out_bad]}]
append v "verdict: [expr {$caught ? "caught" : "NOT caught"}]\n"
ch::writefile $dir/verdict.txt $v
puts -nonewline $v
exit [expr {!$caught}]
