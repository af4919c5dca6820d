# Supply current of two chained flip-flops after their clock stops, at several times: how
# long a cell's internal nodes take to settle to its DC leakage (the shift register's idle
# current is read 0.25-0.3 us after the clock stops).  Extracted netlist with parasitics.
#   tclsh bench/ff/idle_current.tcl ?CELL? ?CORNER?      (default we_tspcff_1 tt)
# Five clock cycles at 50 MHz with D toggling, then CLK held low for 50 us; per flip-flop
# the average supply current over 0.35-0.4 us, 2 us, 10 us and 50 us after the start.
set root [file normalize [file join [file dirname [info script]] ../..]]
lassign $argv cell corner
if {$cell eq ""} { set cell we_tspcff_1 }
if {$corner eq ""} { set corner tt }
set net $root/build/$cell/$cell.pex.spice
set models $root/build/models/$corner.spice
foreach f [list $net $models] { if {![file exists $f]} { puts stderr "idle_current: no $f (make cell C=$cell; make models)"; exit 2 } }
set vdd [expr {$corner eq "ss" ? 1.6 : 1.8}]
set temp [expr {$corner eq "ss" ? 100 : 25}]
set dir $root/build/idle_current
file mkdir $dir
file copy -force $root/build/models/spinit $dir/.spiceinit
set windows {{350n 400n} {2u 2.05u} {10u 10.05u} {49.9u 50u}}
set d "* $cell: supply current after the clock stops ($corner)\n.include $models\n.include $net\n.temp $temp\n"
append d ".option gmin=1e-15\nVdd vdd 0 $vdd\n"
append d "Vclk clk 0 PULSE(0 $vdd 10n 0.1n 0.1n 9.9n 20n 5)\n"
append d "Vd d 0 PWL(0 0 25n 0 25.1n $vdd 45n $vdd 45.1n 0 65n 0 65.1n $vdd 85n $vdd 85.1n 0)\n"
append d "X1 d clk q vdd 0 vdd 0 $cell\nX2 q clk q2 vdd 0 vdd 0 $cell\nCq q2 0 5f\n"
append d ".control\nset num_threads=1\ntran 0.1n 50u 0 1n\n"
set k 0
foreach w $windows { append d "meas tran i[incr k] avg i(Vdd) from=[lindex $w 0] to=[lindex $w 1]\n" }
append d "echo @@vals\nprint [join [lmap i {1 2 3 4} {string cat i $i}]]\n.endc\n.end\n"
set f [open $dir/${cell}_$corner.sp w]; puts -nonewline $f $d; close $f
cd $dir
catch {exec ngspice -b ${cell}_$corner.sp 2>@1} out
set k 0
foreach w $windows {
    incr k
    if {![regexp -line "^i$k\\s+=\\s+(\\S+)" $out -> i]} { puts stderr "idle_current: no result i$k:\n[string range $out end-600 end]"; exit 1 }
    puts [format "%s %s: %s to %s after the start: %.3g pA per flip-flop" $cell $corner {*}$w [expr {-$i / 2 * 1e12}]]
}
