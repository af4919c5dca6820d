# make check-verilog: verilog/weldry.v has a module for every cell of the table,
# Icarus (-g2012) compiles and elaborates each of them with and without
# USE_POWER_PINS (specify blocks on), and the committed file equals a fresh one
# generated from tcl/cells.tcl and the Liberty.  Exit 1 on any failure.
#   tclsh tcl/verify/check_verilog.tcl
set here [file dirname [file normalize [info script]]]
namespace eval we { variable root [file dirname [file dirname [file dirname [file normalize [info script]]]]] }
source $here/../cells.tcl
set root $we::root
set v $root/verilog/weldry.v
set bad 0
if {![file exists $v]} { puts "check-verilog: no $v (run make verilog)"; exit 1 }
set h [open $v]; set text [read $h]; close $h
set tops {}
foreach c [we::cellnames] {
    if {![regexp "(?n)^module $c \\(" $text]} { puts "check-verilog: no module $c"; incr bad }
    lappend tops -s $c
}
file mkdir $root/build/verilog
foreach def {{} {-DUSE_POWER_PINS}} {
    set log $root/build/verilog/iverilog[join $def ""].log
    set rc [catch {exec iverilog -g2012 -gspecify -Wall {*}$def {*}$tops -o $root/build/verilog/weldry.vvp $v >& $log} msg]
    set out [string trim [exec cat $log]]
    if {$rc} { puts "check-verilog: iverilog [join $def] failed:\n$out"; incr bad; continue }
    # Icarus parses $setup/$hold but does not run them; anything else it says is a finding
    set other [lsearch -all -inline -not -glob [split $out \n] {*Timing checks are not supported*}]
    set other [lsearch -all -inline -not -exact $other {}]
    if {[llength $other]} { puts "check-verilog: iverilog [join $def] warnings:\n[join $other \n]"; incr bad }
    puts "check-verilog: iverilog -g2012 -gspecify [join $def] elaborated [expr {[llength $tops] / 2}] modules"
}
# committed equals regenerated
exec tclsh $root/tcl/verilog.tcl -out $root/build/verilog/weldry.v
set h [open $root/build/verilog/weldry.v]; set fresh [read $h]; close $h
if {$fresh ne $text} { puts "check-verilog: verilog/weldry.v differs from a fresh `make verilog` (build/verilog/weldry.v)"; incr bad }
puts "check-verilog: [expr {$bad ? "FAIL ($bad)" : "PASS"}]"
exit [expr {$bad > 0}]
