# Measurements in the open ngspice session (ch::sp_open): one transient per table
# point, bisection for constraints, DC for leakage.  Conventions (as the kit's Liberty):
#   delay 50% input to 50% output; transition 20-80% (slew_derate_from_library 1.0),
#   so an input of table slew S is a linear ramp of S/0.6 from rail to rail;
#   internal energy of an edge = VPWR+VPB supply energy in the edge's window minus
#   C*V^2/2 (the kit's split: rise and fall both carry -CV^2/2 at large loads);
#   pin capacitance = input charge of the edge / V.
# Times in s, caps in F here; char.tcl converts to ns, pF, pJ, nW.

# window checks: the output must have settled to within 10% of a rail
proc ch::settled {v want vdd} {
    if {$want} { return [expr {$v > 0.9 * $vdd}] }
    return [expr {$v < 0.1 * $vdd}]
}

# PWL points from an initial value and edges {tstart ramp value}
proc ch::wave {v0 edges tstop} {
    set pts [list 0 $v0]
    set v $v0
    set last 0
    foreach e $edges {
        lassign $e t r nv
        if {$t <= $last} { set t [expr {$last + 1e-13}] }
        lappend pts $t $v [expr {$t + $r}] $nv
        set v $nv
        set last [expr {$t + $r}]
    }
    if {$tstop > $last} { lappend pts $tstop $v }
    return $pts
}

# ---------------------------------------------------------------- combinational arc point
# Input PIN rises then falls (side inputs SIDE fixed), output OUT follows with SENSE.
# Returns dict: delay_rise delay_fall tran_rise tran_fall (output edges), e_rise e_fall
# (internal energy of the output edge), q_in_rise q_in_fall (input charge by input edge).
proc ch::comb_point {cell corner pin side sense slew load} {
    set vdd [dict get [corner $corner] vdd]
    set out [string tolower [we::cellinfo $cell out]]
    set p [string tolower $pin]
    set r [expr {$slew / 0.6}]
    set t0 20e-12
    set hp [expr {$r + [settle $load $corner] + 0.2e-9}]
    set tstop [expr {$t0 + 2 * $hp}]
    set c {}
    dict for {s v} $side { lappend c [set_const $s [expr {$v * $vdd}]] }
    lappend c [set_input $pin [wave 0 [list [list $t0 $r $vdd] [list [expr {$t0 + $hp}] $r 0]] $tstop]]
    lappend c "alter cl = $load"
    lappend c "tran [tmax $r $load] $tstop"
    # output edge 1 follows the input rise
    if {$sense eq "negative_unate"} { set e1 fall; set e2 rise } else { set e1 rise; set e2 fall }
    set h [expr {$vdd / 2}]; set lo [expr {0.2 * $vdd}]; set hi [expr {0.8 * $vdd}]
    foreach {n in e td} [list 1 rise $e1 $t0 2 fall $e2 [expr {$t0 + $hp}]] {
        lappend c "let d$n = 1e30" "let t$n = 1e30"
        lappend c "meas tran d$n trig v($p) val=$h $in=1 targ v($out) val=$h $e=1"
        if {$e eq "rise"} {
            lappend c "meas tran t$n trig v($out) val=$lo rise=1 td=$td targ v($out) val=$hi rise=1 td=$td"
        } else {
            lappend c "meas tran t$n trig v($out) val=$hi fall=1 td=$td targ v($out) val=$lo fall=1 td=$td"
        }
        set a $td; set b [expr {$td + $hp}]
        lappend c "meas tran qp$n integ i(vpwr) from=$a to=$b" "meas tran qb$n integ i(vpb) from=$a to=$b"
        lappend c "meas tran qi$n integ i(vin_$p) from=$a to=$b"
        lappend c "meas tran o$n find v($out) at=[expr {$b - 1e-12}]"
    }
    sp_cmd [join $c \n]
    set v [sp_values {d1 d2 t1 t2 qp1 qp2 qb1 qb2 qi1 qi2 o1 o2}]
    sp_cmd "destroy all"
    dict with v {}
    if {![settled $o1 [expr {$e1 eq "rise"}] $vdd] || ![settled $o2 [expr {$e2 eq "rise"}] $vdd]} {
        die "$cell $pin slew $slew load $load: output did not settle in its window ($o1, $o2)"
    }
    foreach x {d1 d2 t1 t2} { if {[set $x] >= 1e29} { die "$cell $pin slew $slew load $load: measurement $x failed" } }
    set half [expr {0.5 * $load * $vdd * $vdd}]
    set E1 [expr {-$vdd * ($qp1 + $qb1) - $half}]
    set E2 [expr {-$vdd * ($qp2 + $qb2) - $half}]
    set r [dict create q_in_rise [expr {abs($qi1)}] q_in_fall [expr {abs($qi2)}]]
    dict set r delay_$e1 $d1; dict set r tran_$e1 $t1; dict set r e_$e1 $E1
    dict set r delay_$e2 $d2; dict set r tran_$e2 $t2; dict set r e_$e2 $E2
    return $r
}

# Input PIN toggles with the output held (side inputs HOLD): supply energy of the input's
# rise and fall, and the input charge.  LOAD on the output (it does not switch).
proc ch::input_point {cell corner pin side slew load {extra {}}} {
    set vdd [dict get [corner $corner] vdd]
    set p [string tolower $pin]
    set r [expr {$slew / 0.6}]
    set t0 20e-12
    set hp [expr {$r + 0.6e-9}]
    set tstop [expr {$t0 + 2 * $hp}]
    set c $extra
    dict for {s v} $side { lappend c [set_const $s [expr {$v * $vdd}]] }
    lappend c [set_input $pin [wave 0 [list [list $t0 $r $vdd] [list [expr {$t0 + $hp}] $r 0]] $tstop]]
    lappend c "alter cl = $load" "tran [tmax $r 0] $tstop"
    foreach n {1 2} a [list $t0 [expr {$t0 + $hp}]] {
        set b [expr {$a + $hp}]
        lappend c "meas tran qp$n integ i(vpwr) from=$a to=$b" "meas tran qb$n integ i(vpb) from=$a to=$b"
        lappend c "meas tran qi$n integ i(vin_$p) from=$a to=$b"
    }
    sp_cmd [join $c \n]
    set v [sp_values {qp1 qp2 qb1 qb2 qi1 qi2}]
    sp_cmd "destroy all"
    dict with v {}
    return [dict create e_rise [expr {-$vdd * ($qp1 + $qb1)}] e_fall [expr {-$vdd * ($qp2 + $qb2)}] \
                q_in_rise [expr {abs($qi1)}] q_in_fall [expr {abs($qi2)}]]
}

