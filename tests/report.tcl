# Short generated reports in reports/.
#   tclsh tests/report.tcl cells     reports/cells.md: sites, area, devices beside the kit's nearest cell
#   tclsh tests/report.tcl damage    reports/damage.md: damaged copies caught of made; exit 1 if any missed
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
        foreach f [lsort [glob -nocomplain $root/build/damage/*/*/verdict.txt]] {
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
    default { puts stderr "usage: tclsh tests/report.tcl cells|damage|buildtime N CELL"; exit 2 }
}
