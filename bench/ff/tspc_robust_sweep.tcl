# Sizing sweep of the released we_tspcff_1 (schematic level): reports/tspcff_sweep.md.
# Each point is the hand-written schematic with some devices changed (width w or length l);
# it is judged on
#   robust:  tspc_robust.tcl decks (16 bits, D changing in the CLK-high and CLK-low phase,
#            Q checked before every clock edge) at tt 25 C 1.8 V and ss 100 C 1.6 V, on the
#            kit's dfxtp_1 index: three clock slews by three Q loads, each with both D
#            timings: 18 decks a corner (the grid of `tclsh bench/ff/tspc_robust.tcl`)
#   capture: tspc_bench.tcl capture deck (8 flip-flops on one clock buffer, 50 MHz, 12.5%
#            activity) at tt and at ss 100 C 1.6 V: every bit, power per flip-flop (its clock
#            share included), mean clock-to-Q; PDP = power x clock-to-Q
#   hold:    tspc_bench.tcl hold deck (the clock stopped 1 us in each phase with each state,
#            D against it): m, qb, Q (and r where it is driven) within 50 mV of the rail
# A point is kept when all of these pass.  The drawn cell is the point "chosen".
#   tclsh bench/ff/tspc_robust_sweep.tcl point NAME     build/tspc_robust/point_NAME.txt
#   tclsh bench/ff/tspc_robust_sweep.tcl report OUT     the table from every point's file
#   make -j tspc-sweep                                  both, one make job per point
source [file join [file dirname [info script]] tspc_robust.tcl]
source [file join [file dirname [info script]] tspc_bench.tcl]

namespace eval tsw {
    variable root $tr::root
    variable schem $root/schematics/we_tspcff_1.spice
    variable dir $root/build/tspc_robust
    # point name, change list {device key value ...}, why it is tried
    variable points {
        chosen     {}                        "the drawn sizes (schematics/we_tspcff_1.spice)"
        xn1_l015   {XN1 l 0.15}              "D pull-down on r at minimum length (the first drawing)"
        xn1_l05    {XN1 l 0.5}               "XN1 L 0.5"
        xn3_l05    {XN3 l 0.5}               "r-m hold device XN3 L 0.5"
        xn3_l20    {XN3 l 2.0}               "XN3 L 2.0 (the second drawing)"
        xp5_l035   {XP5 l 0.35}              "m keeper pull-up XP5 L 0.35"
        xp4_l035   {XP4 l 0.35}              "m precharge XP4 L 0.35"
        xn9_l015   {XN9 l 0.15}              "m keeper into ns, XN9, at minimum length"
        xn42_042   {XN4 w 0.42 XN2 w 0.42}   "evaluate stack XN4/XN2 at 0.42"
        xn58_042   {XN5 w 0.42 XN8 w 0.42}   "qb pull-down stack XN5/XN8 at 0.42"
        xp6_042    {XP6 w 0.42}              "qb pull-up XP6 at 0.42"
        xp12_042   {XP1 w 0.42 XP2 w 0.42}   "r pull-up stack XP1/XP2 at 0.42"
        out_small  {XP8 w 0.64 XN7 w 0.42}   "output inverter 0.64 / 0.42"
    }
    # storage nodes per hold phase (CLK high after a 1, low with D=0, high after a 0, low with D=1)
    variable holdnodes {X1.m {1 1 0 1} X1.qb {0 0 1 1} q {1 1 0 0} X1.r {0 1 x 0}}
}

# the schematic with device parameters changed
proc tsw::variant {name changes} {
    variable schem; variable dir
    set out ""
    set seen {}
    foreach line [split [tr::readfile $schem] \n] {
        set w [regexp -all -inline {\S+} $line]
        set dev [lindex $w 0]
        foreach {d k v} $changes {
            if {$d eq $dev} {
                if {![regsub "\\m$k=\\S+" $line "$k=$v" line]} { error "point $name: $d has no $k=" }
                lappend seen $d
            }
        }
        append out $line \n
    }
    foreach {d k v} $changes { if {$d ni $seen} { error "point $name: no device $d in $schem" } }
    set f $dir/sweep_$name.spice
    file mkdir $dir
    tr::writefile $f $out
    return $f
}

proc tsw::fmt {x scale digits} {
    if {$x eq "" || $x < 0} { return "-" }
    return [format %.${digits}f [expr {$x * $scale}]]
}

