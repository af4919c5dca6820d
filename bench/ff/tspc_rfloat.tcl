# The one dynamic node of we_tspcff_1: after a captured 0 with D still 0 and CLK high,
# r (the input stage output) has neither pull-up (CLK off) nor pull-down (D=0, and the
# CLK&m stack is off with m=0).  This bench holds that state for 1 us and reports r,
# m and Q: r drifts, m and Q (the stored state) must stay at the rail.
#   tclsh bench/ff/tspc_rfloat.tcl ?NETLIST? ?corners?   (default: the schematic; tt ss100 ff)
source [file join [file dirname [info script]] tspc_bench.tcl]
set file [lindex $argv 0]
if {$file eq ""} { set file $tspcb::root/schematics/we_tspcff_1.spice }
set file [file normalize $file]
set corners [lrange $argv 1 end]
if {![llength $corners]} { set corners {tt ss100 ff} }
foreach corner $corners {
    set v [dict get $tspcb::corners $corner vdd]
    set s [tspcb::head $corner [tspcb::pwl {0 0 5e-9 0 5.1e-9 1 1005e-9 1 1005.1e-9 0} $v] [tspcb::pwl {0 0} $v] 1]
    append s ".include $file\n"
    append s "[tspcb::inst X1 $file we_tspcff_1 [dict create D d CLK clk Q q VPWR vff VGND 0 VPB vff VNB 0]]\nCl q 0 2f\n"
    append s ".control\nset noaskquit\ntran 1n 1010n 0 1n\n"
    foreach {k t} {r0 20n r1 1000n} { append s "meas tran $k find v(X1.r) at=$t\n" }
    append s "meas tran rmin min v(X1.r) from=20n to=1000n\nmeas tran m1 find v(X1.m) at=1000n\nmeas tran q1 find v(q) at=1000n\n"
    append s "echo @@point 0\nprint r0 r1 rmin m1 q1\necho @@end\n.endc\n.end\n"
    set out [tspcb::ngspice $s rfloat.$corner]
    set vals {}
    foreach line [split $out \n] { if {[regexp {^(\w+) = (\S+)\s*$} $line -> k x]} { dict set vals $k $x } }
    puts [format "%-6s r at 20 ns %.3f V, at 1 us %.3f V (min %.3f); m %.4f V, Q %.4f V (VDD %.1f)" $corner \
        [dict get $vals r0] [dict get $vals r1] [dict get $vals rmin] [dict get $vals m1] [dict get $vals q1] $v]
}