# ---------------------------------------------------------------- leakage
# Supply currents (A, positive = delivered by the supply) of one static input state,
# and the pfet terminal voltages for the "equal by physics" decision.
#
# Numerics (why each current is read in its own frame).  A supply current is the current
# of its source, and the source feeds the cell through the extracted rail resistors; on
# many cells the first one is tiny (we_oai211_1: R23, 0.084 ohm from VPWR to VPWR.n1,
# 11.9 S; 0.022 ohm on VPWR or VGND of we_oai22_1, oai211_2, aoi21_2, the flip-flops...).
# At DC the solution carries that current as G*(V1 - V2) with V1, V2 near 1.8 V, so in
# double precision it is known only to about 2^-52 * 11.9 S * 1.8 V = 4.8 fA: with VGND at
# 0 V and VPWR at 1.8 V every I_VPWR of that cell came out as a multiple of 2^-48 A
# (3.5527 fA), whatever the true current (5.2 fA at tt in !A1&!A2&B1&!C1 came out as 7.1
# for the hvt cell and 3.6 for its pfet_01v8 variant: the old "2x" leak-check failure;
# 0.022 ohm gives steps of 2^-46 A = 14 fA).
# Only voltage differences enter the devices, so the same circuit is solved twice with
# the ground reference moved: once with VPWR = VPB = 0 V (VGND = VNB = -Vdd, inputs at 0
# or -Vdd) and once with VGND = VNB = 0 V (VPWR = VPB = Vdd).  Each terminal's current is
# read in the solution where that terminal sits at 0 V, where its rail network carries
# small numbers and no cancellation: VPWR, VPB and high inputs from the first, VGND, VNB
# and low inputs from the second.  Tighter reltol/vntol do not cure it: with VPWR at 1.8 V,
# reltol 1e-6 vntol 1e-12 made gmin and source stepping fail on we_oai211_1 and the
# transient op then returned a wrong point (supply currents of 10 nA); with VPWR at 0 V,
# reltol 1e-4 already fails to converge there.  The op does not depend on the session's
# history: every state of we_oai211_1 solved in forward order, reverse order and after a
# transient gave bit-identical currents.
# Checks on every state (ch::die when one fails, the measurement is not taken):
#  - no convergence aid failed in either op (ngspice's output is read);
#  - the first solution solved again after the second gives bit-identical currents (the
#    op does not depend on what was solved before in the session);
#  - KCL: the terminal currents, read from two different solutions, sum to zero within
#    ch::leak_kcl_tol (kcl in the result).  I_VPWR read directly and I_VPWR from the
#    other terminals by KCL differ by exactly this residual, so it bounds the error of the
#    reading; measured over every cell and state: at most 1.8e-17 A where the currents
#    are fA, and at most 2.2e-5 of the largest terminal current where they are nA.
# gmin 1e-18: the default 1e-12 adds about 1.8 pA per junction.
proc ch::leak_options {} { sp_cmd "option gmin=1e-18\noption abstol=1e-18" }
# KCL residual allowed: half the leak check's 1e-16 A floor, or a tenth of its 0.1%
# tolerance of the largest terminal current
proc ch::leak_kcl_tol {imax} { return [expr {max(5e-17, 1e-4 * $imax)}] }

# One op of static input state VALS with the ground reference at REF (vpwr or vgnd);
# returns dict name -> value for NAMES (voltages as read, i.e. shifted by -Vdd for vpwr).
proc ch::leak_op {cell vdd vals ref names} {
    if {$ref eq "vpwr"} { set hi 0; set lo [expr {-$vdd}] } else { set hi $vdd; set lo 0 }
    set c [list "alter vpwr dc = $hi" "alter vpb dc = $hi" "alter vgnd dc = $lo" "alter vnb dc = $lo"]
    dict for {s v} $vals { lappend c [set_const $s [expr {$v ? $hi : $lo}]] }
    lappend c op
    set out [sp_cmd [join $c \n]]
    set bad [lsearch -all -inline -regexp -nocase $out {failed|could not|singular|timestep too small}]
    if {[llength $bad]} { die "$cell leakage state [whenstr $vals] (reference $ref): the operating point did not converge:\n[join $out \n]" }
    set v [sp_values $names]
    sp_cmd "destroy all"
    return $v
}

proc ch::leak_comb {cell corner vals pfets} {
    set vdd [dict get [corner $corner] vdd]
    sp_cmd "set numdgt=15"
    set nodes [pfet_nodes $cell $pfets]
    set names {i(vpwr) i(vpb) i(vgnd) i(vnb)}
    foreach p [dict keys $vals] { lappend names i(vin_[string tolower $p]) }
    foreach n $nodes { lappend names v($n) }
    set hi [leak_op $cell $vdd $vals vpwr $names]
    set lo [leak_op $cell $vdd $vals vgnd $names]
    set again [leak_op $cell $vdd $vals vpwr $names]
    if {$again ne $hi} { die "$cell leakage state [whenstr $vals]: the same operating point solved again differs:\n$hi\n$again" }
    # back to the harness's own supplies (VPWR = VPB = Vdd, VGND = VNB = 0)
    sp_cmd "alter vpwr dc = $vdd\nalter vpb dc = $vdd\nalter vgnd dc = 0\nalter vnb dc = 0\nset numdgt=10"
    # each terminal from the solution where it is at 0 V; voltages from the VGND = 0 one
    set v [dict create]
    foreach s {vpwr vpb} { dict set v i($s) [dict get $hi i($s)] }
    foreach s {vgnd vnb} { dict set v i($s) [dict get $lo i($s)] }
    set iin [dict create]
    dict for {p x} $vals { dict set iin $p [expr {-[dict get [expr {$x ? $hi : $lo}] i(vin_[string tolower $p])]}] }
    foreach n $nodes { dict set v v($n) [dict get $lo v($n)] }
    # largest difference of a pfet node voltage between the two solutions (shifted back)
    set dv 0.0
    foreach n $nodes { set dv [expr {max($dv, abs([dict get $hi v($n)] + $vdd - [dict get $lo v($n)]))}] }
    return [leak_result $v $nodes $pfets $cell $vdd $iin $dv]
}

