# Pin access: can the OpenROAD detailed router reach every signal pin of a cell?
#   tclsh tests/pin_access.tcl CELL [-lef FILE] [-out DIR]
#   tclsh tests/pin_access.tcl damage CELL     a copy of CELL's abstract with a met1 obstruction
#                                              over one input pin: the test must FAIL on it
# A tiny fixed placement from the hd tech LEF, the kit's tap cell and the cell's own abstract
# (build/CELL/CELL.lef, from `make cell C=CELL`): two mirrored rows, each kit tap | CELL N |
# CELL FN | CELL N | kit tap (the second row FS | S | FS), so the cell meets itself on both
# sides and across the shared rail.  Every signal pin of every instance is on a net: pin P of
# the first two instances of each row joined across their abutment, P of the third instances
# joined across the rows.  pin_access, global_route, detailed_route on met1-met3, the hd tracks.
# PASS: no DRT-0073 (no access point) or DRT-0085 (no access pattern), no OpenROAD error,
# 0 detailed-route violations.  Writes DIR/result.txt (default build/pin_access/CELL/) and
# prints one line "PASS|FAIL CELL why"; exits 0 on PASS (damage: on FAIL of the copy).
namespace eval we { variable root [file normalize [file join [file dirname [info script]] ..]] }
source $we::root/tcl/cells.tcl
source $we::root/tcl/util.tcl

proc usage {} {
    puts stderr "usage: tclsh tests/pin_access.tcl CELL \[-lef FILE\] \[-out DIR\] | damage CELL"
    exit 2
}

# SIZE and the signal pins (name direction {li1/met1 rects}) of a one-macro LEF
proc lef_cell {file} {
    set w ""; set h ""; set pins {}; set pin ""; set use ""; set dir ""
    foreach line [split [we::readfile $file] \n] {
        set l [string trim $line]
        if {[regexp {^SIZE\s+(\S+)\s+BY\s+(\S+)} $l -> w h]} continue
        if {[regexp {^PIN\s+(\S+)} $l -> pin]} { set use ""; set dir ""; continue }
        if {$pin eq ""} continue
        if {[regexp {^USE\s+(\S+)} $l -> use]} continue
        if {[regexp {^DIRECTION\s+(\S+)} $l -> dir]} continue
        if {[regexp "^END\\s+$pin\$" $l]} {
            if {$use eq "SIGNAL"} { lappend pins [list $pin $dir] }
            set pin ""
        }
    }
    if {$w eq "" || ![llength $pins]} { error "$file: no SIZE or no signal pins" }
    return [list $w $h $pins]
}

