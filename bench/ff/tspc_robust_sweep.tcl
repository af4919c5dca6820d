# Sizing sweep of the static TSPC we_tspcff_1 (schematic level), the sweep behind
# reports/tspcff_sizing.md.  Each point is the hand-written schematic with some devices
# changed (width W or length L); it is judged on
#   robust: tspc_robust.tcl decks (16 bits, D changing in the CLK-high and CLK-low phase,
#           Q checked before every clock edge) at tt 25 C 1.8 V and ss 100 C 1.6 V, with the
#           kit's dfxtp_1 index corners: fastest clock (0.01 ns) at the smallest and the
#           largest load, slowest clock (1.5 ns tt, 5 ns ss) at the largest load
#   power:  tspc_bench.tcl capture deck (8 flip-flops on one clock buffer, 50 MHz, 12.5%
#           activity, tt 25 C): power per flip-flop and mean clock-to-Q
#   tclsh bench/ff/tspc_robust_sweep.tcl ?-jobs N? ?-out FILE?
source [file join [file dirname [info script]] tspc_robust.tcl]
source [file join [file dirname [info script]] tspc_bench.tcl]

namespace eval tsw {
    variable root $tr::root
    variable schem $root/schematics/we_tspcff_1.spice
    # point name, change list {device key value ...}, note
    variable points {
        chosen    {}                                      "the committed sizes"
        n9_l015   {XN9 l 0.15}                            "m keeper XN9 at minimum length"
        n9_l03    {XN9 l 0.3}                             "XN9 L 0.3"
        n9_l10    {XN9 l 1.0}                             "XN9 L 1.0"
        n58_042   {XN5 w 0.42 XN8 w 0.42}                 "qb pull-down stack at 0.42"
        p6_042    {XP6 w 0.42}                            "qb pull-up at 0.42"
        out_small {XP8 w 0.64 XN7 w 0.42}                 "output inverter 0.64/0.42"
        p4_064    {XP4 w 0.64}                            "m precharge 0.64"
        p5_064    {XP5 w 0.64}                            "m keeper pull-up 0.64"
    }
}

# the schematic with device parameters changed
proc tsw::variant {name changes} {
    variable schem; variable root
    set out ""
    foreach line [split [tr::readfile $schem] \n] {
        set w [regexp -all -inline {\S+} $line]
        set dev [lindex $w 0]
        foreach {d k v} $changes {
            if {$d eq $dev} { regsub "\\m$k=\\S+" $line "$k=$v" line }
        }
        append out $line \n
    }
    set f $root/build/tspc_robust/sweep_$name.spice
    file mkdir [file dirname $f]
    tr::writefile $f $out
    return $f
}

proc tsw::main {argv} {
    variable points; variable root
    set opts [dict create -out $root/build/tspc_robust/sweep.md]
    foreach {k v} $argv { dict set opts $k $v }
    set rows {}
    foreach {name changes note} $points {
        set f [variant $name $changes]
        set cells {}
        foreach {corner fast slow lmin lmax} {tt 0.01e-9 1.5e-9 0.5e-15 162.06e-15 ss100 0.01e-9 5.0e-9 0.5e-15 346.38e-15} {
            foreach {slew load} [list $fast $lmin $fast $lmax $slow $lmax] {
                set rc [expr {$slew / 0.6}]
                set T [expr {max(20e-9, 4 * $rc + 16e-9)}]
                set ok 1
                foreach dt [list [expr {$rc + 1.5e-9}] [expr {$T / 2 + $rc + 1.5e-9}]] {
                    lassign [tr::run $f $corner $slew $load $dt $T] v
                    if {$v ne "PASS"} { set ok 0 }
                }
                lappend cells [expr {$ok ? "ok" : "FAIL"}]
            }
        }
        set cap [lindex [tspcb::capture $f we_tspcff_1 tt 0.125 {} sw_$name] 0]
        set p [expr {[dict exists $cap p_total] ? [format %.3f [expr {[dict get $cap p_total] * 1e6}]] : "-"}]
        set t [expr {[dict exists $cap tcq_avg] && [dict get $cap tcq_avg] > 0 ? [format %.0f [expr {[dict get $cap tcq_avg] * 1e12}]] : "-"}]
        set c [expr {[dict get $cap ok] ? "ok" : "FAIL"}]
        lappend rows [list $name $changes $note {*}$cells $c $p $t]
        puts "sweep: $name [join $cells { }] capture $c P $p uW tcq $t ps"
    }
    set s "| point | change | tt fast/min | tt fast/max | tt slow/max | ss fast/min | ss fast/max | ss slow/max | tt capture (8 FF) | P tt uW | tcq tt ps |\n"
    append s "|---|---|---|---|---|---|---|---|---|---|---|\n"
    foreach r $rows {
        lassign $r name changes note a b c d e f cap p t
        set ch [expr {$changes eq "" ? "-" : [join [lmap {x k v} $changes {string cat "$x $k=$v"}] ", "]}]
        append s "| $name | $ch | $a | $b | $c | $d | $e | $f | $cap | $p | $t |\n"
    }
    tr::writefile [dict get $opts -out] $s
    puts $s
}

if {[info exists argv0] && [file tail $argv0] eq [file tail [info script]]} { tsw::main $argv }
