# Flip-flop comparison bench: we_tspcff_1, we_tgff_1 and the kit's sky130_fd_sc_hd__dfxtp_1
# on the same bench with the same models.  Weldry cells are simulated from their
# extracted netlists with parasitics (build/CELL/CELL.pex.spice, from `make cell`);
# the kit cell from its own netlist (no parasitics, a reference only).
#   tclsh bench/ff/ffbench.tcl ?-corners {tt ss}? ?-cells {...}? ?-out reports/ff_compare.md?
#
# Bench (one ngspice session per cell and corner; every analysis rewrites the PWL
# sources with `alter`): CLK and D come from ideal 50 ps edges through kit buf_1
# drivers; Q drives a kit inv_1.  Power counted for a flip-flop = its own supply
# (VPWR+VPB) + what its CLK and D pins cost their drivers, measured as the difference
# between the loaded driver and an identical unloaded twin on the same input.
#   clk-Q      CLK pin 50% to Q 50%, rising and falling Q, 5 ns of setup
#   setup/hold smallest D-to-CLK (setup) and CLK-to-D (hold) pin separations at which
#              Q still takes the right value with clk-Q at most 10% above nominal
#   power      50 MHz, 32 measured cycles after 2 warm-up cycles; activity = share of
#              cycles in which D changes (0%: D held, mean of D=0 and D=1)
#   leakage    supply current x VDD in each static state (D, CLK, Q), after 50 us,
#              with gmin 1e-15 (the default 1e-12 S adds ~1.8 pA per reverse junction)
source [file join [file dirname [info script]] ffbench_spice.tcl]

namespace eval ffb {
    variable here [file dirname [file normalize [info script]]]
    variable root [file normalize $here/../..]
    variable vdd 1.8
    variable temp 25
    variable T 20e-9
    variable edge 50e-12
    variable ncyc 32
    variable nwarm 2
    variable kitcell sky130_fd_sc_hd__dfxtp_1
    # the @schematic columns are context: the kit netlist has no parasitics either
    variable cells [list we_tspcff_1 we_tgff_1 sky130_fd_sc_hd__dfxtp_1 we_tspcff_1@schematic we_tgff_1@schematic]
}

proc ffb::die {msg} { puts stderr "ffbench: $msg"; exit 1 }
proc ffb::ps {x} { format %.0f [expr {$x * 1e12}] }
proc ffb::uw {x} { format %.2f [expr {$x * 1e6}] }
proc ffb::pw {x} { format %.1f [expr {$x * 1e12}] }

# ---------------------------------------------------------------- waveforms
# PWL points from an initial level and a list of {time level} changes (ideal edges).
proc ffb::pwl {v0 changes tend} {
    variable edge
    variable vdd
    set pts [list 0 [expr {$v0 * $vdd}]]
    set cur $v0
    foreach c [lsort -real -index 0 $changes] {
        lassign $c t v
        if {$v == $cur} continue
        lappend pts $t [expr {$cur * $vdd}] [expr {$t + $edge}] [expr {$v * $vdd}]
        set cur $v
    }
    lappend pts $tend [expr {$cur * $vdd}]
    return $pts
}
# Clock with rising edges at t0 + k*T (k = 0..n-1), 50% duty.
proc ffb::clock {t0 n} {
    variable T
    set ch {}
    for {set k 0} {$k < $n} {incr k} {
        lappend ch [list [expr {$t0 + $k * $T}] 1] [list [expr {$t0 + ($k + 0.5) * $T}] 0]
    }
    return $ch
}

