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
set corners {tt ss ff sf fs ss100}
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
set outs [tspcb::run_many $jobs]
set s "## Extracted netlist (parasitics) against the schematic\n\n"
append s "Made by: `tclsh bench/ff/tspc_verify.tcl` on build/$cell/$cell.pex.spice (Magic extraction with R and C); same bench, 12.5% activity, 20 ps step.\n\n"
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
set rep $tspcb::root/reports/tspcff_sizing.md
set old [expr {[file exists $rep] ? [tspcb::readfile $rep] : ""}]
set i [string first "## Extracted netlist" $old]
if {$i >= 0} { set old [string range $old 0 [expr {$i - 1}]] }
tspcb::writefile $rep "[string trimright $old]\n\n$s"
exit [expr {!$allok}]
