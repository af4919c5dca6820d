# Fault test: an inner node of a series transistor stack cut in a copy of a clean
# cell.  The test fits a cell whose schematic has an inner series node (a net that is
# no pin and joins only sources and drains, never a gate: the stack nodes of nand,
# nor, aoi and oai, the flip-flops' latch nodes); any other cell gets a NOTAPPLICABLE
# verdict naming the reason.  In the layout an inner node is a connected piece of
# diffusion (ndiff, or pdiff) that touches two channels and holds no contact.  The
# default (-type auto) takes the n pieces, then the p pieces, each from left to
# right, and cuts piece -node K (0) together with every other piece of the same
# type whose net, in the clean cell's extraction (build/CELL/CELL.spice), is gated by
# the same inputs: the same stack node in every finger of an x2 cell, so the cut
# opens the node rather than weakening one finger.  The cut removes the middle of each
# piece, leaving a 0.05 um stub on each channel, so the two transistors no longer
# share a terminal.  The copy goes through the cell flow (-quick: tap harness) and the
# functional proof; CAUGHT needs LVS to report a mismatch AND the proof to find
# mismatching vectors (in a flip-flop's keeper node, LVS alone: see the end).
#   tclsh tests/damage_cut.tcl ?CELL? ?-type auto|n|p? ?-node K? ?-src DIR? ?-schematic FILE?
#                              ?-net PIN?
# With -net PIN (the default for we_tspcff_1, PIN=ns there) the node cut is instead the
# piece of diffusion that touches exactly two channels and holds one contact whose li1
# connects to the node PIN (its li1 rectangle in tcl/cells.tcl, or a label); the slit separates the left channel's terminal from the
# contact.  In we_tspcff_1 that piece is the n diffusion of ns between XN8 (CLK) and
# XN6 (gate Q): the node through which the slave discharges the master while CLK is
# high (m -> XN9 -> ns -> XN8 -> VGND; qb's pull-down XN5 ends on ns too).
# Writes build/damage/cut/CELL/verdict.txt; exits 0 when the damage was caught or the
# test does not fit the cell, 1 when a damage was missed.
set root [file normalize [file join [file dirname [info script]] ..]]
namespace eval we [list variable root $root]
source $root/tcl/cells.tcl
source $root/tcl/util.tcl

set pos {}
set opts [dict create -src $root/cells -schematic "" -type auto -node 0 -net ""]
for {set i 0} {$i < [llength $argv]} {incr i} {
    set a [lindex $argv $i]
    if {[string match -* $a]} { dict set opts $a [lindex $argv [incr i]] } else { lappend pos $a }
}
set cell [lindex $pos 0]
if {$cell eq ""} { set cell we_nand3_1 }
if {![we::known $cell]} { puts stderr "damage_cut: unknown cell $cell"; exit 2 }
# the slave-discharge node of the 17-device flip-flop (see the header)
if {$cell eq "we_tspcff_1" && [dict get $opts -net] eq ""} { dict set opts -net ns }
set type [dict get $opts -type]
if {$type ni {auto n p}} { puts stderr "damage_cut: -type auto, n or p"; exit 2 }
set src [file normalize [dict get $opts -src]]/$cell.mag
set schem [dict get $opts -schematic]
if {$schem eq ""} { set schem $root/schematics/$cell.spice }
set schem [file normalize $schem]
set dir $root/build/damage/cut/$cell
file delete -force $dir
file mkdir $dir/mag

proc verdict {caught why} {
    global dir cell
    set line "[expr {$caught eq "na" ? {NOTAPPLICABLE} : $caught ? {CAUGHT} : {MISSED}}] cut $cell $why"
    we::writefile $dir/verdict.txt "$line\n"
    puts $line
    exit [expr {$caught eq "na" || $caught ? 0 : 1}]
}
foreach f [list $src $schem] { if {![file exists $f]} { verdict 0 "missing $f (the cell has not landed)" } }

