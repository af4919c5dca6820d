# Robustness bench for we_tspcff_1 candidates (schematic level): the load and clock-slew
# corners of the kit's dfxtp_1 Liberty index, with D changing inside the CLK-high phase
# (so a falling clock edge with D != Q is exercised) and inside the CLK-low phase.
#   tclsh bench/ff/tspc_robust.tcl ?-netlist FILE? ?-corners {tt ss100}? ?-loads {..}? ?-slews {..}?
# Per corner, clock slew (20-80%, ns) and Q load (pF): 16 bits, Q checked just before every
# rising clock ramp starts (must equal D at the previous rising edge) and just before every
# falling ramp starts (Q settled).  Prints PASS/FAIL per point with the worst Q error (V).
namespace eval tr {
    variable here [file dirname [file normalize [info script]]]
    variable root [file normalize $here/../..]
    variable corners {tt {model tt temp 25 vdd 1.8} ss100 {model ss temp 100 vdd 1.6}
                      ff {model ff temp -40 vdd 1.95} sf {model sf temp 25 vdd 1.8} fs {model fs temp 25 vdd 1.8}}
    variable bits {0 1 1 0 0 1 0 1 1 1 0 0 0 1 0 1}
}
proc tr::readfile {f} { set h [open $f]; set s [read $h]; close $h; return $s }
proc tr::writefile {f s} { set h [open $f w]; puts -nonewline $h $s; close $h }

# one deck: clock ramp rc (0-100%), period T, D edges at dt after each rising ramp start
proc tr::deck {netlist corner rc load dt T} {
    variable corners; variable bits; variable root
    set c [dict get $corners $corner]
    set vdd [dict get $c vdd]
    set t0 1e-9
    set cp [list 0 0]
    set dp [list 0 0]
    set n [llength $bits]
    for {set k 0} {$k <= $n} {incr k} {
        set tr [expr {$t0 + $k * $T}]
        lappend cp $tr 0 [expr {$tr + $rc}] $vdd [expr {$tr + $T / 2}] $vdd [expr {$tr + $T / 2 + $rc}] 0
    }
    # D for edge k is set at (edge k-1) + dt, i.e. dt after the previous rising ramp start
    set cur 0
    for {set k 0} {$k < $n} {incr k} {
        set b [lindex $bits $k]
        set td [expr {$t0 + ($k - 1) * $T + $dt}]
        if {$td < 0.2e-9} { set td 0.2e-9 }
        if {$b != $cur} {
            lappend dp $td [expr {$cur * $vdd}] [expr {$td + 50e-12}] [expr {$b * $vdd}]
            set cur $b
        }
    }
    set tend [expr {$t0 + $n * $T + 0.5e-9}]
    set s "* robustness deck\n.include $root/build/models/[dict get $c model].spice\n.include $netlist\n"
    append s ".temp [dict get $c temp]\n"
    append s "Vdd vdd 0 $vdd\nVclk clk 0 pwl([join $cp { }])\nVd d 0 pwl([join $dp { }])\n"
    append s "X1 d clk q vdd 0 vdd 0 we_tspcff_1\nCl q 0 $load\n"
    append s ".control\nset noaskquit\nset num_threads=1\ntran [expr {min(20e-12, $rc / 20 + 2e-12)}] $tend\n"
    for {set k 0} {$k < $n} {incr k} {
        set tr [expr {$t0 + $k * $T}]
        # before the falling ramp of cycle k and before the rising ramp of cycle k+1
        append s "meas tran h$k find v(q) at=[expr {$tr + $T / 2 - 0.01e-9}]\n"
        append s "meas tran l$k find v(q) at=[expr {$tr + $T - 0.01e-9}]\n"
    }
    append s "echo @@vals\n"
    for {set k 0} {$k < $n} {incr k} { append s "print h$k l$k\n" }
    append s "echo @@end\n.endc\n.end\n"
    return $s
}
proc tr::run {netlist corner slew load dt T} {
    variable corners; variable bits; variable root
    set vdd [dict get $corners $corner vdd]
    set rc [expr {$slew / 0.6}]
    set dir $root/build/tspc_robust
    file mkdir $dir
    set f $dir/[pid]_[clock clicks].sp
    writefile $f [deck $netlist $corner $rc $load $dt $T]
    # a run that ends without results (ngspice gave up on a time step) is repeated once
    for {set try 0} {$try < 2} {incr try} {
        catch {exec ngspice -b $f 2>@1} out
        if {[regexp "\\ml[expr {[llength $bits] - 1}]\\s+=" $out]} break
    }
    file delete $f
    set v {}
    foreach line [split $out \n] { if {[regexp {^(\w+)\s+=\s+(\S+)} $line -> k x]} { dict set v $k $x } }
    set worst 0.0; set bad {}
    for {set k 0} {$k < [llength $bits]} {incr k} {
        set want [expr {[lindex $bits $k] * $vdd}]
        foreach p {h l} {
            if {![dict exists $v $p$k]} { return [list FAIL 9.9 "no result ($p$k)"] }
            set e [expr {abs([dict get $v $p$k] - $want)}]
            set worst [expr {max($worst, $e)}]
            if {$e > 0.1 * $vdd} { lappend bad $p$k }
        }
    }
    return [list [expr {[llength $bad] ? "FAIL" : "PASS"}] $worst $bad]
}

if {[info exists argv0] && [file tail $argv0] eq [file tail [info script]]} {
    set opts [dict create -netlist $tr::root/schematics/we_tspcff_1.spice -corners {tt ss100} -loads {} -slews {} -dts {}]
    foreach {k v} $argv { dict set opts $k $v }
    set nl [file normalize [dict get $opts -netlist]]
    set fails 0
    foreach corner [dict get $opts -corners] {
        set slews [dict get $opts -slews]
        set loads [dict get $opts -loads]
        if {$corner eq "ss100"} {
            if {$slews eq ""} { set slews {0.01 0.6299605 5.0} }
            if {$loads eq ""} { set loads {0.0005 0.0131603 0.346384} }
        } else {
            if {$slews eq ""} { set slews {0.01 0.2823108 1.5} }
            if {$loads eq ""} { set loads {0.0005 0.0090016 0.1620583} }
        }
        foreach slew $slews {
            set rc [expr {$slew * 1e-9 / 0.6}]
            set T [expr {max(20e-9, 4 * $rc + 16e-9)}]
            foreach load $loads {
                # D changes in the high phase (after the rising ramp + 1.5 ns) and in the low phase
                set dts [dict get $opts -dts]
                if {$dts eq ""} { set dts [list [expr {$rc + 1.5e-9}] [expr {$T / 2 + $rc + 1.5e-9}]] }
                foreach dt $dts {
                    lassign [tr::run $nl $corner [expr {$slew * 1e-9}] [expr {$load * 1e-12}] $dt $T] verdict worst bad
                    if {$verdict ne "PASS"} { incr fails }
                    puts [format "%-5s slew %6.3f ns load %8.4f pF dt %5.2f ns: %s worst %.3f V %s" $corner $slew $load [expr {$dt * 1e9}] $verdict $worst $bad]
                }
            }
        }
    }
    puts "fails: $fails"
    exit [expr {$fails > 0}]
}
