# Flip-flop bench for we_tspcff_1 (and the 24T we_tgff_1 it is compared with).
# Writes plain SPICE decks and runs ngspice in batch, one session per corner and
# deck (the models load once per session; sweep points are alterparam+reset).
#
# What one "capture" deck measures, as in the source paper's bench: one clock
# buffer drives 8 flip-flops; D comes through a 2-inverter buffer; each Q drives
# a minimum inverter.  1.8 V, 50 MHz.  Per flip-flop power = (flip-flop supply +
# clock-buffer supply) / 8, so the clock pin's load is paid for.  The D buffer and
# the Q loads have their own supplies and are not counted.  Q of the first and
# last flip-flop is checked against D bit by bit, once with CLK high (slave
# written) and once with CLK low (slave holding while the master follows new D).
#
# Sourced by tspc_sweep.tcl and tspc_verify.tcl; usable alone:
#   tclsh bench/ff/tspc_bench.tcl capture FILE CELL CORNER ?ACTIVITY?
#   tclsh bench/ff/tspc_bench.tcl hold FILE CELL CORNER

namespace eval tspcb {
    variable here [file dirname [file normalize [info script]]]
    variable root [file normalize $here/../..]
    variable period 20e-9
    variable t0 10e-9       ;# first rising edge
    variable ncyc 64        ;# measured cycles
    variable nwarm 2        ;# cycles before the window (first sets a known state)
    variable nff 8
    variable vdd 1.8
    variable work $root/build/tspcff_sweep/runs   ;# one folder per deck; an identical finished deck is reused
    variable tstep 20p      ;# transient step (sets the largest step); the sweep uses 100p
    variable cload 1f       ;# wire load on each Q besides the minimum inverter
    # corner name -> model deck and temperature; sf/fs decks are made on demand
    variable corners {
        tt {model tt temp 25 vdd 1.8} ss {model ss temp 25 vdd 1.8} ff {model ff temp 25 vdd 1.8}
        sf {model sf temp 25 vdd 1.8} fs {model fs temp 25 vdd 1.8}
        ss100 {model ss temp 100 vdd 1.6}
    }
}

proc tspcb::readfile {f} { set h [open $f]; set s [read $h]; close $h; return $s }
proc tspcb::writefile {f s} { set h [open $f w]; puts -nonewline $h $s; close $h }

# Model deck of a corner: build/models/X.spice, made by tcl/models.tcl if absent.
proc tspcb::modeldeck {model} {
    variable root
    set f $root/build/models/$model.spice
    if {![file exists $f]} { exec tclsh $root/tcl/models.tcl $model $f }
    return $f
}

# Data pattern: N bits starting at 0 with round(N*activity) toggles at positions
# picked by a fixed LCG (reproducible; no Tcl rand state involved).
proc tspcb::pattern {n activity {seed 12345}} {
    set ntog [expr {round($n * $activity)}]
    set pos {}
    set s $seed
    if {$ntog >= $n - 1} {
        for {set i 1} {$i < $n} {incr i} { lappend pos $i }
    } else {
        while {[llength $pos] < $ntog} {
            set s [expr {(1103515245 * $s + 12345) % 2147483648}]
            set p [expr {1 + ($s >> 8) % ($n - 1)}]
            if {$p ni $pos} { lappend pos $p }
        }
    }
    set bits {}
    set b 0
    for {set i 0} {$i < $n} {incr i} {
        if {$i in $pos} { set b [expr {1 - $b}] }
        lappend bits $b
    }
    return $bits
}

# Port list of subcircuit CELL in FILE.
proc tspcb::ports {file cell} {
    set text [string map [list "\n+" " "] [readfile $file]]
    foreach line [split $text \n] {
        set w [regexp -all -inline {\S+} $line]
        if {[string tolower [lindex $w 0]] eq ".subckt" && [lindex $w 1] eq $cell} {
            return [lrange $w 2 end]
        }
    }
    error "no .subckt $cell in $file"
}