# Does the test fit?  Inner series nets of the schematic: no pin, on sources and
# drains of two or more devices, on no gate.
proc spice_devices {file cell} {
    set devs {}; set ports {}; set in 0
    foreach line [split [string map [list "\n+" " "] [we::readfile $file]] \n] {
        set w [regexp -all -inline {\S+} $line]
        if {[string tolower [lindex $w 0]] eq ".subckt"} { set in [expr {[lindex $w 1] eq $cell}]; if {$in} { set ports [lrange $w 2 end] }; continue }
        if {[string tolower [lindex $w 0]] eq ".ends"} { set in 0; continue }
        if {$in && [string match -nocase {[xm]*} [lindex $w 0]]} { lappend devs [lrange $w 1 4] }
    }
    return [list $ports $devs]
}
lassign [spice_devices $schem $cell] sports sdevs
set series {}
set sd {}; set gates {}
foreach d $sdevs { lassign $d dn g sn; dict incr sd $dn; dict incr sd $sn; dict set gates $g 1 }
dict for {net k} $sd {
    if {$k >= 2 && $net ni $sports && ![dict exists $gates $net]} { lappend series $net }
}
if {![llength $series]} { verdict na "the schematic has no inner series node (every source/drain net is a pin, a rail or a gate)" }

# layer names in .mag: diffusion, its contact, and the channel types that bound it
set DIFF {n ndiff p pdiff}
set CONT {n ndiffc p pdiffc}
set CHANS {n {scnmos nmos} p {scpmoshvt scpmos pmoshvt pmos}}