# Sequential cells: a DC solution of a latch is not unique, so each stored state is first
# reached by a transient in the session (CLK rises with D = q, then CLK and D move to
# their final values); every node voltage at its end becomes a .nodeset for one copy of
# the cell in a leakage deck holding one copy per state, each with its own supplies, and
# one operating point of that deck gives every state's DC currents (a second ngspice run).
# The same node voltages start the flip-flop's timing sessions (ch::ff_open).  Only the
# final DC values matter: a 5 ps step (the state is settled 2 ns before the end).
proc ch::seq_state_nodes {cell corner vals q nodes} {
    set vdd [dict get [corner $corner] vdd]
    lassign [ffpins $cell] D CLK Q
    set r 20e-12
    set ced [list [list 0.1e-9 $r $vdd]]
    if {![dict get $vals $CLK]} { lappend ced [list 0.6e-9 $r 0] }
    set ded [list [expr {$q * $vdd}]]
    if {[dict get $vals $D] != $q} { lappend ded [list 1.0e-9 $r [expr {[dict get $vals $D] * $vdd}]] }
    set c {}
    lappend c [set_input $CLK [wave 0 $ced 3e-9]]
    lappend c [set_input $D [wave [lindex $ded 0] [lrange $ded 1 end] 3e-9]]
    lappend c "alter cl = 1e-15" "tran 5e-12 3e-9"
    set i 0
    foreach n $nodes { lappend c "meas tran nv$i find v($n) at=2.99e-9"; incr i }
    sp_cmd [join $c \n]
    set names [lmap k [lsearch -all $nodes *] {string cat nv$k}]
    set v [sp_values $names]
    sp_cmd "destroy all"
    set out [dict create]
    set i 0
    foreach n $nodes { dict set out $n [dict get $v nv$i]; incr i }
    return $out
}
# Node voltages of every D/CLK/Q state ("D CLK Q" bits -> dict node -> V), computed once
# per cell, netlist and corner in the current session.
namespace eval ch { variable statecache [dict create] }
proc ch::ff_state_table {cell corner netlist sub} {
    variable statecache
    set key [list $cell $corner $netlist $sub]
    if {[dict exists $statecache $key]} { return [dict get $statecache $key] }
    lassign [ffpins $cell] D CLK Q
    set ports [subckt_ports $netlist $sub]
    set inner [internal_nodes $netlist $sub $ports]
    set nodes [concat [list [string tolower $Q]] [lmap n $inner {string cat xdut. [string tolower $n]}]]
    set tab [dict create]
    foreach s [states [list $D $CLK]] {
        foreach q {0 1} {
            dict set tab [list [dict get $s $D] [dict get $s $CLK] $q] [seq_state_nodes $cell $corner $s $q $nodes]
        }
    }
    dict set statecache $key $tab
    return $tab
}

# Internal nodes of subckt SUB (terminals of devices, resistors and capacitors).
proc ch::internal_nodes {file sub ports} {
    set text [string map [list "\n+" " "] [readfile $file]]
    set in 0; set out {}
    foreach line [split $text \n] {
        set w [regexp -all -inline {\S+} $line]
        set k [string tolower [lindex $w 0]]
        if {$k eq ".subckt"} { set in [expr {[lindex $w 1] eq $sub}]; continue }
        if {$k eq ".ends"} { set in 0; continue }
        if {!$in || $k eq ""} continue
        switch -glob -- $k {
            [xm]* { set t [lrange $w 1 4] }
            [rc]* { set t [lrange $w 1 2] }
            default { set t {} }
        }
        foreach n $t { if {$n ni $ports && $n ni $out} { lappend out $n } }
    }
    return $out
}