# Instance line of CELL with pins mapped by name.
proc tspcb::inst {name file cell map} {
    set nodes {}
    foreach p [ports $file $cell] {
        if {![dict exists $map $p]} { error "$cell pin $p not mapped (have [dict keys $map])" }
        lappend nodes [dict get $map $p]
    }
    return "$name [join $nodes] $cell"
}

# Common deck head: models, supplies, clock and data buffers.
#   ckpwl / dpwl: PWL points {t v ...} of the ideal sources before the buffers
proc tspcb::head {corner ckpwl dpwl nff} {
    variable corners
    set c [dict get $corners $corner]
    set v [dict get $c vdd]
    set s "* ffb deck, corner $corner\n"
    append s ".include [modeldeck [dict get $c model]]\n.temp [dict get $c temp]\n"
    append s ".param vdd=$v\n"
    foreach sup {vff vck vd vl} { append s "V$sup $sup 0 {vdd}\n" }
    # generic buffer inverter (standard-Vt kit devices, not a Weldry cell)
    append s ".subckt binv a y vp w=1\nXP y a vp vp sky130_fd_pr__pfet_01v8 w={2*w} l=0.15\nXN y a 0 0 sky130_fd_pr__nfet_01v8 w={w} l=0.15\n.ends\n"
    append s "Vcks cks 0 pwl([join $ckpwl])\n"
    append s "Vds ds 0 pwl([join $dpwl])\n"
    # clock: source -> inverter -> clock buffer (its supply vck is counted) -> CLK of all flip-flops
    append s "Xck1 cks ckb vd binv w=0.84\nXck2 ckb clk vck binv w=[format %.2f [expr {0.42 * max(2, $nff / 2.0)}]]\n"
    append s "Xd1 ds dsb vd binv w=0.42\nXd2 dsb d vd binv w=0.42\n"
    return $s
}

# Scale a PWL value list by vdd (values are given as 0/1).
proc tspcb::pwl {pts v} {
    set out {}
    foreach {t x} $pts { lappend out [format %.7g $t] [format %.7g [expr {$x * $v}]] }
    return $out
}

