# The proofs of an array built by we::array (tclsh), on DIR/TOP.pex.spice (extracted
# with parasitics):
#   tclsh tcl/array_check.tcl walk DIR        ngspice transient at tt that walks several
#       addresses: at each, the selected DUT is driven through input vectors (a gate: to
#       output 1, 0, 1; a flip-flop: clocks a 1 then a 0 in); after every step SENSE and
#       the selected DUT's output must be the cell's function and every other DUT's
#       output unchanged from the start.  -> DIR/walk.txt; exit 1 on any failure.
#   tclsh tcl/array_check.tcl leak DIR LEAKFILE   DC operating points at tt (gmin and
#       abstol 1e-18, as make leak) of the selected DUT in every input state, the
#       current read on VPWR_DUT, on DIR/TOP.c.spice (the same extraction without the
#       parasitic resistors, which at DC carry pA and only cost ngspice precision).  The array must hold one cell type: with all N DUTs at
#       rest I0 = N x L(0), so one DUT in state X reads R(X) = I(X) - (N-1)/N x I0.
#       Compared with I_VPWR + I_VPB of LEAKFILE (make leak's build/leak/CELL.txt, tt)
#       within 10%.  -> DIR/leak.txt; exit 1 when any state is outside.
#   tclsh tcl/array_check.tcl probe DIR ?STEPS?   the walk's first STEPS steps (2) only:
#       ngspice time, the whole walk extrapolated -> DIR/walk_probe.txt (used on the 8x8
#       array, whose full walk is too slow for CI; the walk runs on a sub-array).
#   tclsh tcl/array_check.tcl report OUT.md ARRAYDIR WALKDIR LEAKDIR SECONDS ?DIR...?   the report
#       (further array folders as extra tables).
set here [file dirname [file normalize [info script]]]
namespace eval we { variable root [file dirname $here] }
source $here/cells.tcl
source $here/util.tcl
set TOL 0.10
set VDD 1.8

proc die {msg {code 2}} { puts stderr "array_check: $msg"; exit $code }

proc load_dir {dir} {
    if {![file exists $dir/plan.tcl]} { die "no $dir/plan.tcl (run: make array)" }
    set plan [we::readfile $dir/plan.tcl]
    set top [dict get $plan top]
    set pex $dir/$top.pex.spice
    if {![file exists $pex]} { die "no $pex" }
    set mdeck $we::root/build/models/tt.spice
    if {![file exists $mdeck]} { die "no $mdeck (run: make models)" }
    return [list $plan $pex $mdeck]
}

# Ports of the top subckt in order.
proc top_ports {pex top} {
    foreach line [split [string map [list "\n+" " "] [we::readfile $pex]] \n] {
        set w [regexp -all -inline {\S+} $line]
        if {[string tolower [lindex $w 0]] eq ".subckt" && [lindex $w 1] eq $top} { return [lrange $w 2 end] }
    }
    die "$pex has no .subckt $top"
}

# The cell's output for input values VALS (dict pin -> 0/1), from its Verilog function.
proc cellfunc {cell vals} {
    set e [we::cellinfo $cell func]
    dict for {p v} $vals { set e [regsub -all "\\m$p\\M" $e $v] }
    set e [string map {~ !} $e]
    return [expr "($e) ? 1 : 0"]
}

# Deck header: models, the array, supplies; the address and data pins as PWL sources.
# SHIFT (V) is added to every supply: the leakage reading solves with the supplies at 0 V
# and VGND at -Vdd (SHIFT -Vdd); its address and data sources add SHIFT themselves.
proc deck_head {plan pex mdeck title {shift 0}} {
    set top [dict get $plan top]
    set d "* $title\n.include $mdeck\n.include $pex\n.temp 25\n.option method=gear klu\n"
    append d "Vvpwr vpwr 0 [expr {$::VDD + $shift}]\nVvdut vpwr_dut 0 [expr {$::VDD + $shift}]\nVvgnd vgnd 0 [expr {0.0 + $shift}]\n"
    set nodes {}
    foreach p [top_ports $pex $top] { lappend nodes [string tolower $p] }
    append d "Xa [join $nodes] $top\n"
    return $d
}

# Address a site: the RA/CA values.
proc addr_vals {r c} {
    set v {}
    foreach b {0 1 2} { dict set v RA$b [expr {($r >> $b) & 1}]; dict set v CA$b [expr {($c >> $b) & 1}] }
    return $v
}