# All 8 D/CLK/Q states of a flip-flop.  Returns dict when -> leak_result.
# As for gates (ch::leak_comb), every state is solved in two frames, VPWR = VPB = 0 V
# (VGND = VNB = -Vdd) and VGND = VNB = 0 V, each a copy of the cell with its own supplies
# and its own .nodeset (the stored state's node voltages, shifted with the frame), so the
# deck holds 16 independent copies; each terminal's current is read from the copy where
# it sits at 0 V.  The deck solves the operating point twice: the two must be identical.
proc ch::leak_seq_all {cell corner netlist sub pfets rundir} {
    set c [corner $corner]
    set vdd [dict get $c vdd]
    lassign [ffpins $cell] D CLK Q
    set ports [subckt_ports $netlist $sub]
    set tab [ff_state_table $cell $corner $netlist $sub]
    set states {}
    foreach s [states [list $D $CLK]] { foreach q {0 1} { lappend states [list $s $q] } }
    set pnodes [pfet_nodes $cell $pfets]
    set deck "* Weldry leakage states of $sub ($cell) at $corner, two ground references\n"
    append deck ".include $we::root/build/models/[dict get $c model].spice\n.include $netlist\n"
    append deck ".temp [dict get $c temp]\n.option gmin=1e-18 abstol=1e-18\n"
    set k 0
    set copies {}
    foreach ref {vpwr vgnd} {
        set sh [expr {$ref eq "vpwr" ? -$vdd : 0.0}]
        foreach st $states {
            lassign $st vals q
            set nv [dict get $tab [list [dict get $vals $D] [dict get $vals $CLK] $q]]
            set conn {}
            foreach p $ports {
                set lp [string tolower $p]
                if {$p in $we::rails} {
                    append deck "V${k}_$lp ${lp}_$k 0 [expr {($p in {VPWR VPB} ? $vdd : 0) + $sh}]\n"
                } elseif {[dict exists $vals $p]} {
                    append deck "V${k}_$lp ${lp}_$k 0 [expr {[dict get $vals $p] * $vdd + $sh}]\n"
                }
                lappend conn ${lp}_$k
            }
            append deck "Xs$k [join $conn] $sub\n"
            set ns {}
            dict for {n v} $nv {
                set nn [expr {[string match xdut.* $n] ? "xs$k.[string range $n 5 end]" : "${n}_$k"}]
                lappend ns "v($nn)=[expr {$v + $sh}]"
            }
            append deck ".nodeset [join $ns]\n"
            lappend copies [list $ref $st $k]
            incr k
        }
    }
    set prints {}
    foreach cp $copies {
        lassign $cp ref st k
        lassign $st vals q
        set names {}
        foreach s {vpwr vpb vgnd vnb} { lappend names "i(v${k}_$s)" }
        foreach p [list $D $CLK] { lappend names "i(v${k}_[string tolower $p])" }
        lappend names "v([string tolower $Q]_$k)"
        foreach n $pnodes {
            lappend names [expr {[string match xdut.* $n] ? "v(xs$k.[string range $n 5 end])" : "v(${n}_$k)"}]
        }
        lappend prints "print [join $names]"
    }
    append deck ".control\nset numdgt=15\nop\necho @@SOLVE1@@\n[join $prints \n]\nop\necho @@SOLVE2@@\n[join $prints \n]\nquit\n.endc\n.end\n"
    file mkdir $rundir
    set f $rundir/leak_[string tolower $sub]_$corner.sp
    writefile $f $deck
    ch::spiceinit $rundir
    set here [pwd]; cd $rundir
    set ::env(OMP_NUM_THREADS) 1
    if {[catch {exec ngspice -b [file tail $f] 2>@1} log]} { set log $log }
    cd $here
    set bad [lsearch -all -inline -regexp -nocase [split $log \n] {failed|could not|singular|timestep too small}]
    if {[llength $bad]} { die "leakage deck $f: the operating point did not converge:\n[join $bad \n]" }
    set vals1 [dict create]; set vals2 [dict create]; set which 0
    foreach line [split $log \n] {
        if {$line eq "@@SOLVE1@@"} { set which 1 } elseif {$line eq "@@SOLVE2@@"} { set which 2 }
        if {$which && [regexp {^(\S+)\s+=\s+(\S+)$} $line -> n v]} { dict set vals$which $n $v }
    }
    if {$vals1 ne $vals2} { die "leakage deck $f: the same operating point solved again differs" }
    set vals $vals1
    set get {{k name} {
        upvar vals vals f f log log
        if {![dict exists $vals $name]} { die "leakage deck $f gave no $name:\n[string range $log end-2000 end]" }
        return [dict get $vals $name]
    }}
    set res [dict create]
    set n [llength $states]
    for {set i 0} {$i < $n} {incr i} {
        lassign [lindex $states $i] sv q
        set kh $i; set kl [expr {$i + $n}]
        set v [dict create]
        foreach s {vpwr vpb} { dict set v "i($s)" [apply $get $kh "i(v${kh}_$s)"] }
        foreach s {vgnd vnb} { dict set v "i($s)" [apply $get $kl "i(v${kl}_$s)"] }
        set iin [dict create]
        foreach p [list $D $CLK] {
            set kk [expr {[dict get $sv $p] ? $kh : $kl}]
            dict set iin $p [expr {-[apply $get $kk "i(v${kk}_[string tolower $p])"]}]
        }
        set dv 0.0
        foreach nd $pnodes {
            set nh [expr {[string match xdut.* $nd] ? "v(xs$kh.[string range $nd 5 end])" : "v(${nd}_$kh)"}]
            set nl [expr {[string match xdut.* $nd] ? "v(xs$kl.[string range $nd 5 end])" : "v(${nd}_$kl)"}]
            dict set v "v($nd)" [apply $get $kl $nl]
            set dv [expr {max($dv, abs([apply $get $kh $nh] + $vdd - [apply $get $kl $nl]))}]
        }
        foreach kk [list $kh $kl] sh [list $vdd 0] {
            set qv [expr {[apply $get $kk "v([string tolower $Q]_$kk)"] + $sh}]
            if {![settled $qv $q $vdd]} { die "$cell state [whenstr $sv] $Q=$q: stored state lost in the leakage deck (Q at $qv V)" }
        }
        dict set res "[whenstr $sv]&[expr {$q ? $Q : "!$Q"}]" [leak_result $v $pnodes $pfets $cell $vdd $iin $dv]
    }
    return $res
}

# Top-level node name of a subckt terminal (ports map to the harness nodes).
proc ch::pfet_nodes {cell pfets} {
    set ports [concat [we::cellinfo $cell in] [list [we::cellinfo $cell out]] $we::rails]
    set nodes {}
    foreach p $pfets {
        foreach t [lrange $p 0 3] {
            set n [expr {$t in $ports ? [string tolower $t] : "xdut.[string tolower $t]"}]
            if {$n ni $nodes} { lappend nodes $n }
        }
    }
    return $nodes
}

proc ch::leak_result {v nodes pfets cell vdd iin dv} {
    set v [dict map {k x} $v { set x }]
    set r [dict create]
    set sum 0.0; set imax 0.0
    foreach s {vpwr vpb vgnd vnb} {
        set i [dict get $v [string tolower "i($s)"]]
        # ngspice: current into the + terminal; a supply delivers a negative current
        dict set r I_[string toupper $s] [expr {-$i}]
        set sum [expr {$sum - $i}]; set imax [expr {max($imax, abs($i))}]
    }
    # current delivered into the cell by each input source (gate current), and the KCL
    # residual: the sum of every terminal's delivered current (zero for a converged point)
    dict for {p i} $iin { set sum [expr {$sum + $i}]; set imax [expr {max($imax, abs($i))}] }
    dict set r I_in $iin
    dict set r kcl $sum
    dict set r dv_frames $dv
    dict set r imax $imax
    if {abs($sum) > [leak_kcl_tol $imax]} {
        die "$cell leakage: KCL residual [format %.3e $sum] A over the terminals exceeds [format %.1e [leak_kcl_tol $imax]] A (largest terminal current [format %.3e $imax] A): the operating point is not converged"
    }
    dict set r power [expr {$vdd * ([dict get $r I_VPWR] + [dict get $r I_VPB])}]
    # every pfet that sees a drain-source voltage must be on for hvt and std to agree
    set ports [concat [we::cellinfo $cell in] [list [we::cellinfo $cell out]] $we::rails]
    set allon 1
    set why {}
    foreach p $pfets {
        lassign $p d g s b
        set vv {}
        foreach t [list $d $g $s] {
            set n [expr {$t in $ports ? [string tolower $t] : "xdut.[string tolower $t]"}]
            lappend vv [dict get $v "v($n)"]
        }
        lassign $vv vd vg vs
        set vds [expr {abs($vd - $vs)}]
        set vsg [expr {max($vd, $vs) - $vg}]
        if {$vds > 0.05 * $vdd && $vsg < 0.5 * $vdd} { set allon 0; lappend why "$d/$g/$s off with Vds [format %.2f $vds]" }
    }
    dict set r physics_equal $allon
    dict set r off_pfets $why
    return $r
}

