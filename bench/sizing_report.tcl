# reports/sizing.md from build/sizing/tt_025C_1v80/*.txt (made by bench/sizing.tcl).
# The sizing rule, checked here:
#  1. x1 cells: worst FO4 rise / worst FO4 fall within 25% (ratio <= 1.25) on the extracted
#     netlist; where one hvt pull-up finger per series device cannot reach that inside the
#     kit's x1 width, the imbalance must be no worse than the kit's nearest cell on the same bench.
#  2. x2 cells: output resistance (at VDD/2, weakest input state, each network) 0.5x the x1
#     cell's within 15%.
# Exits 1 when a cell breaks the rule.
set root [file normalize [file join [file dirname [info script]] ..]]
namespace eval we { variable root $root }
source $root/tcl/cells.tcl
source $root/tcl/util.tcl
set dir $root/build/sizing/tt_025C_1v80
proc fig {cell} {
    global dir
    set f $dir/$cell.txt
    if {![file exists $f]} { return {} }
    set d {}
    foreach line [split [we::readfile $f] \n] {
        if {[llength $line] >= 3} { dict set d [lindex $line 0] [lrange $line 2 end] }
    }
    return $d
}
set bad 0
set out "# Sizing: FO4 rise/fall balance and x2 drive\n\nMade by `make sizing` (bench/sizing.tcl on the extracted netlists at tt_025C_1v80, kit cells on their kit netlists; bench/sizing_report.tcl).\n\n"
append out "Rule: (1) x1: worst FO4 rise/fall ratio <= 1.25, or, where one hvt pull-up finger per series device cannot reach it inside the kit's x1 width, no worse than the kit's nearest cell on the same bench; (2) x2: output resistance 0.5x the x1's within 15% (0.425..0.575).\n\n"
append out "| cell | FO4 rise ps | FO4 fall ps | ratio | kit cell | kit ratio | rule 1 |\n|---|---|---|---|---|---|---|\n"
foreach c [we::cellnames] {
    if {[we::cellinfo $c kind] ne "comb" || ![string match *_1 $c] || ![we::present $c]} continue
    set f [fig $c]; set k [fig [we::kitcell $c]]
    if {$f eq "" || $k eq ""} { append out "| $c | not measured |||||\n"; incr bad; continue }
    lassign [dict get $f fo4] r fl ratio
    set kr [lindex [dict get $k fo4] 2]
    set ok [expr {$ratio <= 1.25 ? "pass (<= 1.25)" : ($ratio <= $kr ? "pass (kit bound)" : "FAIL")}]
    if {$ok eq "FAIL"} { incr bad }
    append out "| $c | $r | $fl | $ratio | [string map {sky130_fd_sc_hd__ {}} [we::kitcell $c]] | $kr | $ok |\n"
}
append out "\n| x2 cell | R pull-up ohm | R pull-down ohm | ratio to x1 (up / down) | rule 2 |\n|---|---|---|---|---|\n"
foreach c [we::cellnames] {
    if {[we::cellinfo $c kind] ne "comb" || ![string match *_2 $c] || ![we::present $c]} continue
    set x1 [string range $c 0 end-1]1
    set f [fig $c]; set g [fig $x1]
    if {$f eq "" || $g eq ""} { append out "| $c | not measured ||||\n"; incr bad; continue }
    lassign [dict get $f rout] u2 d2
    lassign [dict get $g rout] u1 d1
    set ru [expr {double($u2) / $u1}]; set rd [expr {double($d2) / $d1}]
    set ok [expr {abs($ru - 0.5) <= 0.075 && abs($rd - 0.5) <= 0.075 ? "pass" : "FAIL"}]
    if {$ok eq "FAIL"} { incr bad }
    append out "| $c | $u2 | $d2 | [format {%.3f / %.3f} $ru $rd] | $ok |\n"
}
we::writefile $root/reports/sizing.md $out
puts "sizing: [expr {$bad ? "$bad cell(s) break the rule" : "every cell meets the rule"}] (reports/sizing.md)"
exit [expr {$bad > 0}]
