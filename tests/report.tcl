# Short generated reports in reports/.
#   tclsh tests/report.tcl cells     reports/cells.md: sites, area, devices beside the kit's nearest cell
#   tclsh tests/report.tcl damage    reports/damage.md: damaged copies caught of made; exit 1 if any missed
#   tclsh tests/report.tcl damage-logic CELL...    reports/damage_logic.md: swap and cut, per cell
#   tclsh tests/report.tcl damage-liberty CELL...  reports/damage_liberty.md: halved delay table, per corner and cell
#     (each: count caught of count made per kind, the cells the kind does not fit and why;
#      a cell without a verdict counts as made and missed; exit 1 if any was missed)
#   tclsh tests/report.tcl buildtime N CELL   median wall time of N full builds of CELL
namespace eval we { variable root [file normalize [file join [file dirname [info script]] ..]] }
source $we::root/tcl/cells.tcl
source $we::root/tcl/util.tcl
set root $we::root

proc kit_sizes {} {
    set lef $::env(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lef/sky130_fd_sc_hd.lef
    set sizes {}
    set m ""
    foreach line [split [we::readfile $lef] \n] {
        if {[regexp {^MACRO (\S+)} $line -> m]} continue
        if {$m ne "" && [regexp {SIZE ([0-9.]+) BY ([0-9.]+)} $line -> w h]} { dict set sizes $m [list $w $h]; set m "" }
    }
    return $sizes
}

proc report_fields {file} {
    set d {}
    foreach line [split [we::readfile $file] \n] {
        if {[regexp {^(\S+) (.*)$} $line -> k v] && ![dict exists $d $k]} { dict set d $k $v }
    }
    return $d
}

lassign $argv what
switch -- $what {
    cells {
        set kit [kit_sizes]
        set out "# Cells beside the kit's nearest cell\n\nMade by `make report-cells` (tclsh tests/report.tcl cells) from build/CELL/report.txt.\n\n"
        append out "| cell | sites | width um | area um2 | devices (p/n) | clocked | kit cell | kit sites | kit area um2 | area ratio | DRC magic taps/abut | DRC klayout | LVS |\n"
        append out "|---|---|---|---|---|---|---|---|---|---|---|---|---|\n"
        set missing {}
        foreach c [we::cellnames] {
            set f $root/build/$c/report.txt
            if {![file exists $f]} { lappend missing $c; continue }
            set r [report_fields $f]
            set k [we::kitcell $c]
            lassign [dict get $kit $k] kw kh
            set ka [expr {$kw * $kh}]
            append out "| $c | [dict get $r sites] | [dict get $r width_um] | [format %.3f [dict get $r area_um2]] |"
            append out " [dict get $r devices] ([dict get $r devices_p]/[dict get $r devices_n]) | [dict get $r devices_clocked] |"
            append out " [string map {sky130_fd_sc_hd__ {}} $k] | [expr {round($kw / 0.46)}] | [format %.3f $ka] |"
            append out " [format %.2f [expr {[dict get $r area_um2] / $ka}]] | [dict get $r drc_magic_taps]/[dict get $r drc_magic_abut] |"
            append out " [dict get $r drc_klayout] | [dict get $r lvs] |\n"
        }
        if {[llength $missing]} { append out "\nNot built (no layout yet, or build failed): [join $missing {, }]\n" }
        set bt $root/build/buildtime.txt
        if {[file exists $bt]} { append out "\n[we::readfile $bt]" }
        we::writefile $root/reports/cells.md $out
        puts "reports/cells.md: [expr {[llength [we::cellnames]] - [llength $missing]}] cells"
    }
    damage {
        set made 0; set caught 0; set na 0
        set rows ""
        foreach f [lsort [glob -nocomplain $root/build/damage/{spacing,contact,lefpin,kitcopy,template}/*/verdict.txt]] {
            set line [string trim [we::readfile $f]]
            set v [lindex $line 0]
            if {$v eq "NOTAPPLICABLE"} { incr na } else { incr made; if {$v eq "CAUGHT"} { incr caught } }
            append rows "| [lindex $line 1] | [lindex $line 2] | $v | [lrange $line 3 end] |\n"
        }
        set out "# Damaged copies\n\nMade by `make damage` (tests/damage.tcl per kind and cell, then tclsh tests/report.tcl damage).\n\n"
        append out "Caught $caught of $made made ($na not applicable).\n\n| kind | cell | verdict | figures |\n|---|---|---|---|\n$rows"
        we::writefile $root/reports/damage.md $out
        puts "damage: caught $caught of $made made ($na not applicable)"
        exit [expr {$caught != $made}]
    }
    damage-logic - damage-liberty {
        set cells [lrange $argv 1 end]
        if {$what eq "damage-logic"} {
            set kinds {swap cut}
            set dirs {swap {swap} cut {cut}}
            set title "Logic damage: inputs swapped, inner node cut"
            set intro "Made by `make damage-logic`: tests/damage_swap.tcl and tests/damage_cut.tcl on every present cell (build/damage/KIND/CELL/verdict.txt), then `tclsh tests/report.tcl damage-logic`. A copy is caught when LVS reports a mismatch AND the functional proof (ngspice on the copy's extracted netlist with parasitics against the Verilog model, tt and ss) finds mismatching vectors; in a flip-flop's keeper stack node (not the named tspcff node) LVS decides and the proof's verdict is shown (a keeper cut leaves the latch holding on charge: we_tgff_1's held both values for 100 us at tt and ss).\n\n- swap: the first pair of inputs whose swap changes the truth table of tcl/cells.tcl, labels swapped.\n- cut: an inner series node (no pin, only sources and drains) cut in every finger (pieces whose nets in the clean extraction share the same gates); we_tspcff_1: its slave discharge node ns between XN8 and XN6.\n"
            set out_md reports/damage_logic.md
        } else {
            set kinds {tt_025C_1v80 ss_100C_1v60}
            set dirs {tt_025C_1v80 liberty/tt_025C_1v80 ss_100C_1v60 liberty/ss_100C_1v60}
            set title "Liberty damage: one delay table halved"
            set intro "Made by `make damage-liberty`: tests/damage_liberty.tcl per corner and cell (build/damage/liberty/CORNER/CELL/verdict.txt), then `tclsh tests/report.tcl damage-liberty`. In a copy of lib/weldry__CORNER.lib the cell_rise (tt) or cell_fall (ss) table of the arc check-arcs re-simulates is halved; caught when check-arcs on the copy fails naming exactly that table, with the same simulated values as the clean run (build/check_arcs/CORNER.txt, which passed) and the table value halved.\n"
            set out_md reports/damage_liberty.md
        }
        set sum ""; set rows ""; set bad 0; set tmade 0; set tcaught 0
        foreach k $kinds {
            set made 0; set caught 0; set na {}; set missed {}
            foreach c $cells {
                set f $root/build/damage/[dict get $dirs $k]/$c/verdict.txt
                set line [expr {[file exists $f] ? [string trim [we::readfile $f]] : ""}]
                set v [expr {$line eq "" ? "MISSED" : [lindex [split $line " "] 0]}]
                if {$line eq ""} { set line "MISSED - $c (no verdict: the test did not finish)" }
                # the figures: the line without its verdict, kind and cell (and corner)
                regsub [expr {$what eq "damage-logic" ? {^(\S+\s+){3}} : {^(\S+\s+){4}}}] $line "" fig
                set fig [string map {| /} $fig]
                if {$v eq "NOTAPPLICABLE"} { lappend na $c; append rows "| $k | $c | not applicable | $fig |\n"; continue }
                incr made
                if {$v eq "CAUGHT"} { incr caught } else { lappend missed $c }
                append rows "| $k | $c | $v | $fig |\n"
            }
            incr tmade $made; incr tcaught $caught
            append sum "| $k | $made | $caught | [expr {[llength $missed] ? [join $missed {, }] : {-}}] | [expr {[llength $na] ? [join $na {, }] : {-}}] |\n"
            puts "$what $k: caught $caught of $made made ([llength $na] not applicable)[expr {[llength $missed] ? "; MISSED: [join $missed {, }]" : ""}]"
        }
        set out "# $title\n\n$intro\nCaught $tcaught of $tmade made.\n\n| kind | made | caught | missed | not applicable |\n|---|---|---|---|---|\n$sum"
        append out "\n| kind | cell | verdict | figures |\n|---|---|---|---|\n$rows"
        we::writefile $root/$out_md $out
        exit [expr {$tcaught != $tmade}]
    }
    buildtime {
        lassign [lrange $argv 1 end] n cell
        set ts {}
        for {set i 0} {$i < $n} {incr i} {
            file delete -force $root/build/$cell
            set t0 [clock milliseconds]
            exec make -C $root --no-print-directory cell C=$cell >@ stdout 2>@ stderr
            lappend ts [expr {([clock milliseconds] - $t0) / 1000.0}]
        }
        set s [lsort -real $ts]
        set med [lindex $s [expr {$n / 2}]]
        set txt "One cell's full build (make cell C=$cell, all checks): median [format %.1f $med] s of $n runs ([join $ts { }] s), [exec nproc] cores, load average [lindex [we::readfile /proc/loadavg] 0] when it ended.\n"
        we::writefile $root/build/buildtime.txt $txt
        puts -nonewline $txt
    }
    default { puts stderr "usage: tclsh tests/report.tcl cells|damage|damage-logic CELL...|damage-liberty CELL...|buildtime N CELL"; exit 2 }
}