proc run_case {cell lef out} {
    file delete -force $out
    file mkdir $out
    set kit $::env(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd
    lassign [lef_cell $lef] w h pins
    set site 0.46
    set tapw 0.46
    set rowh 2.72
    # placement: row 0 N|FN|N, row 1 (mirrored about the shared VPWR rail) FS|S|FS
    set orient {{R0 MY R0} {MX R180 MX}}
    set inst {}
    set place ""
    set dw [expr {2 * $tapw + 3 * $w}]
    for {set r 0} {$r < 2} {incr r} {
        set y [expr {$r * $rowh}]
        set to [expr {$r ? "MX" : "R0"}]
        append place "place_inst -name tap${r}_l -location {0 $y} -orientation $to -status FIRM\n"
        append place "place_inst -name tap${r}_r -location {[expr {$tapw + 3 * $w}] $y} -orientation $to -status FIRM\n"
        for {set c 0} {$c < 3} {incr c} {
            set x [expr {$tapw + $c * $w}]
            append place "place_inst -name u${r}${c} -location {$x $y} -orientation [lindex $orient $r $c] -status FIRM\n"
            lappend inst u${r}${c}
        }
    }
    # nets: P of u.0 and u.1 in each row (across the abutment), P of u02 and u12 (across rows)
    set conn [dict create]
    set wires {}
    foreach p $pins {
        set pn [lindex $p 0]
        foreach {net a b} [list n_${pn}_r0 u00 u01 n_${pn}_r1 u10 u11 n_${pn}_x u02 u12] {
            lappend wires $net
            dict lappend conn $a ".$pn\($net\)"
            dict lappend conn $b ".$pn\($net\)"
        }
    }
    set v "module pa_top ();\n"
    foreach n $wires { append v "  wire $n;\n" }
    foreach i $inst { append v "  $cell $i ([join [dict get $conn $i] {, }]);\n" }
    foreach t {tap0_l tap0_r tap1_l tap1_r} { append v "  sky130_fd_sc_hd__tapvpwrvgnd_1 $t ();\n" }
    append v "endmodule\n"
    we::writefile $out/pa_top.v $v

    set dh [expr {2 * $rowh}]
    set s "# written by tests/pin_access.tcl\n"
    append s [we::or_head $kit pa_top $out/pa_top.v [list $lef] $dw $dh]
    append s $place [we::or_rails]
    append s "set_routing_layers -signal met1-met3\n"
    append s "pin_access\n"
    append s "global_route\n"
    append s "detailed_route -output_drc $out/route_drc.rpt -verbose 1\n"
    append s "puts \"pa_done\"\n"
    we::writefile $out/route.tcl $s
    set rc [catch {exec openroad -no_init -exit -threads 1 $out/route.tcl > $out/route.log 2>@1} msg]
    set log [we::readfile $out/route.log]
    set why {}
    foreach code {DRT-0073 DRT-0085} {
        set hits [regexp -all -line -inline "^\\\[(?:ERROR|WARNING) $code\\\].*\$" $log]
        if {[llength $hits]} {
            set what {}
            foreach hl $hits {
                if {[regexp {for\s+(?:\S+/)?(\S+)\s+\(} $hl -> x]} { lappend what $x }
            }
            # DRT-0085 lists the instances on the lines after it
            foreach {- l} [regexp -all -inline "$code\\\] Valid access pattern combination not found for\\s*\n((?:u\\d+\\n)+)" $log] {
                lappend what {*}[split [string trim $l] \n]
            }
            lappend why "$code [join [lsort -unique $what] { }]"
        }
    }
    set err [lindex [regexp -all -line -inline {^\[ERROR [^\]]*\].*$} $log] 0]
    if {$err ne "" && ![regexp {DRT-00(73|85)} $err]} { lappend why $err }
    if {![string match *pa_done* $log] && ![llength $why]} { lappend why "OpenROAD did not finish (route.log)" }
    set nv 0
    if {[file exists $out/route_drc.rpt]} {
        set nv [regexp -all -line {^\s*violation type} [we::readfile $out/route_drc.rpt]]
    }
    if {$nv} { lappend why "$nv route violations" }
    set res [expr {[llength $why] ? "FAIL" : "PASS"}]
    we::writefile $out/result.txt "cell $cell\nlef $lef\nresult $res\nviolations $nv\nwhy {[join $why {; }]}\n"
    return [list $res [join $why "; "]]
}

set argv [lassign $argv first]
if {$first eq ""} usage
if {![info exists env(PDK_ROOT)]} { set env(PDK_ROOT) /opt/pdk }

if {$first eq "damage"} {
    set cell [lindex $argv 0]
    if {![we::known $cell]} usage
    set lef $we::root/build/$cell/$cell.lef
    if {![file exists $lef]} { puts stderr "pin_access: no $lef (make cell C=$cell)"; exit 2 }
    set out $we::root/build/pin_access/damage/$cell
    file mkdir $out
    # the first input pin's li1 rectangles, each covered by a met1 obstruction 0.1 um wider
    set text [we::readfile $lef]
    lassign [lef_cell $lef] w h pins
    set victim ""
    foreach p $pins { if {[lindex $p 1] eq "INPUT"} { set victim [lindex $p 0]; break } }
    if {$victim eq ""} { set victim [lindex $pins 0 0] }
    regexp "PIN $victim\\s.*?END $victim" $text block
    set obs ""
    foreach {- a b c d} [regexp -all -inline {RECT\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s*;} $block] {
        append obs [format "        RECT %.3f %.3f %.3f %.3f ;\n" [expr {$a - 0.1}] [expr {$b - 0.1}] [expr {$c + 0.1}] [expr {$d + 0.1}]]
    }
    if {![regsub {(\n\s*OBS\n)} $text "\\1      LAYER met1 ;\n$obs" text]} { error "no OBS section in $lef" }
    we::writefile $out/$cell.lef $text
    lassign [run_case $cell $out/$cell.lef $out/run] res why
    set caught [expr {$res eq "FAIL"}]
    set line "[expr {$caught ? "CAUGHT" : "MISSED"}] pin-access damage $cell: met1 OBS over $victim -> $res $why"
    we::writefile $out/verdict.txt $line\n
    puts $line
    exit [expr {!$caught}]
}

set cell $first
if {![we::known $cell]} usage
set lef $we::root/build/$cell/$cell.lef
set out $we::root/build/pin_access/$cell
foreach {k v} $argv {
    switch -- $k {
        -lef { set lef [file normalize $v] }
        -out { set out [file normalize $v] }
        default usage
    }
}
if {![file exists $lef]} { puts stderr "pin_access: no $lef (make cell C=$cell)"; exit 2 }
lassign [run_case $cell $lef $out] res why
puts "$res $cell[expr {$why ne "" ? " $why" : ""}]"
exit [expr {$res ne "PASS"}]