# ---------------------------------------------------------------- flip-flops
# Positive-edge D flip-flop (pins from cells.tcl: data input, clock, output).
# The D ramp of clock-to-Q and power runs has the fixed slew ch::dslew.
#
# Speed: every flip-flop transient starts from a known stored state instead of first
# clocking one in.  ch::ff_open reaches each D/CLK/Q state once by a transient in the main
# session (ch::ff_state_table, shared with the leakage deck) and opens one more ngspice
# session per starting state, whose deck carries that state's node voltages as .nodeset:
# the initial operating point of every transient in it is then that stored state.
# Constraints are found by a bracketed root search on the clock-to-Q push-out
# (ch::csearch) seeded from the neighbouring table points, to a stated resolution.
namespace eval ch {
    variable dslew 0.0531329e-9
    variable ctol 1e-12        ;# resolution of setup, hold and pulse-width searches (s; setup
                               ;# and hold: 0.1% of the mean clock and data ramp where larger)
    variable cwin ""           ;# search runs: the pass limit (s); windows end 1.5 limits after the clock
    variable ffsess [dict create]
    variable mainsp ""
    variable dense ""          ;# {a b}: a run's fine-step window (see ch::ff_run)
}

proc ch::ffpins {cell} {
    set clk [we::cellinfo $cell clock]
    set d [lindex [lsearch -all -inline -not -exact [we::cellinfo $cell in] $clk] 0]
    return [list $d $clk [we::cellinfo $cell out]]
}

# Open one session per starting state in STATES (lists {D CLK Q}) beside the main session
# (the current one, on DECK).  The main session stays current.
proc ch::ff_open {cell corner deck netlist sub states} {
    variable sp; variable ffsess; variable mainsp
    set mainsp $sp
    set tab [ff_state_table $cell $corner $netlist $sub]
    set base [readfile $deck]
    set k [string last ".end" $base]
    foreach st $states {
        set ns ""
        dict for {n v} [dict get $tab $st] { append ns ".nodeset v($n)=$v\n" }
        set f [file rootname $deck]_s[join $st ""].sp
        # Vdense: a dummy source whose PWL corners are breakpoints where a run wants a fine step
        writefile $f "[string range $base 0 [expr {$k - 1}]]$ns\nVdense dense 0 pwl(0 0 1 0)\nRdense dense 0 1k\n.end\n"
        # the sessions load their models side by side
        sp_open $f 1
        dict set ffsess $st $sp
        set sp $mainsp
    }
    dict for {st ch} $ffsess { set sp $ch; sp_cmd "set numdgt=10" }
    set sp $mainsp
}
proc ch::ff_use {st} {
    variable sp; variable ffsess
    if {![dict exists $ffsess $st]} { die "no flip-flop session for state $st" }
    set sp [dict get $ffsess $st]
}
proc ch::ff_close {} {
    variable sp; variable ffsess; variable mainsp
    dict for {st ch} $ffsess { set sp $ch; sp_close }
    set ffsess [dict create]
    set sp $mainsp
}
# The starting states the timing runs use ({D CLK Q}).
proc ch::ff_states {} { return {{0 0 0} {0 0 1} {1 0 0} {1 0 1} {1 1 0}} }

# Largest time step of a flip-flop run: about a twelfth of the expected Q transition at
# LOAD (28 ps + 12 ps/fF), 2 to 20 ps; searches (COARSE) at least 10 ps and 0.4% of the
# slowest ramp RAMP (only the edge order and a 10% push-out are judged there: against a 2 ps
# step, setup and hold moved by 1 ps at fast ramps, up to 4 ps at 5 ns ramps).  Against a 0.5 ps step the tgff_1 tables
# moved by less than 1% (transition) and 0.2% (delay).
proc ch::ffstep {load ramp coarse} {
    set s [expr {min(20e-12, max(2e-12, (28e-12 + 12e3 * $load) / 12.0))}]
    if {$coarse} { set s [expr {max($s, 10e-12, 0.004 * $ramp)}] }
    return $s
}