set text [we::readfile $src]
set rects {}
set cur ""
set labels {}
foreach line [split $text \n] {
    if {[regexp {^<< (\S+) >>} $line -> cur]} continue
    if {[regexp {^rect (-?\d+) (-?\d+) (-?\d+) (-?\d+)$} $line -> a b c d]} { lappend rects [list $cur $a $b $c $d] }
    if {[regexp {^flabel (\S+) \S+ (-?\d+) (-?\d+) (-?\d+) (-?\d+) .* (\S+)$} $line -> l a b c d nm]} { dict set labels $nm [list $l $a $b $c $d] }
}
proc touch {r s} {
    lassign $r - a b c d; lassign $s - e f g h
    expr {$a <= $g && $e <= $c && $b <= $h && $f <= $d}
}
proc find {i} { global p; while {$p($i) != $i} { set i $p($i) }; return $i }
# connected pieces of diffusion and contact (channels separate them), per type:
# innerof(t): contactless pieces touching two or more channels; contactedof(t): pieces
# touching exactly two channels and holding one contact
set innerof {}; set contactedof {}
foreach t {n p} {
set diff [dict get $DIFF $t]; set cont [dict get $CONT $t]; set chans [dict get $CHANS $t]
set n [llength $rects]
array unset p
for {set i 0} {$i < $n} {incr i} { set p($i) $i }
set members {}
for {set i 0} {$i < $n} {incr i} { if {[lindex $rects $i 0] in [list $diff $cont]} { lappend members $i } }
foreach i $members {
    foreach j $members {
        if {$j <= $i} continue
        if {[touch [lindex $rects $i] [lindex $rects $j]]} { set p([find $i]) [find $j] }
    }
}
set groups {}
foreach i $members { dict lappend groups [find $i] $i }
set inner {}
set contacted {}
dict for {root_ idx} $groups {
    set hascont 0
    foreach i $idx { if {[lindex $rects $i 0] eq $cont} { incr hascont } }
    # channels touching this piece, and on which side
    set sides {}
    set x0 1e9; set y0 1e9; set x1 -1e9; set y1 -1e9
    foreach i $idx {
        lassign [lindex $rects $i] - a b c d
        set x0 [expr {min($x0, $a)}]; set y0 [expr {min($y0, $b)}]
        set x1 [expr {max($x1, $c)}]; set y1 [expr {max($y1, $d)}]
    }
    set nch 0
    foreach r $rects {
        if {[lindex $r 0] ni $chans} continue
        foreach i $idx { if {[touch $r [lindex $rects $i]]} { incr nch; lappend sides [lrange $r 1 4]; break } }
    }
    if {$nch >= 2 && !$hascont} { lappend inner [list $x0 $y0 $x1 $y1 $idx $sides] }
    if {$nch == 2 && $hascont == 1} { lappend contacted [list $x0 $y0 $x1 $y1 $idx $sides] }
}
dict set innerof $t $inner
dict set contactedof $t $contacted
}
set kc [dict get $opts -net]
# li1 reached from a rectangle (li1 pieces joined by touching)
proc li_group {seed} {
    global rects
    set li {}
    foreach r $rects { if {[lindex $r 0] eq "locali"} { lappend li $r } }
    set grp [list $seed]
    set changed 1
    while {$changed} {
        set changed 0
        set rest {}
        foreach r $li {
            set hit 0
            foreach g $grp { if {[touch $r $g]} { set hit 1; break } }
            if {$hit} { lappend grp $r; set changed 1 } else { lappend rest $r }
        }
        set li $rest
    }
    return $grp
}
if {$kc ne ""} {
    if {$type eq "auto"} { set type n }
    set contacted [dict get $contactedof $type]
    set diff [dict get $DIFF $type]; set cont [dict get $CONT $type]
    # the node's li1 rectangle: from tcl/cells.tcl (nodes), else a label in the layout
    set nodes [we::cellinfo $cell nodes]
    if {[dict exists $nodes $kc]} {
        set lab [concat locali [dict get $nodes $kc]]
    } elseif {[dict exists $labels $kc]} {
        set lab [concat locali [lrange [dict get $labels $kc] 1 4]]
    } else { verdict 0 "no node $kc in tcl/cells.tcl nor a label $kc in $src" }
    set found {}
    foreach pc $contacted {
        foreach i [lindex $pc 4] {
            if {[lindex $rects $i 0] ne $cont} continue
            foreach g [li_group [concat locali [lrange [lindex $rects $i] 1 4]]] {
                if {[touch $g $lab]} { lappend found $pc; break }
            }
        }
    }
    if {[llength $found] != 1} { verdict 0 "[llength $found] contacted $diff pieces between two channels reach label $kc (want 1)" }
    set group [list [concat $type [lindex $found 0]]]
    set k $kc
} else {
# candidates: contactless pieces of the type(s), each type from left to right
set cands {}
foreach t [expr {$type eq "auto" ? {n p} : [list $type]}] {
    set ps [lsort -integer -index 0 [dict get $innerof $t]]
    foreach pc $ps { lappend cands [concat $t $pc] }
}
if {![llength $cands]} { verdict 0 "the schematic has inner series node(s) [join $series {, }] but the layout has no contactless diffusion piece between two channels" }
set k [dict get $opts -node]
if {$k >= [llength $cands]} { verdict 0 "only [llength $cands] inner node(s); -node $k" }
# the nets of the pieces in the clean cell's extraction, and the gates on each net
set clean $root/build/$cell/$cell.spice
if {![file exists $clean]} { verdict 0 "no clean extraction $clean (make cell C=$cell first)" }
lassign [spice_devices $clean $cell] - cdevs
proc piece_net {pc nets} {
    lassign $pc t x0 y0 x1 y1 idx
    foreach net $nets {
        if {![regexp {^a_(-?\d+)_(-?\d+)#$} $net -> x y]} continue
        foreach i $idx {
            lassign [lindex $::rects $i] - a b c d
            if {$x >= $a && $x <= $c && $y >= $b && $y <= $d} { return $net }
        }
    }
    return ""
}
set nets {}
foreach d $cdevs { lassign $d dn g sn; lappend nets $dn $sn }
set nets [lsort -unique $nets]
proc net_key {net} {
    global cdevs
    set g {}
    foreach d $cdevs { lassign $d dn gn sn; if {$dn eq $net || $sn eq $net} { lappend g $gn } }
    return [lsort $g]
}
set chosen [lindex $cands $k]
set cnet [piece_net $chosen $nets]
set group [list $chosen]
set key ""
if {$cnet ne ""} {
    set key [net_key $cnet]
    set group {}
    foreach pc $cands {
        if {[lindex $pc 0] ne [lindex $chosen 0]} continue
        set n [piece_net $pc $nets]
        if {$n ne "" && [net_key $n] eq $key} { lappend group $pc }
    }
}
set type [lindex $chosen 0]
}
set diff [dict get $DIFF $type]; set cont [dict get $CONT $type]
# the slit: across each piece, between the channels, 10 units (0.05 um) stubs kept
set stub 10
set drop {}
set add {}
set cuts {}
foreach pc $group {
lassign $pc - x0 y0 x1 y1 idx sides
# channels left and right of the piece (vertical poly): cut across x; else across y
set horiz 0
foreach s $sides { lassign $s a b c d; if {$c <= $x0 || $a >= $x1} { set horiz 1 } }
if {$kc ne ""} {
    # from the left channel's stub to the contact's own diffusion (0.06 um kept round it)
    set ca $x1
    foreach i $idx { if {[lindex $rects $i 0] eq $cont} { set ca [expr {min($ca, [lindex $rects $i 1])}] } }
    set cut [list [expr {$x0 + $stub}] $y0 [expr {$ca - 12}] $y1]
} elseif {$horiz} {
    set cut [list [expr {$x0 + $stub}] $y0 [expr {$x1 - $stub}] $y1]
} else {
    set cut [list $x0 [expr {$y0 + $stub}] $x1 [expr {$y1 - $stub}]]
}
lassign $cut cx0 cy0 cx1 cy1
if {$cx1 <= $cx0 || $cy1 <= $cy0} { verdict 0 "inner node $x0 $y0 $x1 $y1 too short to cut with two stubs" }
lappend cuts "($x0 $y0 $x1 $y1 by slit [join $cut { }])"
# every rect of the piece loses its overlap with the slit (kept as up to four pieces)
foreach i $idx {
    lassign [lindex $rects $i] l a b c d
    # a rectangle clear of the slit (the contact in -net mode) stays as it is
    if {$kc ne "" && ($c <= $cx0 || $a >= $cx1 || $d <= $cy0 || $b >= $cy1)} continue
    lappend drop "rect $a $b $c $d"
    if {$a < $cx0} { lappend add [list $a $b [expr {min($c, $cx0)}] $d] }
    if {$c > $cx1} { lappend add [list [expr {max($a, $cx1)}] $b $c $d] }
    set ma [expr {max($a, $cx0)}]; set mc [expr {min($c, $cx1)}]
    if {$mc > $ma} {
        if {$b < $cy0} { lappend add [list $ma $b $mc [expr {min($d, $cy0)}]] }
        if {$d > $cy1} { lappend add [list $ma [expr {max($b, $cy1)}] $mc $d] }
    }
}
}
set out {}
set cur ""
foreach line [split $text \n] {
    regexp {^<< (\S+) >>} $line -> cur
    if {$cur eq $diff && $line in $drop} {
        set drop [lsearch -all -inline -not -exact $drop $line]
        continue
    }
    lappend out $line
    if {$line eq "<< $diff >>"} { foreach r $add { lappend out "rect [join $r { }]" } }
}
if {[llength $drop]} { verdict 0 "could not remove $drop" }
we::writefile $dir/mag/$cell.mag [join $out \n]
if {$kc ne ""} {
    set what "${type}-diffusion node of $kc cut [join $cuts {, }] (.mag units)"
} else {
    set what "${type}-stack node $k of [llength $cands] ([expr {$cnet ne {} ? "net $cnet between gates [join $key /]" : "net not found in the clean extraction"}]) cut in [llength $group] piece(s): [join $cuts {, }] (.mag units)"
}

# the cell flow on the copy
set env(WE_CMD) "views $cell -magdir $dir/mag -schematic $schem -out $dir/out -quick 1"
set rc [catch {exec magic -dnull -noconsole -rcfile $env(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc \
                   $root/tcl/batch.tcl >& $dir/flow.log}]
set built [expr {[file exists $dir/out.failed] ? "$dir/out.failed" : "$dir/out"}]
set rep [expr {[file exists $built/report.txt] ? [we::readfile $built/report.txt] : ""}]
set lvs [expr {[regexp -line {^lvs (\S+)} $rep -> v] ? $v : "?"}]
set lvswhy [join [regexp -all -line -inline {^why_lvs .*$} $rep] "; "]
set lvs_caught [expr {$rc != 0 && $lvs eq "mismatch"}]

# the functional proof on the copy's extracted netlist with parasitics
set pex $built/$cell.pex.spice
set sim "no extracted netlist"
set sim_caught 0
if {[file exists $pex]} {
    set vrc [catch {exec tclsh $root/tcl/verify/verify.tcl $cell -netlist $pex -out $dir/verify.txt -work $dir/verify} vout]
    set sim [lindex [regexp -all -inline -line {^verify .*$} $vout] end]
    set nmis [regexp -all -line {MISMATCH$} [expr {[file exists $dir/verify.txt] ? [we::readfile $dir/verify.txt] : ""}]]
    set sim_caught [expr {$vrc != 0 && $nmis > 0}]
    append sim " ($nmis mismatching samples)"
}
# Combinational cells and a named node (-net: the tspcff slave-to-master discharge node)
# must fail both.  The other inner nodes of a flip-flop are its keepers' stack nodes: their
# cut leaves the latch holding on charge and junction leakage, which the proof cannot see
# (measured 2026-12-16: we_tgff_1 with its master keeper n-stack cut held both values for
# 100 us at tt and ss), so there LVS decides and the proof's verdict is reported.
set need_sim [expr {[we::cellinfo $cell kind] ne "seq" || [dict get $opts -net] ne ""}]
if {!$need_sim} { append sim " (keeper node: LVS decides)" }
verdict [expr {$lvs_caught && ($sim_caught || !$need_sim)}] "$what; flow rc $rc, lvs $lvs [expr {$lvswhy ne "" ? "($lvswhy)" : ""}]; $sim"