# Capture deck.  params: list of dicts {name value ...} (one tran per entry, via
# alterparam); empty for a fixed netlist.  Returns {deck bits edges}.
proc tspcb::capture_deck {file cell corner activity params {include ""}} {
    variable tstep; variable cload
    variable period; variable t0; variable ncyc; variable nwarm; variable nff; variable corners
    set v [dict get $corners $corner vdd]
    set bits [concat {1 0} [pattern $ncyc $activity]]
    set n [llength $bits]
    set tr 100e-12
    # clock: rising edges at t0 + k*period, 50% duty (two inverting buffer stages)
    set ck {0 0}
    for {set k 0} {$k <= $n} {incr k} {
        set te [expr {$t0 + $k * $period}]
        lappend ck $te 0 [expr {$te + $tr}] 1 [expr {$te + $period / 2}] 1 [expr {$te + $period / 2 + $tr}] 0
    }
    # data for edge k changes 6 ns before it (4 ns after the falling edge)
    set dp [list 0 [lindex $bits 0]]
    for {set k 1} {$k < $n} {incr k} {
        set tc [expr {$t0 + $k * $period - 6e-9}]
        lappend dp $tc [lindex $bits [expr {$k - 1}]] [expr {$tc + $tr}] [lindex $bits $k]
    }
    set s [head $corner [pwl $ck $v] [pwl $dp $v] $nff]
    append s $include
    if {$include eq ""} { append s ".include $file\n" }
    append s ".subckt lload a vp\nXP y a vp vp sky130_fd_pr__pfet_01v8_hvt w=0.64 l=0.15\nXN y a 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15\n.ends\n"
    for {set i 1} {$i <= $nff} {incr i} {
        append s "[inst X$i $file $cell [dict create D d CLK clk Q q$i VPWR vff VGND 0 VPB vff VNB 0]]\n"
        append s "XL$i q$i vl lload\nCw$i q$i 0 $cload\n"
    }
    set tend [expr {$t0 + $n * $period}]
    set w0 [expr {$t0 + $nwarm * $period - $period / 2}]
    set w1 [expr {$w0 + $ncyc * $period}]
    append s ".control\nset noaskquit\n"
    set points $params
    if {![llength $points]} { set points [list {}] }
    set i 0
    foreach pt $points {
        foreach {k val} $pt { append s "alterparam $k=$val\n" }
        if {[llength $pt]} { append s "reset\n" }
        append s "tran $tstep [format %.7g $tend]\n"
        append s "meas tran iff avg i(vvff) from=[format %.7g $w0] to=[format %.7g $w1]\n"
        append s "meas tran ick avg i(vvck) from=[format %.7g $w0] to=[format %.7g $w1]\n"
        # clock-to-Q at every Q toggle of flip-flop 1
        set ed {}
        for {set k 1} {$k < $n} {incr k} {
            if {[lindex $bits $k] != [lindex $bits [expr {$k - 1}]]} {
                set te [expr {$t0 + $k * $period}]
                set dir [expr {[lindex $bits $k] ? "rise" : "fall"}]
                append s "meas tran dq$k trig v(clk) val=[expr {$v / 2}] rise=1 td=[format %.7g [expr {$te - 1e-9}]] targ v(q1) val=[expr {$v / 2}] $dir=1 td=[format %.7g [expr {$te - 1e-9}]]\n"
                lappend ed $k
            }
        }
        foreach q {q1 q8} {
            for {set k 0} {$k < $n} {incr k} {
                set te [expr {$t0 + $k * $period}]
                append s "meas tran h${q}_$k find v($q) at=[format %.7g [expr {$te + 9e-9}]]\n"
                append s "meas tran l${q}_$k find v($q) at=[format %.7g [expr {$te + 19e-9}]]\n"
            }
        }
        append s "echo \"@@point $i\"\n"
        append s "print iff ick\n"
        foreach k $ed { append s "print dq$k\n" }
        foreach q {q1 q8} { for {set k 0} {$k < $n} {incr k} { append s "print h${q}_$k l${q}_$k\n" } }
        incr i
    }
    append s "echo \"@@end\"\n.endc\n.end\n"
    return [list $s $bits]
}

# Run a deck in a fresh folder; return ngspice's stdout.
proc tspcb::ngspice {deck tag} {
    variable work; variable root
    set d $work/$tag
    file mkdir $d
    file copy -force [file dirname [modeldeck tt]]/spinit $d/.spiceinit
    writefile $d/deck.cir $deck
    set here [pwd]
    cd $d
    catch {exec ngspice -b deck.cir 2>@1} out
    cd $here
    writefile $d/out.txt $out
    if {![string match *@@end* $out]} { error "ngspice did not finish ($d/out.txt): [string range $out end-400 end]" }
    return $out
}