# One point: every measure, written to build/tspc_robust/point_NAME.txt as a Tcl dict.
# Capture (power, clock-to-Q) and static hold of CELL in FILE at CORNER, into the point dict
proc tsw::capture_hold {rv f cell corner nodes tag} {
    upvar $rv r
    set cap [lindex [tspcb::capture $f $cell $corner 0.125 {} sw_$tag] 0]
    dict set r capture_$corner [expr {[dict get $cap ok] ? "ok" : "FAIL ([dict get $cap errors] bits)"}]
    dict set r p_$corner [expr {[dict exists $cap p_total] ? [dict get $cap p_total] : -1}]
    dict set r tcq_$corner [expr {[dict exists $cap tcq_avg] ? [dict get $cap tcq_avg] : -1}]
    set h [lindex [tspcb::hold $f $cell $corner $nodes {} swh_$tag] 0]
    dict set r hold_$corner [dict get $h worst_mv]
    dict set r hold_${corner}_ok [dict get $h ok]
}

# The 24-device we_tgff_1 (its schematic) on the same capture and hold benches, for reference
proc tsw::reference {} {
    variable root; variable dir
    set f $root/schematics/we_tgff_1.spice
    set r [dict create name we_tgff_1 changes {} note "the 24-device flip-flop, for reference"]
    foreach corner {tt ss100} {
        dict set r robust_$corner -
        dict set r robust_${corner}_made -
        dict set r robust_${corner}_fails {}
        capture_hold r $f we_tgff_1 $corner {q {1 1 0 0}} tgff
    }
    file mkdir $dir
    tr::writefile $dir/point_reference.txt "$r\n"
    puts "tspc-sweep: reference we_tgff_1 capture [dict get $r capture_tt] / [dict get $r capture_ss100], P tt [fmt [dict get $r p_tt] 1e6 3] uW, tcq tt [fmt [dict get $r tcq_tt] 1e12 0] ps"
}

proc tsw::point {name} {
    variable points; variable dir; variable holdnodes
    if {$name eq "reference"} { return [reference] }
    set i [lsearch -exact $points $name]
    if {$i < 0 || $i % 3} { puts stderr "tspc-sweep: unknown point '$name'; known: [lmap {n c w} $points {set n}]"; exit 2 }
    lassign [lrange $points $i [expr {$i + 2}]] - changes note
    set f [variant $name $changes]
    set r [dict create name $name changes $changes note $note]
    foreach {corner slews loads} {tt {0.01e-9 0.2823108e-9 1.5e-9} {0.5e-15 9.0016e-15 162.0583e-15}
                                   ss100 {0.01e-9 0.6299605e-9 5.0e-9} {0.5e-15 13.1603e-15 346.384e-15}} {
        set passed 0; set made 0; set fails {}
        set grid {}
        foreach slew $slews { foreach load $loads { lappend grid $slew $load } }
        foreach {slew load} $grid {
            set rc [expr {$slew / 0.6}]
            set T [expr {max(20e-9, 4 * $rc + 16e-9)}]
            foreach dt [list [expr {$rc + 1.5e-9}] [expr {$T / 2 + $rc + 1.5e-9}]] {
                lassign [tr::run $f $corner $slew $load $dt $T] v
                incr made
                if {$v eq "PASS"} { incr passed } else { lappend fails "[format %.2f [expr {$slew * 1e9}]] ns / [format %.1f [expr {$load * 1e15}]] fF" }
            }
        }
        dict set r robust_$corner $passed
        dict set r robust_${corner}_made $made
        dict set r robust_${corner}_fails $fails
        capture_hold r $f we_tspcff_1 $corner $holdnodes $name
    }
    tr::writefile $dir/point_$name.txt "$r\n"
    puts "tspc-sweep: $name robust tt [dict get $r robust_tt]/[dict get $r robust_tt_made] ss [dict get $r robust_ss100]/[dict get $r robust_ss100_made],\
capture [dict get $r capture_tt] / [dict get $r capture_ss100], P tt [fmt [dict get $r p_tt] 1e6 3] uW,\
tcq tt [fmt [dict get $r tcq_tt] 1e12 0] ps, hold [dict get $r hold_tt] / [dict get $r hold_ss100] mV"
}