# Walk addresses: corners, two inside, and the first site of each flip-flop type.
proc walk_sites {plan} {
    set nr [dict get $plan rows]; set nc [dict get $plan cols]
    set s [list [list 0 0] [list [expr {$nr - 1}] [expr {$nc - 1}]] \
               [list [expr {$nr / 2}] [expr {(3 * $nc) / 4}]] [list [expr {(3 * $nr) / 4}] [expr {$nc / 4}]]]
    set seen {}
    dict for {rc site} [dict get $plan sites] {
        set cell [dict get $site cell]
        if {[we::cellinfo $cell kind] eq "seq" && ![dict exists $seen $cell]} {
            dict set seen $cell 1
            lappend s [split $rc ,]
        }
    }
    set out {}
    foreach x $s { if {$x ni $out} { lappend out $x } }
    return $out
}

# The steps at one site: {DIN values, expected output or "" when not defined}.
proc site_steps {cell k} {
    set ins [we::cellinfo $cell in]
    set zero {}
    for {set i 0} {$i < $k} {incr i} { dict set zero DIN$i 0 }
    if {[we::cellinfo $cell kind] eq "seq"} {
        # D = the first input, CLK = the second (the array's DIN order)
        set d DIN[lsearch -exact $ins D]; set ck DIN[lsearch -exact $ins CLK]
        set s {}
        lappend s [list [dict replace $zero $d 1] ""]
        lappend s [list [dict replace $zero $d 1 $ck 1] 1]
        lappend s [list [dict replace $zero $d 1] 1]
        lappend s [list $zero 1]
        lappend s [list [dict replace $zero $ck 1] 0]
        lappend s [list $zero 0]
        return $s
    }
    # to 0, to 1 (by a state other than all-zero where the function has one), to 0, rest
    set hi ""; set lo ""
    foreach st [states $ins] {
        set o [cellfunc $cell $st]
        set z [expr {[lsearch [dict values $st] 1] < 0}]
        if {$o && ($hi eq "" || [dict get $hi z])} { set hi [dict create z $z st $st] }
        if {!$o && $lo eq ""} { set lo $st }
    }
    set hi [dict get $hi st]
    set s {}
    foreach st [list $lo $hi $lo] {
        set v $zero
        set i 0
        foreach p $ins { dict set v DIN$i [dict get $st $p]; incr i }
        lappend s [list $v [cellfunc $cell $st]]
    }
    lappend s [list $zero [rest_out $cell]]
    return $s
}
# a gate's output with every input 0 ("" for a flip-flop: its stored state)
proc rest_out {cell} {
    if {[we::cellinfo $cell kind] ne "comb"} { return "" }
    set z {}
    foreach p [we::cellinfo $cell in] { dict set z $p 0 }
    return [cellfunc $cell $z]
}
proc states {pins} {
    set n [llength $pins]
    set out {}
    for {set k 0} {$k < (1 << $n)} {incr k} {
        set d {}
        for {set i 0} {$i < $n} {incr i} { dict set d [lindex $pins $i] [expr {($k >> ($n - 1 - $i)) & 1}] }
        lappend out $d
    }
    return $out
}
proc whenstr {vals} {
    set w {}
    dict for {p v} $vals { lappend w [expr {$v ? $p : "!$p"}] }
    return [join $w &]
}

proc run_ngspice {dir deck log} {
    file copy -force $we::root/build/models/spinit $dir/.spiceinit
    set here [pwd]
    cd $dir
    set t0 [clock milliseconds]
    set st [catch {exec ngspice -b $deck >& $log}]
    cd $here
    return [expr {[clock milliseconds] - $t0}]
}

