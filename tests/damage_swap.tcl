# Fault test: two input pin labels swapped in a copy of a clean cell.  Without PIN1
# PIN2 the pair is the first pair of inputs (in the order of tcl/cells.tcl) whose swap
# changes the cell's function, decided on its truth table (the func of tcl/cells.tcl,
# every input combination): A1/B1 of the aoi and oai cells, D/CLK of a flip-flop.  A
# cell with no such pair (one input, or symmetric inputs only: inv, buf, nand, nor,
# tie) gets a NOTAPPLICABLE verdict naming the reason.  The copy goes through the cell
# flow (we::views -quick 1 via tcl/batch.tcl: tap harness, no abutment array, XOR or
# PNG) and the functional proof (tcl/verify/verify.tcl on the copy's extracted netlist
# with parasitics).  CAUGHT needs both: LVS reports a mismatch AND the proof finds
# mismatching vectors.
#   tclsh tests/damage_swap.tcl ?CELL? ?PIN1 PIN2? ?-src DIR? ?-schematic FILE?
# Writes build/damage/swap/CELL/verdict.txt; exits 0 when the damage was caught or the
# test does not fit the cell, 1 when a damage was missed.
set root [file normalize [file join [file dirname [info script]] ..]]
namespace eval we [list variable root $root]
source $root/tcl/cells.tcl
source $root/tcl/util.tcl

set pos {}
set opts [dict create -src $root/cells -schematic ""]
for {set i 0} {$i < [llength $argv]} {incr i} {
    set a [lindex $argv $i]
    if {[string match -* $a]} { dict set opts $a [lindex $argv [incr i]] } else { lappend pos $a }
}
lassign $pos cell p1 p2
if {$cell eq ""} { set cell we_aoi21_1 }
if {![we::known $cell]} { puts stderr "damage_swap: unknown cell $cell"; exit 2 }
set src [file normalize [dict get $opts -src]]/$cell.mag
set schem [dict get $opts -schematic]
if {$schem eq ""} { set schem $root/schematics/$cell.spice }
set schem [file normalize $schem]
set dir $root/build/damage/swap/$cell
file delete -force $dir
file mkdir $dir/mag

proc verdict {caught why} {
    global dir cell p1 p2
    set line "[expr {$caught eq "na" ? {NOTAPPLICABLE} : $caught ? {CAUGHT} : {MISSED}}] swap $cell [expr {$p1 ne "" ? "$p1<->$p2 " : ""}]$why"
    we::writefile $dir/verdict.txt "$line\n"
    puts $line
    exit [expr {$caught eq "na" || $caught ? 0 : 1}]
}
foreach f [list $src $schem] { if {![file exists $f]} { verdict 0 "missing $f (the cell has not landed)" } }
set ins [we::cellinfo $cell in]

# The swap must change the function, or no check could (or should) see it.
proc evalf {func assign} {
    set e [string map {~ ! "1'b1" 1 "1'b0" 0} $func]
    dict for {p v} $assign { regsub -all "\\m$p\\M" $e $v e }
    expr $e
}
# number of input combinations whose output changes when a and b are swapped
proc swap_differs {a b} {
    global ins func
    set differs 0
    for {set k 0} {$k < (1 << [llength $ins])} {incr k} {
        set v {}; set bit 0
        foreach i $ins { dict set v $i [expr {($k >> $bit) & 1}]; incr bit }
        set s [dict merge $v [list $a [dict get $v $b] $b [dict get $v $a]]]
        if {[evalf $func $v] != [evalf $func $s]} { incr differs }
    }
    return $differs
}
set func [we::cellinfo $cell func]
# a flip-flop's func is D (Q follows D at the clock edge): swapping D with the clock changes it
if {$p1 eq ""} {
    foreach a $ins {
        foreach b [lrange $ins [expr {[lsearch -exact $ins $a] + 1}] end] {
            if {$p1 eq "" && [swap_differs $a $b]} { set p1 $a; set p2 $b }
        }
    }
    if {$p1 eq ""} {
        verdict na "no pair of inputs ([expr {[llength $ins] ? [join $ins {, }] : {none}}]) whose swap changes $func: symmetric or single input"
    }
}
if {$p1 ni $ins || $p2 ni $ins} { verdict 0 "$p1 and $p2 must both be inputs of $cell ($ins)" }
set differs [swap_differs $p1 $p2]
if {!$differs} { verdict 0 "swapping $p1 and $p2 does not change $func: not a fault this test can show" }

# swap the label texts: every label (flabel/rlabel) named p1 becomes p2 and back;
# the port numbers stay on their shapes
set n1 0; set n2 0
set out {}
foreach line [split [we::readfile $src] \n] {
    if {[regexp {^(f?label|rlabel)\s} $line]} {
        set words [regexp -all -inline {\S+} $line]
        set name [lindex $words end]
        if {$name eq $p1} { set line "[string range $line 0 end-[string length $p1]]$p2"; incr n1 }
        if {$name eq $p2} { set line "[string range $line 0 end-[string length $p2]]$p1"; incr n2 }
    }
    lappend out $line
}
if {$n1 == 0 || $n2 == 0} { verdict 0 "labels not found in $src: $p1 x$n1, $p2 x$n2" }
we::writefile $dir/mag/$cell.mag [join $out \n]

# the cell flow on the copy
set env(WE_CMD) "views $cell -magdir $dir/mag -schematic $schem -out $dir/out -quick 1"
set rc [catch {exec magic -dnull -noconsole -rcfile $env(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc \
                   $root/tcl/batch.tcl >& $dir/flow.log}]
set built [expr {[file exists $dir/out.failed] ? "$dir/out.failed" : "$dir/out"}]
set rep [expr {[file exists $built/report.txt] ? [we::readfile $built/report.txt] : ""}]
set lvs [expr {[regexp -line {^lvs (\S+)} $rep -> v] ? $v : "?"}]
set lvswhy [join [regexp -all -line -inline {^why_lvs .*$} $rep] "; "]
set lvs_caught [expr {$rc != 0 && $lvs eq "mismatch"}]

# the functional proof on the copy's extracted netlist with parasitics
set pex $built/$cell.pex.spice
set sim "no extracted netlist"
set sim_caught 0
if {[file exists $pex]} {
    set vrc [catch {exec tclsh $root/tcl/verify/verify.tcl $cell -netlist $pex -out $dir/verify.txt -work $dir/verify} vout]
    set sim [lindex [regexp -all -inline -line {^verify .*$} $vout] end]
    # caught only by mismatching vectors, not by a broken run
    set nmis [regexp -all -line {MISMATCH$} [expr {[file exists $dir/verify.txt] ? [we::readfile $dir/verify.txt] : ""}]]
    set sim_caught [expr {$vrc != 0 && $nmis > 0}]
    append sim " ($nmis mismatching samples)"
}
set why "function differs in $differs of [expr {1 << [llength $ins]}] input combinations; labels $p1 x$n1 $p2 x$n2 swapped; flow rc $rc, lvs $lvs [expr {$lvswhy ne "" ? "($lvswhy)" : ""}]; $sim"
verdict [expr {$lvs_caught && $sim_caught}] $why
