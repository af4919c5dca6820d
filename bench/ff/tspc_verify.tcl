# The extracted netlist with parasitics of we_tspcff_1 on the flip-flop bench;
# the schematic beside it.  Rewrites the "Extracted netlist" section at the end
# of reports/tspcff_sizing.md (run after `make cell C=we_tspcff_1`).
#   tclsh bench/ff/tspc_verify.tcl ?PEX?     (default build/we_tspcff_1/we_tspcff_1.pex.spice)
source [file join [file dirname [info script]] tspc_bench.tcl]

set cell we_tspcff_1
set pex [lindex $argv 0]
if {$pex eq ""} { set pex $tspcb::root/build/$cell/$cell.pex.spice }
set pex [file normalize $pex]
set sch $tspcb::root/schematics/$cell.spice
if {![file exists $pex]} { puts stderr "no $pex: run make cell C=$cell first"; exit 2 }
set holdnodes {X1.m {1 0 0 1} X1.mb {0 1 1 0} q {1 1 0 0} X1.qb {0 0 1 1}}
set tspcb::tstep 50p
set corners {tt ss ff sf fs ss100}
# a shorter run: TSPC_CORNERS="tt ss100" (the hold-time search always runs at tt and ss)
if {[info exists env(TSPC_CORNERS)]} { set corners $env(TSPC_CORNERS) }
set jobs {}
set bits {}
foreach corner $corners {
    foreach {tag file} [list pex $pex sch $sch] {
        lassign [tspcb::capture_deck $file $cell $corner 0.125 {}] deck b
        dict set bits $corner $b
        lappend jobs cap.$tag.$corner $deck
        lappend jobs hold.$tag.$corner [tspcb::hold_deck $file $cell $corner $holdnodes]
    }
}
# Hold of a captured 0: XN4 (gate r) helps write Q=0 through XN8 right after the edge,
# so D rising too soon after CLK can spoil it.  D rises dt after the clock edge at
# the sources; the pin-to-pin separation CLK 50% -> D 50% is measured.
proc hold_deck {file cell corner} {
    set v [dict get $tspcb::corners $corner vdd]
    set tr 100e-12
    # edges at 5 ns (captures 1) and 25 ns (captures 0); D 1 -> 0 at 12 ns, 0 -> 1 at 25 ns + dt
    set ck [list 0 0 5e-9 0 [expr {5e-9 + $tr}] 1 15e-9 1 [expr {15e-9 + $tr}] 0 25e-9 0 [expr {25e-9 + $tr}] 1 35e-9 1 [expr {35e-9 + $tr}] 0]
    set s [tspcb::head $corner [tspcb::pwl $ck $v] {0 0} 1]
    # replace the D source by one whose last edge moves with the parameter dt
    regsub {Vds ds 0 pwl\([^\n]*\)} $s "Vds ds 0 pwl(0 $v 12n $v 12.1n 0 {25n+dt} 0 {25.1n+dt} $v)" s
    append s ".param dt=0\n.include $file\n"
    append s "[tspcb::inst X1 $file $cell [dict create D d CLK clk Q q VPWR vff VGND 0 VPB vff VNB 0]]\nCl q 0 2f\n"
    append s ".control\nset noaskquit\n"
    set i 0
    for {set dt -100} {$dt <= 300} {incr dt 20} {
        append s "alterparam dt=${dt}p\nreset\ntran 10p 40n\n"
        append s "meas tran sep trig v(clk) val=[expr {$v / 2}] rise=2 targ v(d) val=[expr {$v / 2}] rise=1\n"
        append s "meas tran qv find v(q) at=34n\n"
        append s "echo \"@@point $i\"\nprint sep qv\n"
        incr i
    }
    append s "echo \"@@end\"\n.endc\n.end\n"
    return $s
}
foreach corner {tt ss} {
    lappend jobs holdt.pex.$corner [hold_deck $pex $cell $corner]
}
set outs [tspcb::run_many $jobs 3]
set s "## Extracted netlist (parasitics) against the schematic\n\n"
append s "Made by: `tclsh bench/ff/tspc_verify.tcl` on build/$cell/$cell.pex.spice (Magic extraction with R and C); same bench, 12.5% activity, 50 ps step.\n\n"
append s "| corner | netlist | capture | hold worst mV | P uW | tcq rise / fall ps |\n|---|---|---|---|---|---|\n"
set allok 1
foreach corner $corners {
    foreach tag {pex sch} {
        set c [lindex [tspcb::capture_parse [dict get $outs cap.$tag.$corner] [dict get $bits $corner] $corner] 0]
        set h [lindex [tspcb::hold_parse [dict get $outs hold.$tag.$corner] $corner $holdnodes] 0]
        if {$tag eq "pex" && !([dict get $c ok] && [dict get $h ok])} { set allok 0 }
        set lab [expr {$corner eq "ss100" ? "ss 100C 1.6V" : "$corner 25C 1.8V"}]
        append s "| $lab | $tag | [expr {[dict get $c ok] ? "ok" : "FAIL ([dict get $c errors] bits)"}] | [dict get $h worst_mv][expr {[dict get $h ok] ? "" : " FAIL"}] | "
        append s "[format %.3f [expr {[dict get $c p_total] * 1e6}]] | [format %.1f [expr {[dict get $c tcq_rise] * 1e12}]] / [format %.1f [expr {[dict get $c tcq_fall] * 1e12}]] |\n"
        puts "$corner $tag capture [dict get $c ok] hold [dict get $h ok] ([dict get $h worst_mv] mV) P [dict get $c p_total] tcq [dict get $c tcq_avg]"
    }
}
append s "\nExtracted netlist captures and holds at every corner above: [expr {$allok ? "yes" : "NO"}].\n"
append s "\nHold time of a captured 0 (extracted netlist): D rises after the CLK edge; smallest CLK-to-D pin separation (50% to 50%) at which Q still reads 0 with every larger one also reading 0:\n\n"
foreach corner {tt ss} {
    set v [dict get $tspcb::corners $corner vdd]
    set rows {}
    foreach part [lrange [split [string map [list "@@point" \x01] [dict get $outs holdt.pex.$corner]] \x01] 1 end] {
        set vals {}
        foreach line [split $part \n] { if {[regexp {^(\w+) = (\S+)\s*$} $line -> k x]} { dict set vals $k $x } }
        if {[dict exists $vals sep] && [dict exists $vals qv]} { lappend rows [list [dict get $vals sep] [dict get $vals qv]] }
    }
    set hold ""
    foreach r [lsort -real -decreasing -index 0 $rows] {
        lassign $r sep q
        if {$q < 0.1 * $v} { set hold $sep } else { break }
    }
    set fails [llength [lmap r $rows {expr {[lindex $r 1] < 0.1 * $v ? [continue] : 1}}]]
    append s "- $corner: [expr {$hold eq "" ? "not found" : "[format %.0f [expr {$hold * 1e12}]] ps"}] (separations tried [format %.0f [expr {[lindex [lsort -real -index 0 $rows] 0 0] * 1e12}]] to [format %.0f [expr {[lindex [lsort -real -index 0 $rows] end 0] * 1e12}]] ps in 20 ps steps at the sources; $fails of [llength $rows] spoilt the 0)\n"
    puts "hold $corner: $hold"
}
# the one dynamic node (bench/ff/tspc_rfloat.tcl): r after a captured 0 with D=0 and CLK high
append s "\nThe one node without a driver in some state: r while CLK=1 after a captured 0 with D still 0 (its pull-up is off with CLK, its pull-downs off with D=0 and m=0).  "
append s "It drives only XP3 and XN4; m stays held (XN4 and, through XN8, the slave's XN7), so the stored state does not depend on it.  Held 1 us (`tclsh bench/ff/tspc_rfloat.tcl`):\n\n"
foreach {tag f} [list pex $pex sch $sch] {
    foreach line [split [exec tclsh $tspcb::here/tspc_rfloat.tcl $f tt ss100 ff] \n] {
        if {[string match {*r at*} $line]} { append s "- $tag $line\n" }
    }
}
set rep $tspcb::root/reports/tspcff_sizing.md
set old [expr {[file exists $rep] ? [tspcb::readfile $rep] : ""}]
set i [string first "## Extracted netlist" $old]
if {$i >= 0} { set old [string range $old 0 [expr {$i - 1}]] }
tspcb::writefile $rep "[string trimright $old]\n\n$s"
exit [expr {!$allok}]