# One flip-flop transient in the session of starting state ST ({D CLK Q}): CLK and D
# waveforms (each: initial value first, then edges {t ramp v}), output load.
# TESTS: {name tedge want ?tend?}: Q must go to WANT after the first rising clock edge
# whose ramp starts at or after TEDGE, and still be there at TEND (default tstop).
# WINDOWS: {name a b} energy/charge windows.
# Returns dict: <name>_delay <name>_tran <name>_ok, e_<w> qclk_<w> qd_<w>.
proc ch::ff_run {cell corner st cedges dedges tstop load tests {windows {}} {coarse 0}} {
    lassign [ffpins $cell] D CLK Q
    set vdd [dict get [corner $corner] vdd]
    set q [string tolower $Q]; set clk [string tolower $CLK]; set d [string tolower $D]
    set h [expr {$vdd / 2}]; set lo [expr {0.2 * $vdd}]; set hi [expr {0.8 * $vdd}]
    lassign $st d0 c0 q0
    if {[lindex $cedges 0] != $c0 * $vdd || [lindex $dedges 0] != $d0 * $vdd} { die "ff_run: waveforms do not start in state $st" }
    ff_use $st
    set c {}
    lappend c [set_input $CLK [wave [lindex $cedges 0] [lrange $cedges 1 end] $tstop]]
    lappend c [set_input $D [wave [lindex $dedges 0] [lrange $dedges 1 end] $tstop]]
    lappend c "alter cl = $load"
    set rmax 0
    foreach e [concat [lrange $cedges 1 end] [lrange $dedges 1 end]] { set rmax [expr {max($rmax, [lindex $e 1])}] }
    variable dense
    if {$dense ne ""} {
        # fine steps only from a to b (breakpoints every 4 fine steps), TM elsewhere
        # (default 20 ps); FS the fine step (default ch::ffstep)
        lassign $dense a b fs tm
        if {$fs eq ""} { set fs [ffstep $load $rmax 0] }
        if {$tm eq ""} { set tm 20e-12 }
        set sp [expr {4 * $fs}]
        set pts [list 0 0]; set k 0
        for {set t $a} {$t < min($b, $tstop)} {set t [expr {$t + $sp}]} { lappend pts $t [expr {($k % 2) * 1e-3}]; incr k }
        lappend pts [expr {$tstop + 1e-9}] 0
        lappend c "alter @vdense\[pwl\] = [pwl $pts]"
        lappend c "tran $fs $tstop 0 $tm"
    } else {
        lappend c "tran [ffstep $load $rmax $coarse] $tstop"
    }
    set names {}
    foreach t $tests {
        lassign $t n tedge want
        set e [expr {$want ? "rise" : "fall"}]
        lappend c "let d$n = 1e30" "let t$n = 1e30" "let e$n = -1"
        lappend c "meas tran d$n trig v($clk) val=$h rise=1 td=$tedge targ v($q) val=$h td=$tedge $e=1"
        if {$want} {
            lappend c "meas tran t$n trig v($q) val=$lo rise=1 td=$tedge targ v($q) val=$hi rise=1 td=$tedge"
        } else {
            lappend c "meas tran t$n trig v($q) val=$hi fall=1 td=$tedge targ v($q) val=$lo fall=1 td=$tedge"
        }
        set tend [expr {[llength $t] > 3 ? [lindex $t 3] : $tstop - 1e-12}]
        lappend c "meas tran e$n find v($q) at=$tend"
        lappend names d$n t$n e$n
    }
    foreach w $windows {
        lassign $w n a b
        lappend c "meas tran qp$n integ i(vpwr) from=$a to=$b" "meas tran qb$n integ i(vpb) from=$a to=$b"
        lappend c "meas tran qc$n integ i(vin_$clk) from=$a to=$b" "meas tran qd$n integ i(vin_$d) from=$a to=$b"
        lappend names qp$n qb$n qc$n qd$n
    }
    # the stored state at time 0 must be the one asked for
    lappend c "meas tran q0 find v($q) at=1e-12"
    lappend names q0
    sp_cmd [join $c \n]
    set v [sp_values $names]
    sp_cmd "destroy all"
    if {![settled [dict get $v q0] $q0 $vdd]} { die "$cell: the session of state $st did not start with Q=$q0 (Q at [dict get $v q0] V)" }
    set r [dict create]
    foreach t $tests {
        lassign $t n tedge want
        dict set r ${n}_delay [dict get $v d$n]
        dict set r ${n}_tran [dict get $v t$n]
        dict set r ${n}_ok [expr {[dict get $v d$n] < 1e29 && [settled [dict get $v e$n] $want $vdd]}]
        dict set r ${n}_end [dict get $v e$n]
    }
    foreach w $windows {
        set n [lindex $w 0]
        dict set r e_$n [expr {-$vdd * ([dict get $v qp$n] + [dict get $v qb$n])}]
        dict set r qclk_$n [expr {abs([dict get $v qc$n])}]
        dict set r qd_$n [expr {abs([dict get $v qd$n])}]
    }
    return $r
}

# Clock-to-Q at clock slew CS and load: two runs, each one clock rise from a stored state,
# D=1 CLK=0 Q=0 (Q rises) and D=0 CLK=0 Q=1 (Q falls).  WIN: the time the output needs
# after the clock ramp (default ch::settle); the energy window runs from the clock edge to
# the end, and Q must be within 1% of its rail there (else the run is repeated with the
# default window).  EST (dict delay_rise tran_rise delay_fall tran_fall, estimates from
# the neighbouring table points): where the fine step is under 10 ps, it is kept only
# around the expected Q edge (from the delay - 1 transition to the delay + 2 transitions
# after the clock's 50%, 30 ps more each side; 20 ps elsewhere); when the measured edge
# (10% to 90%) is not inside that window the run is repeated with the fine step throughout.  Against the fine step throughout, the
# windowed runs of we_tgff_1 moved delays by under 0.1% and transitions by under 1%.
proc ch::c2q_point {cell corner cs load {win ""} {est ""}} {
    variable dense
    set vdd [dict get [corner $corner] vdd]
    set rc [expr {$cs / 0.6}]
    set tB 20e-12
    set c50 [expr {$tB + $rc / 2}]
    set res [dict create]
    set half [expr {0.5 * $load * $vdd * $vdd}]
    foreach dir {rise fall} st {{1 0 0} {0 0 1}} want {1 0} {
        set tries [list [expr {[settle $load $corner] + 0.3e-9}]]
        if {$win ne ""} { set tries [linsert $tries 0 $win] }
        set dwins [list ""]
        if {$est ne "" && [ffstep $load 0 0] < 10e-12} {
            set d [dict get $est delay_$dir]; set t [dict get $est tran_$dir]
            set dwins [list [list [expr {$c50 + $d - $t - 30e-12}] [expr {$c50 + $d + 2 * $t + 30e-12}]] ""]
        }
        foreach dw $dwins {
            set dense $dw
            foreach w $tries {
                set tstop [expr {$tB + $rc + $w}]
                set r [ff_run $cell $corner $st [list 0 [list $tB $rc $vdd]] [list [expr {[lindex $st 0] * $vdd}]] $tstop $load \
                           [list [list B $tB $want]] [list [list B $tB $tstop]]]
                # the shorter window must see Q within 1% of its rail (the energy is complete)
                set e [dict get $r B_end]
                set last [expr {$w eq [lindex $tries end]}]
                if {[dict get $r B_ok] && ($last || ($want ? $e > 0.99 * $vdd : $e < 0.01 * $vdd))} break
            }
            set dense ""
            if {$dw eq "" || ![dict get $r B_ok]} break
            set m [expr {$c50 + [dict get $r B_delay]}]; set tr [dict get $r B_tran]
            if {$m - 0.67 * $tr >= [lindex $dw 0] && $m + 0.67 * $tr <= [lindex $dw 1]} break
        }
        if {![dict get $r B_ok]} { die "$cell clock-to-Q at clock slew [expr {$cs * 1e9}] ns, load [expr {$load * 1e12}] pF (a table point): from the stored state D,CLK,Q = [join $st ,] the clock edge did not make Q $dir (Q at [format %.3g $e] V at the end): the cell cannot switch this load" }
        dict set res delay_$dir [dict get $r B_delay]
        dict set res tran_$dir [dict get $r B_tran]
        dict set res e_$dir [expr {[dict get $r e_B] - $half}]
    }
    return $res
}