# Parse a capture run: per point a dict with power (W per flip-flop), delays, errors.
proc tspcb::capture_parse {out bits corner} {
    variable nff; variable corners; variable nwarm
    set v [dict get $corners $corner vdd]
    set res {}
    set parts [split [string map [list "@@point" \x01] $out] \x01]
    foreach part [lrange $parts 1 end] {
        set vals {}
        foreach line [split $part \n] {
            # only `print` lines ("name = value"): meas echoes its result with more spacing
            if {[regexp {^(\w+) = (\S+)\s*$} $line -> k x]} { dict set vals $k $x }
        }
        if {![dict exists $vals iff]} { lappend res [dict create ok 0 err "no result"]; continue }
        set pff [expr {-[dict get $vals iff] * $v / $nff}]
        set pck [expr {-[dict get $vals ick] * $v / $nff}]
        set ds {}; set dr {}; set df {}
        dict for {k x} $vals {
            if {[regexp {^dq(\d+)$} $k -> e]} {
                if {![string is double -strict $x]} { continue }
                lappend ds $x
                if {[lindex $bits $e]} { lappend dr $x } else { lappend df $x }
            }
        }
        set errs 0; set bad {}
        set n [llength $bits]
        foreach q {q1 q8} {
            for {set k $nwarm} {$k < $n} {incr k} {
                set want [lindex $bits $k]
                foreach ph {h l} {
                    set key $ph${q}_$k
                    if {![dict exists $vals $key]} { incr errs; continue }
                    set got [dict get $vals $key]
                    # a bit counts only when Q is within 10% of the rail it should be at
                    set okb [expr {$want ? $got > 0.9 * $v : $got < 0.1 * $v}]
                    if {!$okb} { incr errs; if {[llength $bad] < 4} { lappend bad "$key=$got" } }
                }
            }
        }
        set ntog 0
        for {set k 1} {$k < $n} {incr k} { if {[lindex $bits $k] != [lindex $bits [expr {$k-1}]]} { incr ntog } }
        set avg [expr {[llength $ds] ? [tcl::mathop::+ {*}$ds] / [llength $ds] : -1}]
        set mx [expr {[llength $ds] ? [tcl::mathfunc::max {*}$ds] : -1}]
        lappend res [dict create ok [expr {$errs == 0 && [llength $ds] == $ntog}] errors $errs bad $bad \
            p_total [expr {$pff + $pck}] p_ff $pff p_clk $pck \
            tcq_avg $avg tcq_max $mx \
            tcq_rise [expr {[llength $dr] ? [tcl::mathop::+ {*}$dr] / [llength $dr] : -1}] \
            tcq_fall [expr {[llength $df] ? [tcl::mathop::+ {*}$df] / [llength $df] : -1}] \
            ndelays [llength $ds] ntoggles $ntog]
    }
    return $res
}

proc tspcb::capture {file cell corner activity {params {}} {tag cap}} {
    lassign [capture_deck $file $cell $corner $activity $params] deck bits
    set out [ngspice $deck $tag.$corner]
    return [capture_parse $out $bits $corner]
}

# Static hold: one flip-flop, the clock stopped for 1 us in each phase with each
# state stored, D set to the opposite value meanwhile.  Storage nodes are sampled
# at the end of each 1 us.  nodes: {name expected-in-4-phases} where expected is
# 1/0 per phase (CLK high after capturing 1, CLK low with D=0, CLK high after
# capturing 0, CLK low with D=1); "x" skips a node in a phase.
proc tspcb::hold_deck {file cell corner nodes {params {}}} {
    variable corners
    set v [dict get $corners $corner vdd]
    set tr 100e-12
    set L 1e-6
    # phases: [5n, 5n+L] CLK high (captured 1), then low L, then high (captured 0), then low L
    set e1 5e-9
    set ck [list 0 0 $e1 0 [expr {$e1 + $tr}] 1]
    set t $e1
    set lvl 1
    for {set i 0} {$i < 4} {incr i} {
        set t [expr {$t + $L}]
        set lvl [expr {1 - $lvl}]
        lappend ck $t [expr {1 - $lvl}] [expr {$t + $tr}] $lvl
    }
    # D: 1 for the first edge, 0 from 10 ns (so 0 at the second edge), 1 from 5 ns after it
    set dp [list 0 1 10e-9 1 [expr {10e-9 + $tr}] 0 \
                [expr {$e1 + 2 * $L + 5e-9}] 0 [expr {$e1 + 2 * $L + 5e-9 + $tr}] 1]
    set s [head $corner [pwl $ck $v] [pwl $dp $v] 1]
    append s ".include $file\n"
    append s "[inst X1 $file $cell [dict create D d CLK clk Q q VPWR vff VGND 0 VPB vff VNB 0]]\nCl q 0 2f\n"
    append s ".control\nset noaskquit\n"
    set points $params
    if {![llength $points]} { set points [list {}] }
    set i 0
    foreach pt $points {
        foreach {k val} $pt { append s "alterparam $k=$val\n" }
        if {[llength $pt]} { append s "reset\n" }
        append s "tran 100p [format %.7g [expr {$e1 + 4 * $L + 10e-9}]] 0 2n\n"
        foreach {nd exp} $nodes {
            for {set ph 0} {$ph < 4} {incr ph} {
                set ts [expr {$e1 + ($ph + 1) * $L - 2e-9}]
                append s "meas tran s_${ph}_[string map {. _} $nd] find v($nd) at=[format %.7g $ts]\n"
            }
        }
        append s "echo \"@@point $i\"\n"
        foreach {nd exp} $nodes { for {set ph 0} {$ph < 4} {incr ph} { append s "print s_${ph}_[string map {. _} $nd]\n" } }
        incr i
    }
    append s "echo \"@@end\"\n.endc\n.end\n"
    return $s
}