# ------------------------------------------------------------------ walk
proc walk {dir {probe 0}} {
    lassign [load_dir $dir] plan pex mdeck
    set k [dict get $plan ninputs]
    set sites [dict get $plan sites]
    set T 10e-9; set edge 0.2e-9
    # the schedule: per address, one step with DIN 0 (address settles), then its steps
    set sched {}
    foreach rc [walk_sites $plan] {
        lassign $rc r c
        set cell [dict get $sites $r,$c cell]
        set a [addr_vals $r $c]
        set zero {}
        for {set i 0} {$i < $k} {incr i} { dict set zero DIN$i 0 }
        lappend sched [list $r $c $cell [dict merge $a $zero] [rest_out $cell] addr]
        foreach st [site_steps $cell $k] {
            lassign $st v exp
            lappend sched [list $r $c $cell [dict merge $a $v] $exp step]
        }
    }
    set nfull [llength $sched]
    if {$probe > 0} { set sched [lrange $sched 0 [expr {$probe - 1}]] }
    set n [llength $sched]
    set tstop [expr {$n * $T}]
    set d [deck_head $plan $pex $mdeck "array address walk: [llength [walk_sites $plan]] sites"]
    set pins [concat {RA0 RA1 RA2 CA0 CA1 CA2} [lmap i [lseq_n $k] {string cat DIN $i}]]
    foreach p $pins {
        set pw "0 0"
        set prev 0
        set i 0
        foreach s $sched {
            set v [dict get [lindex $s 3] $p]
            set t [expr {$i * $T}]
            if {$v != $prev} {
                append pw " [format %.4g $t] [expr {$prev * $::VDD}] [format %.4g [expr {$t + $edge}]] [expr {$v * $::VDD}]"
                set prev $v
            }
            incr i
        }
        append d "V[string tolower $p] [string tolower $p] 0 pwl($pw)\n"
    }
    set probes [list v(sense)]
    dict for {rc site} $sites { lappend probes "v(xa.[dict get $site out])" }
    append d ".control\nset wr_singlescale\nset wr_vecnames\noption numdgt=6\n"
    # time-step ceiling a quarter of the input edge: with 0.5 ns, ngspice stepped across a
    # we_tspcff_1's clock edge (0.6 V to 1.5 V in one 0.28 ns step) and resolved the race
    # between its nodes m and r the wrong way (a 0 not captured); 20 ps and 50 ps both capture
    append d "tran 0.01n [format %.4g $tstop] 0 [format %.4g [expr {$edge / 4}]] uic\n"
    # sample at the end of every step
    set i 0
    set mt {}
    foreach s $sched { lappend mt [expr {($i + 1) * $T - 0.5e-9}]; incr i }
    append d "wrdata $dir/walk.data [join $probes]\nquit\n.endc\n.end\n"
    we::writefile $dir/walk.sp $d
    file delete -force $dir/walk.data
    set ms [run_ngspice $dir $dir/walk.sp $dir/walk.log]
    if {![file exists $dir/walk.data]} { die "ngspice wrote no walk.data; see $dir/walk.log" 1 }
    if {$probe > 0} {
        # a timing probe: the first PROBE steps only, the whole walk extrapolated
        set txt "# walk timing probe on [file tail $pex]: the first $n of $nfull steps ([expr {$n * $T * 1e9}] ns of [expr {$nfull * $T * 1e9}] ns)\n"
        append txt "probe_steps $n\nfull_steps $nfull\nprobe_ngspice_ms $ms\n"
        append txt "full_walk_estimate_s [format %.0f [expr {$ms / 1000.0 * $nfull / $n}]]\n"
        we::writefile $dir/walk_probe.txt $txt
        file rename -force $dir/walk.sp $dir/walk_probe.sp
        file rename -force $dir/walk.log $dir/walk_probe.log
        file delete -force $dir/walk.data
        puts -nonewline $txt
        return 0
    }
    set data [read_wrdata $dir/walk.data]
    # values at the sample times
    set samples {}
    foreach t $mt { lappend samples [sample $data $t] }
    set names [dict get $data names]
    set fails {}
    set txt "# array address walk on [file tail $pex] (tt, 25 C, $::VDD V), $n steps of [expr {$T * 1e9}] ns, ngspice [format %.1f [expr {$ms / 1000.0}]] s\n"
    append txt "# step r c cell DIN... expected SENSE sel_out changed_others\n"
    # other DUTs: a gate must sit at its rest output (inputs 0) at every sample; a
    # flip-flop must keep the value it had when the current address settled
    set rest {}
    dict for {rc site} $sites { dict set rest "v(xa.[dict get $site out])" [rest_out [dict get $site cell]] }
    set i 0
    set nsel 0
    set base {}
    foreach s $sched smp $samples {
        lassign $s r c cell v exp kind
        if {$kind eq "addr"} { set base $smp }
        set sv [lindex $smp [lsearch -exact $names v(sense)]]
        set selname "v(xa.y_${r}_$c)"
        set yv [lindex $smp [lsearch -exact $names $selname]]
        set changed {}
        set j 0
        foreach nm $names {
            if {[dict exists $rest $nm] && $nm ne $selname} {
                set want [dict get $rest $nm]
                set ref [expr {$want eq "" ? [lindex $base $j] : $want * $::VDD}]
                if {abs([lindex $smp $j] - $ref) > 0.1 * $::VDD} { lappend changed $nm }
            }
            incr j
        }
        set ok 1
        if {$exp ne ""} {
            set want [expr {$exp * $::VDD}]
            if {abs($sv - $want) > 0.1 * $::VDD} { set ok 0; lappend fails "step $i ($r,$c $cell): SENSE [format %.3f $sv] V, expected $exp" }
            if {abs($yv - $want) > 0.1 * $::VDD} { set ok 0; lappend fails "step $i ($r,$c $cell): output [format %.3f $yv] V, expected $exp" }
            incr nsel
        }
        # the selected DUT may differ from its start; the others may not
        if {[llength $changed]} { set ok 0; lappend fails "step $i ($r,$c $cell): unselected outputs changed: [join $changed { }]" }
        set dv [join [lmap p [lsort [dict keys $v]] {expr {[string match DIN* $p] ? [dict get $v $p] : [continue]}}] ""]
        append txt [format "%-3d %d %d %-12s DIN=%-5s %-4s %-6s SENSE=%.3f out=%.3f others_changed=%d %s\n" \
            $i $r $c $cell $dv $kind [expr {$exp eq "" ? "-" : $exp}] $sv $yv [llength $changed] [expr {$ok ? "ok" : "FAIL"}]]
        incr i
    }
    set sites_walked [llength [walk_sites $plan]]
    append txt "sites_walked $sites_walked\nchecked_steps $nsel\nothers_probed [expr {[dict size $sites] - 1}]\nngspice_ms $ms\n"
    foreach f $fails { append txt "failed $f\n" }
    append txt "result [expr {[llength $fails] ? "FAIL" : "PASS"}]\n"
    we::writefile $dir/walk.txt $txt
    puts -nonewline $txt
    return [expr {[llength $fails] > 0}]
}
proc lseq_n {n} { set l {}; for {set i 0} {$i < $n} {incr i} { lappend l $i }; return $l }

