# Damaged copies that the leak check (make leak-check: tcl/char/leak.tcl, leak_check.tcl)
# must catch.  Exit 0 when every copy is caught, 1 when one is not.
#   tclsh tests/damage_leak.tcl
# 1. we_inv_1 with its pfet_01v8_hvt pull-up made a pfet_01v8 (a leaky device in place of
#    the hvt one): the cell then leaks as much as its pfet_01v8 variant in A=1, where the
#    pull-up is off across Vdd, so "hvt leaks less" must fail there, at tt and ss.
# 2. we_nand2_1 with both pull-ups made pfet_01v8: the same in A&B.
# 3. the good result text of we_inv_1 with one state's verdict changed to a failure: the
#    check must not pass a result file that holds a failing state.
# Limit of the check (measured, not a damaged copy here): it compares a cell with its
# all-pfet_01v8 variant, so one swapped pull-up among several that are off in parallel
# (we_nand2_1 with only its A pull-up made pfet_01v8) still leaks less than the variant
# (A&B: hvt/01v8 = 0.5027 at tt, 0.5003 at ss) and passes.
set root [file normalize [file join [file dirname [info script]] ..]]
source $root/tcl/char/lib.tcl
set dir $root/build/damage/leak
file delete -force $dir
file mkdir $dir
set made 0; set caught 0

proc swapped {cell} {
    global root dir
    set src $root/build/$cell/$cell.pex.spice
    if {![file exists $src]} { puts "damage-leak: no $src (run: make cell C=$cell)"; exit 1 }
    set out $dir/${cell}_leaky.pex.spice
    set n [ch::std_pfet_variant $src $out]
    if {$n == 0} { puts "damage-leak: $cell has no pfet_01v8_hvt to swap"; exit 1 }
    return $out
}
proc expect_fail {what cmd} {
    global made caught
    incr made
    set rc [catch {exec {*}$cmd 2>@1} out]
    set code [expr {$rc ? [lindex $::errorCode 2] : 0}]
    if {$rc && $code eq "1" && [regexp {FAIL} $out]} {
        incr caught
        puts "damage-leak: caught: $what"
    } else {
        puts "damage-leak: NOT caught: $what (exit [expr {$rc ? $::errorCode : 0}])\n[join [lrange [split $out \n] end-5 end] \n]"
    }
}

foreach {cell state} {we_inv_1 A we_nand2_1 A&B} {
    set net [swapped $cell]
    set res $dir/$cell.txt
    # leak.tcl must itself fail (exit 1) on the damaged copy ...
    expect_fail "$cell, pull-ups made pfet_01v8: make leak" [list tclsh $root/tcl/char/leak.tcl $cell -netlist $net -out $res]
    # ... in the state where the pull-ups are off, at both corners
    set t [ch::readfile $res]
    set n [regexp -all -line "^$state +01v8 .*\n    -> FAIL: hvt does not leak less" $t]
    if {$n != 2} { puts "damage-leak: $cell: expected the failure in state $state at both corners, found $n"; incr caught -1 }
    # and leak_check.tcl must fail on that result
    expect_fail "$cell, pull-ups made pfet_01v8: leak-check" [list tclsh $root/tcl/char/leak_check.tcl -dir $dir $cell]
}

# a good result with one verdict turned into a failure
set good $root/build/leak/we_inv_1.txt
if {![file exists $good]} {
    exec tclsh $root/tcl/char/leak.tcl we_inv_1 -out $dir/good/we_inv_1.txt
    set good $dir/good/we_inv_1.txt
}
set t [ch::readfile $good]
set i [string first "    -> hvt leaks less" $t]
if {$i < 0} { puts "damage-leak: no 'hvt leaks less' verdict in $good"; exit 1 }
file mkdir $dir/edited
ch::writefile $dir/edited/we_inv_1.txt [string replace $t $i [expr {$i + 20}] "    -> FAIL: hvt does not leak less"]
expect_fail "we_inv_1 result with one verdict edited to a failure: leak-check" [list tclsh $root/tcl/char/leak_check.tcl -dir $dir/edited we_inv_1]

puts "damage-leak: $caught of $made caught"
exit [expr {$caught == $made ? 0 : 1}]