proc tsw::report {out} {
    variable points; variable dir
    set rows {}; set missing {}
    foreach {name changes note} $points {
        set f $dir/point_$name.txt
        if {![file exists $f]} { lappend missing $name; continue }
        lappend rows [string trim [tr::readfile $f]]
    }
    set ref $dir/point_reference.txt
    if {![file exists $ref]} { lappend missing reference }
    if {[llength $missing]} { puts stderr "tspc-sweep: no result for [join $missing {, }] (tclsh bench/ff/tspc_robust_sweep.tcl point NAME)"; exit 1 }
    set s "# we_tspcff_1: sizing sweep around the drawn cell\n\n"
    append s "Written by `make tspc-sweep` (bench/ff/tspc_robust_sweep.tcl, schematic netlists, the kit's models).\n"
    append s "Each point is schematics/we_tspcff_1.spice with the devices named changed (w, l in um); 'chosen' is the drawn cell.\n"
    append s "Robust: decks passed of 18 per corner (tspc_robust.tcl: 16 bits each; clock slews 0.01, 0.28, 1.5 ns at tt and\n"
    append s "0.01, 0.63, 5 ns at ss by Q loads 0.5, 9, 162 fF at tt and 0.5, 13, 346 fF at ss; D changing in either clock phase). Capture: the\n"
    append s "8-flip-flop bench at 50 MHz and 12.5% activity (tspc_bench.tcl), tt 25 C 1.8 V and ss 100 C 1.6 V; power per\n"
    append s "flip-flop with its share of the clock buffer; tcq the mean clock-to-Q; PDP = power x tcq. Hold: worst distance\n"
    append s "from the rail (mV) of m, qb, Q (and r where driven) after 1 us in each clock phase and state, tt / ss.\n"
    append s "Kept: every robust deck, capture at both corners, hold within 50 mV.\n\n"
    append s "| point | change | robust tt / ss | capture tt / ss | hold mV tt / ss | P tt uW | tcq tt ps | PDP tt fJ | P ss uW | tcq ss ps | PDP ss fJ | kept |\n"
    append s "|---|---|---|---|---|---|---|---|---|---|---|---|\n"
    set best ""; set bestpdp 1e9
    foreach r [concat $rows [list [string trim [tr::readfile $ref]]]] {
        set ch [dict get $r changes]
        set ch [expr {$ch eq "" ? "-" : [join [lmap {x k v} $ch {string cat "$x $k=$v"}] ", "]}]
        set pdp {}
        foreach c {tt ss100} {
            set p [dict get $r p_$c]; set t [dict get $r tcq_$c]
            lappend pdp [expr {$p > 0 && $t > 0 ? $p * $t : -1}]
        }
        set isref [expr {[dict get $r name] eq "we_tgff_1"}]
        set kept [expr {!$isref && [dict get $r robust_tt] == [dict get $r robust_tt_made] && [dict get $r robust_ss100] == [dict get $r robust_ss100_made]
                        && [dict get $r capture_tt] eq "ok" && [dict get $r capture_ss100] eq "ok"
                        && [dict get $r hold_tt_ok] && [dict get $r hold_ss100_ok]}]
        if {$kept && [lindex $pdp 0] > 0 && [lindex $pdp 0] < $bestpdp} { set bestpdp [lindex $pdp 0]; set best [dict get $r name] }
        set name [dict get $r name]
        set rob [expr {$isref ? "-" : "[dict get $r robust_tt]/[dict get $r robust_tt_made] / [dict get $r robust_ss100]/[dict get $r robust_ss100_made]"}]
        append s "| $name | $ch | $rob | [dict get $r capture_tt] / [dict get $r capture_ss100] |"
        append s " [dict get $r hold_tt] / [dict get $r hold_ss100] | [fmt [dict get $r p_tt] 1e6 3] | [fmt [dict get $r tcq_tt] 1e12 0] | [fmt [lindex $pdp 0] 1e15 3] |"
        append s " [fmt [dict get $r p_ss100] 1e6 3] | [fmt [dict get $r tcq_ss100] 1e12 0] | [fmt [lindex $pdp 1] 1e15 3] | [expr {$isref ? "reference" : ($kept ? "yes" : "no")}] |\n"
    }
    append s "\nFailed robust decks (clock slew / load):\n\n"
    foreach r $rows {
        # each grid point runs with two D timings: count them
        set fl {}
        foreach c {tt ss100} {
            set seen {}
            foreach x [dict get $r robust_${c}_fails] { dict incr seen $x }
            dict for {x n} $seen {
                if {[regexp {([0-9.e+-]+)\s*ns\s*/\s*([0-9.]+)\s*fF} $x -> sl ld]} { set x "[format %.2f $sl] ns / [format %.1f $ld] fF" }
                lappend fl "[string range $c 0 1] $x ([expr {$n == 2 ? "both D timings" : "one D timing"}])"
            }
        }
        if {[llength $fl]} { append s "- [dict get $r name]: [join $fl {; }]\n" }
    }
    append s "\nWhy each point was tried:\n\n"
    foreach {name changes note} $points { append s "- $name: $note\n" }
    append s "\nLowest tt PDP among the kept points: [expr {$best eq "" ? "none kept" : $best}].\n"
    tr::writefile $out $s
    puts -nonewline $s
}

if {[info exists argv0] && [file tail $argv0] eq [file tail [info script]]} {
    lassign $argv what arg
    switch -- $what {
        point  { tsw::point $arg }
        report { tsw::report $arg }
        names  { puts [concat [lmap {n c w} $tsw::points {set n}] reference] }
        default { puts stderr "usage: tclsh bench/ff/tspc_robust_sweep.tcl point NAME | report OUT | names"; exit 2 }
    }
}