# wrdata with wr_singlescale and wr_vecnames: a header line of names, then rows.
proc read_wrdata {file} {
    set h [open $file]
    gets $h head
    set names [regexp -all -inline {\S+} $head]
    set rows {}
    while {[gets $h line] >= 0} {
        set w [regexp -all -inline {\S+} $line]
        if {[llength $w] == [llength $names]} { lappend rows $w }
    }
    close $h
    return [dict create names $names rows $rows]
}
# the row at the first time >= T (the columns, in order)
proc sample {data t} {
    foreach row [dict get $data rows] { if {[lindex $row 0] >= $t} { return $row } }
    return [lindex [dict get $data rows] end]
}

# ------------------------------------------------------------------ leakage
# make leak's tt I_VPWR + I_VPB (pA) per state (hvt rows).
proc leak_ref {file} {
    set in 0
    set ref {}
    foreach line [split [we::readfile $file] \n] {
        if {[string match "## *" $line]} { set in [string match "## tt_*" $line]; continue }
        if {!$in} continue
        set w [regexp -all -inline {\S+} $line]
        if {[lindex $w 1] eq "hvt" && [llength $w] == 7} {
            dict set ref [lindex $w 0] [expr {[lindex $w 2] + [lindex $w 3]}]
        }
    }
    if {![dict size $ref]} { die "$file holds no tt leakage rows" }
    return $ref
}