# ---------------------------------------------------------------- netlists
# CELL@schematic: the hand-written schematic of CELL (no parasitics), for context.
proc ffb::netlist {cell work} {
    variable root
    variable kitcell
    if {[string match *@schematic $cell]} {
        set f $root/schematics/[base $cell].spice
        return [expr {[file exists $f] ? $f : ""}]
    }
    if {$cell eq $kitcell} {
        set f $work/$cell.spice
        ffs::writefile $f [ffs::subckt_text [kitspice] $cell]
        return $f
    }
    set f $root/build/$cell/$cell.pex.spice
    if {![file exists $f]} { return "" }
    return $f
}
proc ffb::base {cell} { lindex [split $cell @] 0 }
proc ffb::label {cell} {
    variable kitcell
    if {$cell eq $kitcell} { return "dfxtp_1 (kit netlist)" }
    if {[string match *@schematic $cell]} { return "[base $cell] (schematic)" }
    return $cell
}
proc ffb::kitspice {} {
    if {![info exists ::env(PDK_ROOT)]} { die "PDK_ROOT is not set" }
    return $::env(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
}
proc ffb::kitlib {work} {
    set f $work/kit_bench_cells.spice
    set t "* kit cells used as bench drivers and load\n"
    foreach c {sky130_fd_sc_hd__buf_1 sky130_fd_sc_hd__inv_1} { append t [ffs::subckt_text [kitspice] $c] }
    ffs::writefile $f $t
    return $f
}
proc ffb::count {cell} {
    variable root
    variable kitcell
    if {[info commands ::we::count_devices] eq ""} {
        namespace eval ::we {}
        namespace eval :: [list source $root/tcl/util.tcl]
    }
    set b [base $cell]
    if {$cell eq $kitcell} {
        set f [kitspice]
    } elseif {[string match *@schematic $cell]} {
        set f $root/schematics/$b.spice
    } else {
        set f $root/build/$b/$b.spice
    }
    set c [we::count_devices $f $b CLK]
    return "[dict get $c total] / [dict get $c clocked]"
}

# ---------------------------------------------------------------- measurements
# One probe of the capture at the second edge (t2 = 25 ns) of a 5 ns-first-edge clock.
# Q is preset to !B at the first edge; D changes to B at DSET and (for hold) back to !B
# at DBACK.  Returns {tclk tq qend td}: CLK pin crossing, Q crossing, Q at t2+9 ns and
# the D pin crossing nearest the tested edge (missing values as "").
proc ffb::probe {b dset dback which} {
    variable vdd
    set t1 5e-9
    set t2 25e-9
    set a [expr {!$b}]
    set d [list [list $dset $b]]
    if {$dback ne ""} { lappend d [list $dback $a] }
    ffs::set_pwl vclkin [pwl 0 [clock $t1 2] 40e-9]
    ffs::set_pwl vdin [pwl $a $d 40e-9]
    set h [expr {$vdd / 2}]
    set tdD [expr {($which eq "setup" ? $dset : $dback) - 0.3e-9}]
    set r [ffs::tran 10p 36n 10p [list \
        [list tclk when v(clk)=$h rise=2] \
        [list tq when v(q)=$h cross=1 td=[expr {$t2 - 0.2e-9}]] \
        [list qend find v(q) at=[expr {$t2 + 9e-9}]] \
        [list tdp when v(d)=$h cross=1 td=$tdD]]]
    set out {}
    foreach k {tclk tq qend tdp} { lappend out [expr {[dict exists $r $k] ? [dict get $r $k] : ""}] }
    return $out
}
proc ffb::passes {b res nom} {
    variable vdd
    lassign $res tclk tq qend
    if {$tclk eq "" || $tq eq "" || $qend eq ""} { return 0 }
    if {$b ? $qend < 0.9 * $vdd : $qend > 0.1 * $vdd} { return 0 }
    return [expr {$tq - $tclk <= 1.1 * $nom}]
}
# Nominal clk-Q for capturing B (5 ns setup, D held 10 ns after the edge).
proc ffb::nominal {b} {
    lassign [probe $b 20e-9 35e-9 setup] tclk tq qend
    if {$tq eq "" || $tclk eq ""} { error "no Q transition with 5 ns setup (b=$b)" }
    return [expr {$tq - $tclk}]
}
# One probe with the D edge X on the safe side of the tested edge (t2 = 25 ns):
# X before t2 for setup, X after t2 for hold.
proc ffb::probe_at {b which x} {
    if {$which eq "setup"} { return [probe $b [expr {25e-9 - $x}] 35e-9 setup] }
    return [probe $b 12e-9 [expr {25e-9 + $x}] hold]
}
# Bisection on X; returns the D-to-CLK (setup) or CLK-to-D (hold) pin separation at
# the passing bound, or "" when even the safe end fails.
proc ffb::boundary {b which nom} {
    set lo -0.6e-9
    set hi 1.2e-9
    set rhi [probe_at $b $which $hi]
    if {![passes $b $rhi $nom]} { return "" }
    set rlo [probe_at $b $which $lo]
    if {[passes $b $rlo $nom]} {
        set rhi $rlo
    } else {
        while {$hi - $lo > 2e-12} {
            set mid [expr {($lo + $hi) / 2}]
            set r [probe_at $b $which $mid]
            if {[passes $b $r $nom]} { set hi $mid; set rhi $r } else { set lo $mid }
        }
    }
    lassign $rhi tclk tq qend tdp
    if {$tdp eq ""} { return "" }
    return [expr {$which eq "setup" ? $tclk - $tdp : $tdp - $tclk}]
}

# Average power over the window for a D pattern (list of per-cycle values).
proc ffb::power {bits} {
    variable T
    variable vdd
    variable ncyc
    variable nwarm
    set t0 5e-9
    set n [expr {$nwarm + $ncyc + 1}]
    set dch {}
    # D for edge k is set 5 ns after edge k-1 (CLK high: both flip-flop types are
    # then insensitive to D)
    for {set k 1} {$k < [llength $bits]} {incr k} {
        lappend dch [list [expr {$t0 + ($k - 1) * $T + 5e-9}] [lindex $bits $k]]
    }
    set tend [expr {$t0 + $n * $T}]
    ffs::set_pwl vclkin [pwl 0 [clock $t0 $n] $tend]
    ffs::set_pwl vdin [pwl [lindex $bits 0] $dch $tend]
    set from [expr {$t0 + $nwarm * $T}]
    set to [expr {$from + $ncyc * $T}]
    set m {}
    foreach s {vdut vcl vcu vdl vdu} { lappend m [list i$s avg i(v$s) from=$from to=$to] }
    set r [ffs::tran 20p $tend 50p $m]
    foreach s {vdut vcl vcu vdl vdu} {
        if {![dict exists $r i$s]} { error "power: no average current of $s" }
        set i($s) [expr {-[dict get $r i$s]}]
    }
    set own [expr {$vdd * $i(vdut)}]
    set pins [expr {$vdd * ($i(vcl) - $i(vcu) + $i(vdl) - $i(vdu))}]
    return [list [expr {$own + $pins}] $own]
}
# D bits for ncyc+nwarm+1 edges with round(ncyc*act) changes spread evenly in the window.
proc ffb::bits {act d0} {
    variable ncyc
    variable nwarm
    set nch [expr {round($ncyc * $act)}]
    set b {}
    set v $d0
    for {set k 0} {$k <= $nwarm + $ncyc} {incr k} {
        set w [expr {$k - $nwarm}]
        if {$w >= 1 && $nch > 0 && ($w - 1) % ($ncyc / $nch) == 0} { set v [expr {!$v}] }
        lappend b $v
    }
    return $b
}

# Leakage power in state (D, CLK, Q): Q set by an edge at 5 ns, then CLK and D moved
# to their final levels.  Stack nodes settle through leakage alone (time constants of
# microseconds), so the state is held 50 us and the current averaged over the last 5 us
# (20 us and 200 us agreed to 0.1 pW on we_tgff_1; 150 ns was off by up to 300 pW).
proc ffb::leakage {d c q} {
    variable vdd
    set tend 50e-6
    set ch [list [list 5e-9 1]]
    if {!$c} { lappend ch [list 10e-9 0] }
    ffs::set_pwl vclkin [pwl 0 $ch $tend]
    ffs::set_pwl vdin [pwl $q [list [list 15e-9 $d]] $tend]
    set r [ffs::tran 1n $tend 500n [list [list il avg i(vvdut) from=45u to=50u] [list qend find v(q) at=50u]]]
    if {![dict exists $r il] || ![dict exists $r qend]} { error "leakage: no result for D=$d CLK=$c Q=$q" }
    if {$q ? [dict get $r qend] < 0.9 * $vdd : [dict get $r qend] > 0.1 * $vdd} {
        error "leakage: state D=$d CLK=$c Q=$q not reached (Q=[dict get $r qend])"
    }
    return [expr {-$vdd * [dict get $r il]}]
}

# ---------------------------------------------------------------- one cell, one corner
proc ffb::run {cell corner} {
    variable root
    variable vdd
    variable temp
    set work $root/build/ffbench/[string map {@ _} $cell]_$corner
    file delete -force $work
    file mkdir $work
    set net [netlist $cell $work]
    if {$net eq ""} { return "" }
    set models $root/build/models/$corner.spice
    if {![file exists $models]} { die "no $models: run `make models`" }
    file copy -force $root/build/models/spinit $work/.spiceinit
    set deck [ffs::write_deck $work [base $cell] $net [kitlib $work] $models $temp $vdd]
    ffs::start $deck
    set res [dict create]
    if {[catch {
        foreach b {1 0} {
            set nom [nominal $b]
            dict set res tcq$b $nom
            dict set res setup$b [boundary $b setup $nom]
            dict set res hold$b [boundary $b hold $nom]
        }
        set p0 [power [bits 0 0]]
        set p1 [power [bits 0 1]]
        dict set res p0 [expr {([lindex $p0 0] + [lindex $p1 0]) / 2}]
        dict set res p0own [expr {([lindex $p0 1] + [lindex $p1 1]) / 2}]
        foreach act {0.125 1.0} {
            lassign [power [bits $act 0]] tot own
            dict set res p$act $tot
            dict set res p${act}own $own
        }
        # ngspice's default gmin (1e-12 S across every junction) alone draws ~1.8 pA per
        # junction at 1.8 V (61 pW in state 000 of we_tgff_1 against 18 pW at 1e-15; 1e-18 agrees)
        ffs::cmd "option gmin=1e-15"
        foreach d {0 1} { foreach c {0 1} { foreach q {0 1} {
            dict set res leak$d$c$q [leakage $d $c $q]
        } } }
    } msg]} {
        ffs::stop
        die "$cell $corner: $msg (log: [file rootname $deck].log)"
    }
    ffs::stop
    return $res
}

# ---------------------------------------------------------------- report
proc ffb::report {out corners cellsin results cmdline} {
    variable kitcell
    set cells {}
    foreach c $cellsin { if {[dict exists $results $c]} { lappend cells $c } }
    set hdr "| |"
    set sep "|---|"
    foreach c $cells {
        append hdr " [label $c] |"
        append sep "---|"
    }
    set t "# Flip-flop comparison\n\n"
    append t "Command: `$cmdline`\n\n"
    append t "Same bench and models for every cell: CLK and D through kit buf_1 drivers, Q into a kit inv_1, "
    append t "1.8 V, 25 C, 50 MHz; tt and ss model corners.  Weldry cells: extracted netlists with parasitics "
    append t "(`build/CELL/CELL.pex.spice`); dfxtp_1: the kit's netlist, no parasitics (reference only).  "
    append t "Power = own supply + cost of driving its CLK and D pins; leakage = supply current x VDD after 50 us, "
    append t "with ngspice gmin 1e-15 (the default 1e-12 S added about 44 pW per cell here).  "
    append t "Setup/hold: pin separation at 10% clk-Q push-out, worst of rising and falling D.  "
    append t "The (schematic) columns run the hand-written netlists, which like the kit's carry no wiring "
    append t "or junction capacitance: they separate circuit from layout.  Definitions: `bench/ff/ffbench.tcl`.\n\n"
    set missing {}
    foreach c $cellsin { if {![dict exists $results $c]} { lappend missing $c } }
    if {[llength $missing]} { append t "Not measured (no netlist yet): [join [lmap c $missing {label $c}] {, }]\n\n" }
    append t "$hdr\n$sep\n"
    set row "| devices / clocked |"
    foreach c $cells { append row " [dict get $results $c count] |" }
    append t "$row\n"
    foreach corner $corners {
        set rows {
            {"clk-Q rise / fall (ps)" {[ps [dict get $r tcq1]] / [ps [dict get $r tcq0]]}}
            {"setup (ps)" {[worst [dict get $r setup1] [dict get $r setup0]]}}
            {"hold (ps)" {[worst [dict get $r hold1] [dict get $r hold0]]}}
            {"clock power, 0% activity (uW)" {[uw [dict get $r p0]]}}
            {"power, 12.5% activity (uW)" {[uw [dict get $r p0.125]]}}
            {"power, 100% activity (uW)" {[uw [dict get $r p1.0]]}}
            {"leakage min / mean / max (pW)" {[leakstats $r]}}
        }
        foreach rr $rows {
            lassign $rr name expr
            set row "| $corner $name |"
            foreach c $cells {
                set r [dict get $results $c $corner]
                append row " [subst $expr] |"
            }
            append t "$row\n"
        }
    }
    append t "\nLeakage per state (pW), columns D CLK Q:\n\n"
    set hdr "| corner | cell |"
    set sep "|---|---|"
    foreach d {0 1} { foreach c {0 1} { foreach q {0 1} { append hdr " $d$c$q |"; append sep "---|" } } }
    append t "$hdr\n$sep\n"
    foreach corner $corners {
        foreach c $cells {
            set r [dict get $results $c $corner]
            set row "| $corner | [label $c] |"
            foreach d {0 1} { foreach k {0 1} { foreach q {0 1} { append row " [pw [dict get $r leak$d$k$q]] |" } } }
            append t "$row\n"
        }
    }
    append t "\nOwn-supply share of the power (uW, without pin-driving cost), 0% / 12.5% / 100%:\n\n"
    foreach corner $corners {
        foreach c $cells {
            set r [dict get $results $c $corner]
            append t "- $corner [label $c]: [uw [dict get $r p0own]] / [uw [dict get $r p0.125own]] / [uw [dict get $r p1.0own]]\n"
        }
    }
    ffs::writefile $out $t
}
proc ffb::worst {a b} {
    if {$a eq "" || $b eq ""} { return "n/a" }
    return [ps [expr {max($a, $b)}]]
}
proc ffb::leakstats {r} {
    set v {}
    foreach d {0 1} { foreach c {0 1} { foreach q {0 1} { lappend v [dict get $r leak$d$c$q] } } }
    set s 0
    foreach x $v { set s [expr {$s + $x}] }
    return "[pw [tcl::mathfunc::min {*}$v]] / [pw [expr {$s / [llength $v]}]] / [pw [tcl::mathfunc::max {*}$v]]"
}

# ---------------------------------------------------------------- main
proc ffb::main {argv} {
    variable root
    variable cells
    # -cache DIR: results of one cell and corner kept as DIR/CELL.CORNER.dict and read
    # back when present (several processes can then share the work; the last assembles)
    set opts [dict create -corners {tt ss} -cells $cells -out $root/reports/ff_compare.md -cache ""]
    foreach {k v} $argv {
        if {![dict exists $opts $k]} { die "unknown option $k (use -corners -cells -out -cache)" }
        dict set opts $k $v
    }
    set results [dict create]
    foreach cell [dict get $opts -cells] {
        foreach corner [dict get $opts -corners] {
            puts "ffbench: $cell $corner"
            set cf [expr {[dict get $opts -cache] ne "" ? "[dict get $opts -cache]/$cell.$corner.dict" : ""}]
            if {$cf ne "" && [file exists $cf]} {
                set h [open $cf]; set r [read $h]; close $h
            } else {
                set r [run $cell $corner]
                if {$cf ne "" && $r ne ""} { file mkdir [file dirname $cf]; set h [open $cf w]; puts -nonewline $h $r; close $h }
            }
            if {$r eq ""} { puts "ffbench: $cell: no netlist, skipped"; break }
            dict set results $cell $corner $r
        }
        if {[dict exists $results $cell]} { dict set results $cell count [count $cell] }
    }
    set cmd "make ffbench"
    if {[info exists ::env(FFBENCH_CMD)]} { set cmd $::env(FFBENCH_CMD) }
    report [dict get $opts -out] [dict get $opts -corners] [dict get $opts -cells] $results $cmd
    puts "ffbench: wrote [dict get $opts -out]"
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    ffb::main $argv
}