# Smallest passing x in (lo, hi] to the resolution ch::ctol.  RUN x -> dict T_ok T_delay.
# Pass: Q reaches the right value and its clock-to-Q delay is at most LIMIT (1.1 times
# the delay far from the boundary, the kit's violation_delay_degrade_pct 10).  hi passes
# (the caller measured it).  Without GUESS lo is tried first (a floor: lo passing returns
# lo).  Near the boundary the push-out grows about exponentially as x shrinks, so
# h(x) = ln((delay - nominal) / (0.1 nominal)) is nearly linear with its root at the answer:
# each next x is the root of the line through the two points with the smallest |h| (one
# each side when there are), nudged half a resolution across it (away from the side that
# moved last, so the bracket closes from both ends); with one point only, the line of slope
# SLOPEVAR (dh/dx of the previous search of the table, when the caller names a variable);
# where neither exists, a step of DELTA (doubling) from GUESS or a bisection.  Ends when a
# failing and a passing x are at most TOL (default ch::ctol) apart.  Returns {x runs}.
proc ch::csearch {what run lo hi limit {guess ""} {delta 30e-12} {slopevar ""} {tol ""}} {
    variable ctol
    if {$tol ne ""} { set ctol $tol }
    set slope ""
    if {$slopevar ne ""} { upvar $slopevar sv; if {[info exists sv]} { set slope $sv } }
    set nom [expr {$limit / 1.1}]
    set n 0
    set pts {}
    set ev {{x} {
        upvar n n; upvar run run; upvar limit limit; upvar nom nom; upvar pts pts
        incr n
        set r [{*}$run $x]
        set ok [dict get $r T_ok]
        set d [dict get $r T_delay]
        set h ""
        # below 2% the push-out is not yet the exponential one (other small effects)
        if {$ok && $d > 1.02 * $nom} { set h [expr {log(($d - $nom) / (0.1 * $nom))}] }
        lappend pts [list $x $h]
        expr {$ok && $d <= $limit}
    }}
    # a: largest failing x (none yet: ""), b: smallest passing x
    set a ""; set b $hi
    if {$guess eq ""} {
        if {[apply $ev $lo]} { return [list $lo $n] }
        set a $lo
    }
    set last ""; set dd $delta; set same 0; set hardfail 0
    while {$a eq "" || $b - $a > $ctol} {
        # the line through the two points of smallest |h|, preferring one on each side
        set x ""; set x1 ""
        set val [lsort -real -index 1 [lmap p $pts {if {[lindex $p 1] eq ""} continue; list [lindex $p 0] [expr {abs([lindex $p 1])}] [lindex $p 1]}]]
        set pos [lsearch -all -inline -index 2 -not -regexp $val {^-}]
        set neg [lsearch -all -inline -index 2 -regexp $val {^-}]
        if {[llength $pos] && [llength $neg]} { set pair [list [lindex $pos 0] [lindex $neg 0]]
        } elseif {[llength $val] >= 2} { set pair [lrange $val 0 1] } else { set pair {} }
        if {[llength $pair] == 2} {
            lassign [lindex $pair 0] x1 - h1; lassign [lindex $pair 1] x2 - h2
            # only a line on which the push-out grows as x shrinks
            if {$x1 != $x2 && ($h2 - $h1) / ($x2 - $x1) < 0} { set x [expr {$x1 - $h1 * ($x2 - $x1) / ($h2 - $h1)}] }
        } elseif {[llength $val] == 1 && $slope ne "" && $slope < 0} {
            lassign [lindex $val 0] x1 - h1
            set x [expr {$x1 - $h1 / $slope}]
        }
        # a model step that ended in a run without any delay (Q never switched): the model
        # does not reach there, bisect once
        if {$x ne "" && $hardfail} { set x "" }
        if {$x ne ""} {
            set x [expr {$last eq "pass" ? $x - 0.5 * $ctol : $x + 0.5 * $ctol}]
            # never further than four steps from the point nearest the boundary
            set x [expr {min($x1 + 4 * $delta, max($x1 - 4 * $delta, $x))}]
        } elseif {$guess ne "" && $n == 0} {
            set x $guess
        } elseif {$a eq ""} {
            set x [expr {$b - $dd}]; set dd [expr {2 * $dd}]
        } elseif {$last eq "fail" && $b >= $hi && $a + $dd < $b} {
            set x [expr {$a + $dd}]; set dd [expr {2 * $dd}]
        } else {
            set x [expr {($a + $b) / 2}]
        }
        # stay inside the bracket, a quarter resolution from its ends
        if {$a ne ""} { set x [expr {max($x, $a + 0.25 * $ctol)}] } else { set x [expr {max($x, $lo)}] }
        set x [expr {min($x, $b - 0.25 * $ctol)}]
        # four runs in a row on one side: the model is poor here, bisect
        if {$a ne "" && $same >= 4} { set x [expr {($a + $b) / 2}]; set same 0 }
        set was $last
        set fromModel [expr {$x1 ne "" && !$hardfail}]
        if {[apply $ev $x]} {
            set b $x; set last pass
        } else {
            set a $x; set last fail
        }
        if {$last eq $was} { incr same } else { set same 1 }
        set hardfail [expr {$fromModel && [lindex $pts end 1] eq "" && $last eq "fail"}]
        if {$a eq "" && $b <= $lo} { return [list $lo $n] }
        if {$n > 60} { die "$what: no convergence after $n runs" }
    }
    # the slope of the last two points with h either side of 0, for the next search
    if {$slopevar ne ""} {
        set val [lmap p $pts {if {[lindex $p 1] eq ""} continue; set p}]
        set p1 [lsearch -inline -index 1 -regexp [lreverse $val] {^-}]
        set p2 [lsearch -inline -index 1 -not -regexp [lreverse $val] {^-}]
        if {$p1 ne "" && $p2 ne "" && [lindex $p1 0] != [lindex $p2 0]} {
            set sv [expr {([lindex $p1 1] - [lindex $p2 1]) / ([lindex $p1 0] - [lindex $p2 0])}]
        }
    }
    return [list $b $n]
}