proc tspcb::hold_parse {out corner nodes} {
    variable corners
    set v [dict get $corners $corner vdd]
    set res {}
    set parts [split [string map [list "@@point" \x01] $out] \x01]
    foreach part [lrange $parts 1 end] {
        set vals {}
        foreach line [split $part \n] {
            # only `print` lines ("name = value"): meas echoes its result with more spacing
            if {[regexp {^(\w+) = (\S+)\s*$} $line -> k x]} { dict set vals $k $x }
        }
        set worst 0.0; set bad {}; set samples {}
        foreach {nd exp} $nodes {
            for {set ph 0} {$ph < 4} {incr ph} {
                set e [lindex $exp $ph]
                if {$e eq "x"} continue
                set key [string tolower s_${ph}_[string map {. _} $nd]]
                if {![dict exists $vals $key]} { lappend bad "$nd/$ph missing"; set worst 9; continue }
                set got [dict get $vals $key]
                set dev [expr {abs($got - $e * $v)}]
                lappend samples $nd/$ph [format %.4f $got]
                if {$dev > $worst} { set worst $dev }
                if {$dev > 0.05} { lappend bad "$nd/$ph=$got" }
            }
        }
        lappend res [dict create ok [expr {![llength $bad]}] worst_mv [format %.2f [expr {$worst * 1000}]] bad $bad samples $samples]
    }
    return $res
}

proc tspcb::hold {file cell corner nodes {params {}} {tag hold}} {
    set out [ngspice [hold_deck $file $cell $corner $nodes $params] $tag.$corner]
    return [hold_parse $out $corner $nodes]
}

# Run decks two at a time (the machine is shared).  jobs: {tag deck ...}.
# Returns a dict tag -> ngspice output.
proc tspcb::run_many {jobs {width 2}} {
    variable work
    set pending $jobs
    set running {}
    set outs {}
    while {[llength $pending] || [dict size $running]} {
        while {[dict size $running] < $width && [llength $pending]} {
            set pending [lassign $pending tag deck]
            set d $work/$tag
            if {[file exists $d/done] && [file exists $d/deck.cir] && [readfile $d/deck.cir] eq $deck
                && [string match *@@end* [readfile $d/out.txt]]} {
                dict set outs $tag [readfile $d/out.txt]
                continue
            }
            file delete -force $d
            file mkdir $d
            file copy -force [file dirname [modeldeck tt]]/spinit $d/.spiceinit
            writefile $d/deck.cir $deck
            exec sh -c "cd '$d' && OMP_NUM_THREADS=1 ngspice -b deck.cir > out.txt 2>&1; touch done" &
            dict set running $tag $d
        }
        after 500
        dict for {tag d} $running {
            if {[file exists $d/done]} {
                set out [readfile $d/out.txt]
                if {![string match *@@end* $out]} { puts stderr "ngspice did not finish: $d/out.txt" }
                dict set outs $tag $out
                dict unset running $tag
            }
        }
    }
    return $outs
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    lassign $argv what file cell corner act
    if {$act eq ""} { set act 0.125 }
    switch -- $what {
        capture { puts [tspcb::capture [file normalize $file] $cell $corner $act] }
        hold    { puts [tspcb::hold [file normalize $file] $cell $corner {X1.m {1 0 0 1}}] }
        default { puts stderr "usage: tclsh tspc_bench.tcl capture|hold FILE CELL CORNER ?ACTIVITY?"; exit 2 }
    }
}