# The supply currents are read in solutions where VPWR_DUT (and VPWR) sit at 0 V and VGND,
# the address and data inputs are shifted down by Vdd, as make leak does (ch::leak_comb):
# read at 1.8 V, the current of VPWR_DUT into 16 DUTs and the whole array's devices is not
# a stable number (4x4 we_aoi22_1, every DUT at rest: 120.1 fA with KLU, 108.3 fA with
# ngspice's default sparse solver, both after dynamic gmin stepping, against 94.2 fA with
# VPWR_DUT at 0 V with either solver, and 16 x 5.88 fA read on a source per DUT).
# Each state is solved twice, as make leak does: VPWR_DUT = VPWR = 0 V (VGND and the inputs
# down by Vdd), where VPWR_DUT, VPWR and the high inputs are read, and VGND = 0 V (the
# array's own supplies), where VGND and the low inputs are read and the output checked.
# Checks: every state converged, the rest state solved again is bit-identical, KCL over
# all sources (from the two solutions) within max(5e-17 A, 1e-4 x the largest source
# current; VGND carries the whole array's leakage), the output is the cell's function.
# I0 as read with VPWR_DUT at Vdd is shown, not used.
# 1 when the address or data source S is high at site (R,C) in state ST
proc src_level {s r c st ins} {
    if {[regexp {^vdin(\d+)$} $s -> i]} { return [dict get $st [lindex $ins $i]] }
    return [dict get [addr_vals $r $c] [string toupper [string range $s 1 end]]]
}
proc leak_print {names} { return "print [join $names]\n" }
proc leak_parse {log} {
    set got {}
    set key ""
    foreach line [split [we::readfile $log] \n] {
        if {[regexp {^@@ (\S+)} $line -> key]} { continue }
        if {$key ne "" && [regexp {^(\S+) = (\S+)$} [string trim $line] -> nm v]} { dict set got $key $nm $v }
    }
    return $got
}
proc leak {dir leakfile} {
    lassign [load_dir $dir] plan pex mdeck
    # DC: the extraction without parasitic resistors (see we::array_build)
    set pex [file rootname [file rootname $pex]].c.spice
    if {![file exists $pex]} { die "no $pex" }
    set cells [lsort -unique [dict get $plan cells]]
    if {[llength $cells] != 1} {
        die "the leakage reading needs an array of one cell type ([join $cells {, }] here): build one with make array DUTS=CELL" 2
    }
    set cell [lindex $cells 0]
    if {[we::cellinfo $cell kind] ne "comb"} { die "the leakage reading is written for gates; $cell is [we::cellinfo $cell kind]" 2 }
    if {![file exists $leakfile]} { die "no $leakfile (run: make leak C=$cell)" }
    set ref [leak_ref $leakfile]
    set nr [dict get $plan rows]; set nc [dict get $plan cols]
    set n [expr {$nr * $nc}]
    set r [expr {$nr / 2}]; set c [expr {$nc / 2}]
    set k [dict get $plan ninputs]
    set ins [we::cellinfo $cell in]
    set vdd $::VDD
    set sh [expr {-$vdd}]
    set d [deck_head $plan $pex $mdeck "array leakage: $cell at ($r,$c)" $sh]
    set srcs {vvdut vvpwr vvgnd}
    dict for {p v} [addr_vals $r $c] {
        set s v[string tolower $p]
        append d "$s [string tolower $p] 0 [expr {$v * $vdd + $sh}]\n"
        lappend srcs $s
    }
    for {set i 0} {$i < $k} {incr i} { append d "Vdin$i din$i 0 $sh\n"; lappend srcs vdin$i }
    set names [concat [lmap s $srcs {string cat i( $s )}] [list v(xa.y_${r}_$c)]]
    append d ".control\noption gmin=1e-18\noption abstol=1e-18\nset numdgt=12\n"
    set sts [states $ins]
    # the state goes by its index: ngspice's echo puts spaces round the & of a when-string
    set si 0
    foreach st $sts {
        foreach {tag sv} [list h $sh l 0] {
            append d "alter vvpwr dc=[expr {$vdd + $sv}]\nalter vvdut dc=[expr {$vdd + $sv}]\nalter vvgnd dc=[expr {0.0 + $sv}]\n"
            dict for {p v} [addr_vals $r $c] { append d "alter v[string tolower $p] dc=[expr {$v * $vdd + $sv}]\n" }
            set i 0
            foreach p $ins { append d "alter vdin$i dc=[expr {[dict get $st $p] * $vdd + $sv}]\n"; incr i }
            append d "op\necho @@ $tag$si\n[leak_print $names]destroy all\n"
        }
        incr si
    }
    # the rest state again, VPWR_DUT at 0 V (must be bit-identical)
    append d "alter vvpwr dc=0\nalter vvdut dc=0\nalter vvgnd dc=$sh\n"
    dict for {p v} [addr_vals $r $c] { append d "alter v[string tolower $p] dc=[expr {$v * $vdd + $sh}]\n" }
    for {set i 0} {$i < $k} {incr i} { append d "alter vdin$i dc=$sh\n" }
    append d "op\necho @@ again\n[leak_print $names]destroy all\n"
    append d "quit\n.endc\n.end\n"
    we::writefile $dir/leak.sp $d
    set ms [run_ngspice $dir $dir/leak.sp $dir/leak.log]
    set got [leak_parse $dir/leak.log]
    set nop 0
    foreach key [concat [lmap x [lseq_n [llength $sts]] {string cat h $x}] [lmap x [lseq_n [llength $sts]] {string cat l $x}] again] {
        if {![dict exists $got $key]} { continue }
        set ok 1
        foreach nm $names { if {![dict exists $got $key $nm]} { set ok 0 } }
        if {$ok} { incr nop }
    }
    if {$nop != 2 * [llength $sts] + 1} { die "ngspice gave $nop of [expr {2 * [llength $sts] + 1}] operating points; see $dir/leak.log" 1 }
    set fails {}
    if {[regexp -nocase {(fail|singular|timestep too small|no convergence)} [we::readfile $dir/leak.log] m]} {
        lappend fails "ngspice log reports '$m' (see [file tail $dir]/leak.log)"
    }
    # ngspice: a source's current flows into its + node: delivered current is -I
    set i0 [expr {-[dict get $got h0 i(vvdut)] * 1e12}]
    if {[dict get $got again] ne [dict get $got h0]} { lappend fails "the rest state solved again differs: [dict get $got h0] / [dict get $got again]" }
    set ivdd [expr {-[dict get $got l0 i(vvdut)] * 1e12}]
    set txt "# leakage of one $cell read on VPWR_DUT, site ($r,$c) of a ${nr}x$nc array of $cell (tt, 25 C, $vdd V)\n"
    append txt "# ngspice op on [file tail $pex], gmin = abstol = 1e-18 (as make leak), [format %.1f [expr {$ms / 1000.0}]] s\n"
    append txt "# each state solved twice (as make leak): VPWR_DUT, VPWR and high inputs read with VPWR_DUT = VPWR = 0 V and\n#   VGND = -$vdd V, VGND and low inputs with VGND = 0 V (the output from this one)\n"
    append txt "# I0 = VPWR_DUT current with every DUT at rest (all inputs 0) = $n x L(0) = [format %.4f $i0] pA ([format %.4f [expr {$i0 / $n * 1e3}]] fA per DUT)\n"
    append txt "# (I0 read with VPWR_DUT at $vdd V instead, not used: [format %.4f $ivdd] pA; see the comment of leak in tcl/array_check.tcl)\n"
    append txt "# reading R(X) = I_VPWR_DUT(X) - ([expr {$n - 1}]/$n) x I0; reference: make leak ([file tail $leakfile]) tt I_VPWR + I_VPB\n"
    append txt "# KCL: sum of all source currents (each from its solution), fA; limit max(0.05 fA, 1e-4 x the largest)\n"
    append txt [format "%-22s %12s %12s %12s %9s %6s %10s %5s %9s\n" state I_VPWR_DUT R_pA make_leak_pA dev% check I_VPWR_pA Y KCL_fA]
    set bad 0
    set si 0
    foreach st $sts {
        set w [whenstr $st]
        set o [dict get $got h$si]
        set lo [dict get $got l$si]
        set i [expr {-[dict get $o i(vvdut)] * 1e12}]
        set ipwr [expr {-[dict get $o i(vvpwr)] * 1e12}]
        set y [dict get $lo v(xa.y_${r}_$c)]
        # each source from the solution where it sits at 0 V
        set sum 0.0; set imax 0.0
        foreach s $srcs {
            set hi [expr {$s in {vvdut vvpwr} || ([regexp {^v(ra|ca|din)} $s] && [src_level $s $r $c $st $ins])}]
            set x [dict get [expr {$hi ? $o : $lo}] i($s)]
            set sum [expr {$sum + $x}]; set imax [expr {max($imax, abs($x))}]
        }
        if {abs($sum) > max(5e-17, 1e-4 * $imax)} { lappend fails "state $w: KCL residual [format %.3g [expr {$sum * 1e15}]] fA" }
        set want [cellfunc $cell $st]
        if {abs($y - $want * $vdd) > 0.1 * $vdd} { lappend fails "state $w: DUT output [format %.3f $y] V, expected $want" }
        set rd [expr {$i - ($n - 1.0) / $n * $i0}]
        if {![dict exists $ref $w]} { die "$leakfile has no state $w" }
        set rf [dict get $ref $w]
        set dev [expr {$rf != 0 ? ($rd - $rf) / $rf : 0}]
        set ok [expr {abs($dev) <= $::TOL}]
        if {!$ok} { incr bad }
        append txt [format "%-22s %12.4f %12.4f %12.4f %+8.2f%% %6s %10.2f %5.3f %+9.4f\n" $w $i $rd $rf [expr {$dev * 100}] \
                        [expr {$ok ? "ok" : "FAIL"}] $ipwr $y [expr {$sum * 1e15}]]
        incr si
    }
    append txt "states [llength $sts]\nstates_within_10pct [expr {[llength $sts] - $bad}]\nngspice_ms $ms\n"
    foreach f $fails { append txt "failed $f\n" }
    append txt "result [expr {$bad || [llength $fails] ? "FAIL" : "PASS"}]\n"
    we::writefile $dir/leak.txt $txt
    puts -nonewline $txt
    return [expr {$bad > 0 || [llength $fails] > 0}]
}