# Setup or hold (KIND) for D edge DIR (rise|fall) at clock slew CS and data slew DS.
# setup = time from D 50% to CLK 50% (D moves to the new value before the edge);
# hold = time from CLK 50% to D 50% (D leaves the captured value after the edge).
# Returns the search bracket {lo hi} and RUN (a command taking x).
proc ch::constraint_setup {cell corner kind dir cs ds load} {
    set vdd [dict get [corner $corner] vdd]
    set rc [expr {$cs / 0.6}]; set rd [expr {$ds / 0.6}]
    set S [expr {$rc + [settle $load $corner] + 0.3e-9}]
    set up [expr {$dir eq "rise"}]
    # brackets that scale with the ramps: at hi the data ramp is over 1.2 ns before the
    # clock ramp starts (setup) or starts 1 ns after it ends (hold); at lo the data ramp
    # starts 0.5 ns after the clock ramp (setup) or ends 1.2 ns before it starts (hold)
    if {$kind eq "setup"} {
        set lo [expr {-($rc + $rd) / 2 - 0.5e-9}]; set hi [expr {($rc + $rd) / 2 + 1.2e-9}]
    } else {
        set lo [expr {-($rc + $rd) / 2 - 1.2e-9}]; set hi [expr {($rc + $rd) / 2 + 1.0e-9}]
    }
    return [list $lo $hi [list ::ch::constraint_run $cell $corner $kind $up $rc $rd $S $vdd $load]]
}
proc ch::constraint_run {cell corner kind up rc rd S vdd load x} {
    # times relative to the clock ramp start, then shifted so the first edge starts at 20 ps
    set c50 [expr {$rc / 2}]
    if {$kind eq "setup"} {
        # from the stored old value (D = Q = !new), D moves to the new at c50 - x
        set td [expr {$c50 - $x - $rd / 2}]
        set st [list [expr {1 - $up}] 0 [expr {1 - $up}]]
        set dv [expr {$up * $vdd}]
        set want $up
    } else {
        # D holds the value to capture (Q the other) and leaves it at c50 + x
        set td [expr {$c50 + $x - $rd / 2}]
        set st [list [expr {1 - $up}] 0 $up]
        set dv [expr {$up * $vdd}]
        set want [expr {!$up}]
    }
    set sh [expr {20e-12 - min(0.0, $td)}]
    set t2 $sh; set td [expr {$td + $sh}]
    variable cwin
    if {$cwin eq ""} {
        set tstop [expr {max($t2 + $rc, $td + $rd) + $S}]
    } else {
        set tstop [expr {max($t2 + $rc / 2 + 1.5 * $cwin, $td + $rd + $cwin)}]
    }
    set ced [list 0 [list $t2 $rc $vdd]]
    set ded [list [expr {[lindex $st 0] * $vdd}] [list $td $rd $dv]]
    ff_run $cell $corner $st $ced $ded $tstop $load [list [list T $t2 $want]] {} 1
}

# Minimum clock pulse width (50% to 50%) at clock slew CS: LEVEL 1 = high pulse, 0 = low.
# Floor: a pulse cannot be narrower than its own ramp (slew/0.6), as in the kit; the search
# reaches 1.5 ns above it.
# Returns {lo hi run}.
proc ch::min_pulse_setup {cell corner level cs load} {
    set vdd [dict get [corner $corner] vdd]
    set rc [expr {$cs / 0.6}]
    set S [expr {$rc + [settle $load $corner] + 0.3e-9}]
    return [list $rc [expr {$rc + 1.5e-9}] [list ::ch::min_pulse_run $cell $corner $level $rc $S $vdd $load]]
}
proc ch::min_pulse_run {cell corner level rc S vdd load w} {
    variable cwin
    set t1 20e-12
    if {$level} {
        # stored 0 with D = 1: a high pulse of width w must capture the 1
        set st {1 0 0}
        set ced [list 0 [list $t1 $rc $vdd] [list [expr {$t1 + $w}] $rc 0]]
        set tedge $t1
        set tstop [expr {$t1 + $w + $rc + $S}]
        if {$cwin ne ""} { set tstop [expr {max($t1 + $rc / 2 + 1.5 * $cwin, $t1 + $w + $rc + $cwin)}] }
    } else {
        # CLK high holding 0 with D = 1: a low pulse of width w ends in the capturing edge
        set st {1 1 0}
        set ced [list $vdd [list $t1 $rc 0] [list [expr {$t1 + $w}] $rc $vdd]]
        set tedge [expr {$t1 + $w}]
        set tstop [expr {$tedge + $rc + $S}]
        if {$cwin ne ""} { set tstop [expr {$tedge + $rc / 2 + 1.5 * $cwin}] }
    }
    ff_run $cell $corner $st $ced [list $vdd] $tstop $load [list [list T $tedge 1]] {} 1
}

# which=clock: CLK rises and falls with D = Q = 0 (Q holds): energy of the clock rise and fall.
# which=data: D rises and falls with CLK low (master follows, Q holds).
# Also the input charges (pin capacitance).
proc ch::ff_input_power {cell corner which slew load} {
    set vdd [dict get [corner $corner] vdd]
    set r [expr {$slew / 0.6}]
    set P [expr {$r + 0.8e-9}]
    set t1 20e-12
    set e [list [list $t1 $r $vdd] [list [expr {$t1 + $P}] $r 0]]
    if {$which eq "clock"} { set ced [concat 0 $e]; set ded {0} } else { set ced {0}; set ded [concat 0 $e] }
    set tstop [expr {$t1 + 2 * $P}]
    set res [ff_run $cell $corner {0 0 0} $ced $ded $tstop $load {} [list [list R $t1 [expr {$t1 + $P}]] [list F [expr {$t1 + $P}] $tstop]]]
    set k [expr {$which eq "clock" ? "qclk" : "qd"}]
    return [dict create e_rise [dict get $res e_R] e_fall [dict get $res e_F] \
                q_in_rise [dict get $res ${k}_R] q_in_fall [dict get $res ${k}_F]]
}