# ------------------------------------------------------------------ report
proc kv {file} { we::readkv $file }
proc report {out arraydir walkdir leakdir secs {extra {}}} {
    set t "# DUT array: build, sign-off and proofs\n\n"
    append t "Written by `make array-check` (tcl/array_check.tcl report) from the files it names;\n"
    append t "the figures are this machine's (8 cores shared with other jobs), wall-clock.\n\n"
    append t "`make array-check` wall time: **[format %.0f $secs] s** (three builds with sign-off, walk probe, walk, leakage).\n\n"
    # the full array: a failed build keeps its report in DIR.failed
    if {![file exists $arraydir/report.txt] && [file exists $arraydir.failed/report.txt]} { set arraydir $arraydir.failed }
    foreach dir [concat [list $arraydir $walkdir $leakdir] $extra] {
        if {![file exists $dir/report.txt]} {
            if {[file exists $dir.failed/report.txt]} { set dir $dir.failed } else {
                append t "## [file tail $dir]: no report.txt (the build stopped early; see [file tail $dir].failed/)\n\n"
                continue
            }
        }
        set r [kv $dir/report.txt]
        append t "## [file tail $dir]: [dict get $r array] ([dict get $r rows_x_cols])\n\n"
        append t "| item | value |\n|---|---|\n"
        foreach k {cells default_absent duts logic_cells taps fills width_um height_um route_violations drc_magic drc_klayout lvs route_ms pex_ms drc_magic_ms drc_klayout_ms build_ms result} {
            if {[dict exists $r $k]} { append t "| $k | [dict get $r $k] |\n" }
        }
        foreach line [split [we::readfile $dir/report.txt] \n] {
            if {[string match "failed *" $line]} { append t "| failed | [string range $line 7 end] |\n" }
        }
        append t "\n"
    }
    foreach dir [concat [list $arraydir] $extra] {
        if {[file exists $dir/walk_probe.txt]} {
            append t "## Walk timing probe ([file tail $dir])\n\n```\n[string trimright [we::readfile $dir/walk_probe.txt]]\n```\n\n"
        }
    }
    if {[file exists $walkdir/walk.txt]} {
        append t "## Address walk ([file tail $walkdir])\n\n```\n[string trimright [we::readfile $walkdir/walk.txt]]\n```\n\n"
    }
    if {[file exists $leakdir/leak.txt]} {
        append t "## Leakage of one DUT on VPWR_DUT ([file tail $leakdir])\n\n```\n[string trimright [we::readfile $leakdir/leak.txt]]\n```\n"
    }
    we::writefile $out $t
}

lassign $argv cmd a b c d e
switch -- $cmd {
    walk   { exit [walk [file normalize $a]] }
    probe  { exit [walk [file normalize $a] [expr {$b eq "" ? 2 : $b}]] }
    leak   { exit [leak [file normalize $a] [file normalize $b]] }
    report { report $a [file normalize $b] [file normalize $c] [file normalize $d] $e [lmap x [lrange $argv 6 end] {file normalize $x}]; exit 0 }
    default { die "usage: array_check.tcl walk DIR | probe DIR ?STEPS? | leak DIR LEAKFILE | report OUT ARRAYDIR WALKDIR LEAKDIR SECONDS ?DIR...?" }
}
