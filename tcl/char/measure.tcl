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
proc ch::leak_options {} { sp_cmd "option gmin=1e-18\noption abstol=1e-18" }

proc ch::leak_comb {cell corner vals pfets} {
    set vdd [dict get [corner $corner] vdd]
    set c {}
    dict for {s v} $vals { lappend c [set_const $s [expr {$v * $vdd}]] }
    lappend c op
    sp_cmd [join $c \n]
    set names {i(vpwr) i(vpb) i(vgnd) i(vnb)}
    set nodes [pfet_nodes $cell $pfets]
    foreach n $nodes { lappend names v($n) }
    set v [sp_values $names]
    sp_cmd "destroy all"
    return [leak_result $v $nodes $pfets $cell $vdd]
}

# Sequential cells: a DC solution of a latch is not unique, so each stored state is first
# reached by a transient in the session (CLK rises with D = q, then CLK and D move to
# their final values); every node voltage at its end becomes a .nodeset for one copy of
# the cell in a leakage deck holding one copy per state, each with its own supplies, and
# one operating point of that deck gives every state's DC currents (a second ngspice run).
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
    lappend c "alter cl = 1e-15" "tran 1e-12 3e-9"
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
proc ch::leak_seq_all {cell corner netlist sub pfets rundir} {
    set c [corner $corner]
    set vdd [dict get $c vdd]
    lassign [ffpins $cell] D CLK Q
    set ports [subckt_ports $netlist $sub]
    set inner [internal_nodes $netlist $sub $ports]
    set nodes [concat [list [string tolower $Q]] [lmap n $inner {string cat xdut. [string tolower $n]}]]
    set states {}
    foreach s [states [list $D $CLK]] { foreach q {0 1} { lappend states [list $s $q] } }
    set deck "* Weldry leakage states of $sub ($cell) at $corner\n"
    append deck ".include $we::root/build/models/[dict get $c model].spice\n.include $netlist\n"
    append deck ".temp [dict get $c temp]\n.option gmin=1e-18 abstol=1e-18\n"
    set k 0
    foreach st $states {
        lassign $st vals q
        set nv [seq_state_nodes $cell $corner $vals $q $nodes]
        set conn {}
        foreach p $ports {
            set lp [string tolower $p]
            if {$p in $we::rails} {
                append deck "V${k}_$lp ${lp}_$k 0 [expr {$p in {VPWR VPB} ? $vdd : 0}]\n"
            } elseif {[dict exists $vals $p]} {
                append deck "V${k}_$lp ${lp}_$k 0 [expr {[dict get $vals $p] * $vdd}]\n"
            }
            lappend conn ${lp}_$k
        }
        append deck "Xs$k [join $conn] $sub\n"
        set ns {}
        dict for {n v} $nv {
            set nn [expr {[string match xdut.* $n] ? "xs$k.[string range $n 5 end]" : "${n}_$k"}]
            lappend ns "v($nn)=$v"
        }
        append deck ".nodeset [join $ns]\n"
        incr k
    }
    append deck ".control\nset numdgt=10\nop\n"
    set k 0
    foreach st $states {
        set names {}
        foreach s {vpwr vpb vgnd vnb} { lappend names "i(v${k}_$s)" }
        lappend names "v([string tolower $Q]_$k)"
        foreach n [pfet_nodes $cell $pfets] {
            lappend names [expr {[string match xdut.* $n] ? "v(xs$k.[string range $n 5 end])" : "v(${n}_$k)"}]
        }
        append deck "print [join $names]\n"
        incr k
    }
    append deck "quit\n.endc\n.end\n"
    file mkdir $rundir
    set f $rundir/leak_[string tolower $sub]_$corner.sp
    writefile $f $deck
    file copy -force $we::root/build/models/spinit $rundir/.spiceinit
    set here [pwd]; cd $rundir
    set ::env(OMP_NUM_THREADS) 1
    if {[catch {exec ngspice -b [file tail $f] 2>@1} log]} { set log $log }
    cd $here
    set vals [dict create]
    foreach line [split $log \n] {
        if {[regexp {^(\S+)\s+=\s+(\S+)$} $line -> n v]} { dict set vals $n $v }
    }
    set res [dict create]
    set k 0
    foreach st $states {
        lassign $st sv q
        set v [dict create]
        foreach s {vpwr vpb vgnd vnb} {
            if {![dict exists $vals "i(v${k}_$s)"]} { die "leakage deck $f gave no i(v${k}_$s):\n[string range $log end-2000 end]" }
            dict set v "i($s)" [dict get $vals "i(v${k}_$s)"]
        }
        foreach n [pfet_nodes $cell $pfets] {
            set nn [expr {[string match xdut.* $n] ? "v(xs$k.[string range $n 5 end])" : "v(${n}_$k)"}]
            dict set v "v($n)" [dict get $vals $nn]
        }
        set qv [dict get $vals "v([string tolower $Q]_$k)"]
        if {![settled $qv $q $vdd]} { die "$cell state [whenstr $sv] $Q=$q: stored state lost in the leakage deck (Q at $qv V)" }
        dict set res "[whenstr $sv]&[expr {$q ? $Q : "!$Q"}]" [leak_result $v [pfet_nodes $cell $pfets] $pfets $cell $vdd]
        incr k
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

proc ch::leak_result {v nodes pfets cell vdd} {
    set v [dict map {k x} $v { set x }]
    set r [dict create]
    foreach s {vpwr vpb vgnd vnb} {
        set i [dict get $v [string tolower "i($s)"]]
        # ngspice: current into the + terminal; a supply delivers a negative current
        dict set r I_[string toupper $s] [expr {-$i}]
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
namespace eval ch { variable dslew 0.0531329e-9; variable coarse 0 }

proc ch::ffpins {cell} {
    set clk [we::cellinfo $cell clock]
    set d [lindex [lsearch -all -inline -not -exact [we::cellinfo $cell in] $clk] 0]
    return [list $d $clk [we::cellinfo $cell out]]
}

# One flip-flop transient: CLK and D waveforms (edges {t ramp v}; D: initial value first),
# output load.  TESTS: {name nth tedge want}: Q must go to WANT after the NTH rising clock
# edge (whose ramp starts at TEDGE).  WINDOWS: {name a b} energy/charge windows.
# Returns dict: <name>_delay <name>_tran <name>_ok, e_<w> qclk_<w> qd_<w>.
proc ch::ff_run {cell corner cedges dedges tstop load tests {windows {}}} {
    lassign [ffpins $cell] D CLK Q
    set vdd [dict get [corner $corner] vdd]
    set q [string tolower $Q]; set clk [string tolower $CLK]; set d [string tolower $D]
    set h [expr {$vdd / 2}]; set lo [expr {0.2 * $vdd}]; set hi [expr {0.8 * $vdd}]
    set c {}
    lappend c [set_input $CLK [wave 0 $cedges $tstop]]
    lappend c [set_input $D [wave [lindex $dedges 0] [lrange $dedges 1 end] $tstop]]
    lappend c "alter cl = $load"
    set rmin 1e-9
    foreach e [concat $cedges [lrange $dedges 1 end]] { set rmin [expr {min($rmin, [lindex $e 1])}] }
    # pass/fail runs (bisections) need the edge order, not 1% waveforms: a coarser step
    variable coarse
    set step [expr {$coarse ? max([tmax $rmin $load], 5e-12) : [tmax $rmin $load]}]
    lappend c "tran $step $tstop"
    set names {}
    foreach t $tests {
        lassign $t n nth tedge want
        set e [expr {$want ? "rise" : "fall"}]
        lappend c "let d$n = 1e30" "let t$n = 1e30" "let e$n = -1"
        lappend c "meas tran d$n trig v($clk) val=$h rise=$nth targ v($q) val=$h td=$tedge $e=1"
        if {$want} {
            lappend c "meas tran t$n trig v($q) val=$lo rise=1 td=$tedge targ v($q) val=$hi rise=1 td=$tedge"
        } else {
            lappend c "meas tran t$n trig v($q) val=$hi fall=1 td=$tedge targ v($q) val=$lo fall=1 td=$tedge"
        }
        # Q must still hold the value at the end of the test (next clock edge or tstop)
        set tend [expr {[llength $t] > 4 ? [lindex $t 4] : $tstop - 1e-12}]
        lappend c "meas tran e$n find v($q) at=$tend"
        lappend names d$n t$n e$n
    }
    foreach w $windows {
        lassign $w n a b
        lappend c "meas tran qp$n integ i(vpwr) from=$a to=$b" "meas tran qb$n integ i(vpb) from=$a to=$b"
        lappend c "meas tran qc$n integ i(vin_$clk) from=$a to=$b" "meas tran qd$n integ i(vin_$d) from=$a to=$b"
        lappend names qp$n qb$n qc$n qd$n
    }
    sp_cmd [join $c \n]
    set v [sp_values $names]
    sp_cmd "destroy all"
    set r [dict create]
    foreach t $tests {
        lassign $t n nth tedge want
        dict set r ${n}_delay [dict get $v d$n]
        dict set r ${n}_tran [dict get $v t$n]
        dict set r ${n}_ok [expr {[dict get $v d$n] < 1e29 && [settled [dict get $v e$n] $want $vdd]}]
    }
    foreach w $windows {
        set n [lindex $w 0]
        dict set r e_$n [expr {-$vdd * ([dict get $v qp$n] + [dict get $v qb$n])}]
        dict set r qclk_$n [expr {abs([dict get $v qc$n])}]
        dict set r qd_$n [expr {abs([dict get $v qd$n])}]
    }
    return $r
}

# Clock-to-Q at clock slew CS and load: edge A captures 0, edge B captures 1 (Q rises),
# edge C captures 0 (Q falls).  D moves early in each low phase.
proc ch::c2q_point {cell corner cs load} {
    variable dslew
    set vdd [dict get [corner $corner] vdd]
    set rc [expr {$cs / 0.6}]; set rd [expr {$dslew / 0.6}]
    set S [expr {$rc + [settle $load $corner] + 0.3e-9}]
    set L [expr {$rc + $rd + 0.8e-9}]
    set tA 20e-12
    set fA [expr {$tA + $S}]
    set tB [expr {$fA + $L}]
    set fB [expr {$tB + $S}]
    set tC [expr {$fB + $L}]
    set tstop [expr {$tC + $S}]
    set ced [list [list $tA $rc $vdd] [list $fA $rc 0] [list $tB $rc $vdd] [list $fB $rc 0] [list $tC $rc $vdd]]
    set ded [list 0 [list [expr {$fA + $rc + 0.1e-9}] $rd $vdd] [list [expr {$fB + $rc + 0.1e-9}] $rd 0]]
    set r [ff_run $cell $corner $ced $ded $tstop $load \
               [list [list B 2 $tB 1 [expr {$fB - 1e-12}]] [list C 3 $tC 0]] \
               [list [list B $tB $fB] [list C $tC $tstop]]]
    if {![dict get $r B_ok] || ![dict get $r C_ok]} { die "$cell clock-to-Q at slew $cs load $load: Q did not switch" }
    set half [expr {0.5 * $load * $vdd * $vdd}]
    return [dict create delay_rise [dict get $r B_delay] tran_rise [dict get $r B_tran] \
                delay_fall [dict get $r C_delay] tran_fall [dict get $r C_tran] \
                e_rise [expr {[dict get $r e_B] - $half}] e_fall [expr {[dict get $r e_C] - $half}]]
}

# Bisection for the smallest passing x in (lo, hi]; RUN x -> dict with T_ok, T_delay.
# Pass: Q reaches the right value and its clock-to-Q delay is at most 1.1 times the
# delay at hi (the kit's violation_delay_degrade_pct 10).  12 halvings of 3-4 ns give
# about 1 ps resolution; these runs use a step of at least 5 ps.
proc ch::bisect {what run lo hi} {
    variable coarse 1
    set nom [{*}$run $hi]
    if {![dict get $nom T_ok]} { set coarse 0; die "$what: fails even at [expr {$hi * 1e9}] ns" }
    set limit [expr {1.1 * [dict get $nom T_delay]}]
    set r [{*}$run $lo]
    if {[dict get $r T_ok] && [dict get $r T_delay] <= $limit} { set coarse 0; return $lo }
    for {set i 0} {$i < 12} {incr i} {
        set m [expr {($lo + $hi) / 2}]
        set r [{*}$run $m]
        if {[dict get $r T_ok] && [dict get $r T_delay] <= $limit} { set hi $m } else { set lo $m }
    }
    set coarse 0
    return $hi
}

# Setup or hold (KIND) for D edge DIR (rise|fall) at clock slew CS and data slew DS.
# setup = time from D 50% to CLK 50% (D moves to the new value before the edge);
# hold = time from CLK 50% to D 50% (D leaves the captured value after the edge).
# Returns the constraint, or for KIND setup with lo reached, lo (a floor).
proc ch::constraint {cell corner kind dir cs ds load} {
    set vdd [dict get [corner $corner] vdd]
    set rc [expr {$cs / 0.6}]; set rd [expr {$ds / 0.6}]
    set S [expr {$rc + [settle $load $corner] + 0.3e-9}]
    set LP [expr {$rc + 2 * $rd + 1.5e-9}]
    set t1 20e-12
    set f1 [expr {$t1 + $S}]
    set t2 [expr {$f1 + $rc + $LP}]
    set c50 [expr {$t2 + $rc / 2}]
    if {$kind eq "setup"} {
        set tstop [expr {$t2 + $rc + $S}]
    } else {
        # D leaves the captured value up to 1 ns after the clock ramp: Q must still hold after that
        set tstop [expr {max($t2 + $rc + $S, $t2 + $rc + 1.0e-9 + $rd + 0.5e-9)}]
    }
    set ced [list [list $t1 $rc $vdd] [list $f1 $rc 0] [list $t2 $rc $vdd]]
    set early [expr {$f1 + $rc + 0.1e-9}]
    set up [expr {$dir eq "rise"}]
    # brackets that scale with the ramps (the ss tables reach 5 ns): at hi the data ramp is
    # over 1.2 ns before the clock ramp starts (setup) or starts 1 ns after it ends (hold);
    # at lo the data ramp starts 0.5 ns after the clock ramp (setup) or ends 1.2 ns before it
    if {$kind eq "setup"} {
        set lo [expr {-($rc + $rd) / 2 - 0.5e-9}]; set hi [expr {($rc + $rd) / 2 + 1.2e-9}]
    } else {
        set lo [expr {-($rc + $rd) / 2 - 1.2e-9}]; set hi [expr {($rc + $rd) / 2 + 1.0e-9}]
    }
    set run [list ::ch::constraint_run $cell $corner $kind $up $ced $tstop $t2 $c50 $rd $early $vdd $load]
    return [bisect "$cell $kind $dir cs $cs ds $ds" $run $lo $hi]
}
proc ch::constraint_run {cell corner kind up ced tstop t2 c50 rd early vdd load x} {
    if {$kind eq "setup"} {
        # D starts at the old value (captured by edge 1) and moves to the new at c50 - x
        set ded [list [expr {(1 - $up) * $vdd}] [list [expr {$c50 - $x - $rd / 2}] $rd [expr {$up * $vdd}]]]
        set want $up
    } else {
        # D starts at the value it leaves after the edge (so Q starts there), goes early
        # to the value to capture, and leaves it at c50 + x
        set ded [list [expr {$up * $vdd}] [list $early $rd [expr {(1 - $up) * $vdd}]] \
                     [list [expr {$c50 + $x - $rd / 2}] $rd [expr {$up * $vdd}]]]
        set want [expr {!$up}]
    }
    ff_run $cell $corner $ced $ded $tstop $load [list [list T 2 $t2 $want]]
}

# Minimum clock pulse width (50% to 50%) at clock slew CS: LEVEL 1 = high pulse, 0 = low.
# Floor: a pulse cannot be narrower than its own ramp (slew/0.6), as in the kit.
proc ch::min_pulse {cell corner level cs load} {
    variable dslew
    set vdd [dict get [corner $corner] vdd]
    set rc [expr {$cs / 0.6}]; set rd [expr {$dslew / 0.6}]
    set S [expr {$rc + [settle $load $corner] + 0.3e-9}]
    set W 3.0e-9
    set run [list ::ch::min_pulse_run $cell $corner $level $rc $rd $S $W $vdd $load]
    return [bisect "$cell min pulse width level $level cs $cs" $run $rc [expr {$rc + $W}]]
}
proc ch::min_pulse_run {cell corner level rc rd S W vdd load w} {
    set t1 20e-12
    set f1 [expr {$t1 + $S}]
    if {$level} {
        # edge 1 captures 0; D rises in the low phase; the test edge opens a high pulse of width w
        set t2 [expr {$f1 + $rc + $rd + 1.5e-9}]
        set ded [list 0 [list [expr {$f1 + $rc + 0.1e-9}] $rd $vdd]]
        set ced [list [list $t1 $rc $vdd] [list $f1 $rc 0] [list $t2 $rc $vdd] [list [expr {$t2 + $w}] $rc 0]]
        set tstop [expr {$t2 + $rc + $W + $S}]
        set tedge $t2
    } else {
        # edge 1 captures 0; CLK stays high while D rises; a low pulse of width w ends in the test edge
        set tf [expr {$t1 + $S + $rd + 0.5e-9}]
        set ded [list 0 [list [expr {$t1 + $S}] $rd $vdd]]
        set ced [list [list $t1 $rc $vdd] [list $tf $rc 0] [list [expr {$tf + $w}] $rc $vdd]]
        set tstop [expr {$tf + $rc + $W + $S}]
        set tedge [expr {$tf + $w}]
    }
    ff_run $cell $corner $ced $ded $tstop $load [list [list T 2 $tedge 1]]
}

# which=clock: CLK toggles with D = Q = 0 (Q holds): energy of the 2nd clock rise and fall.
# which=data: D toggles with CLK low (master follows, Q holds): energy of D rise and fall.
# Also the input charges (pin capacitance).
proc ch::ff_input_power {cell corner which slew load} {
    set vdd [dict get [corner $corner] vdd]
    set r [expr {$slew / 0.6}]
    set P [expr {$r + 0.8e-9}]
    set t1 20e-12
    if {$which eq "clock"} {
        set ced [list [list $t1 $r $vdd] [list [expr {$t1 + $P}] $r 0] [list [expr {$t1 + 2*$P}] $r $vdd] [list [expr {$t1 + 3*$P}] $r 0]]
        set ded [list 0]
        set a [expr {$t1 + 2 * $P}]
        set tstop [expr {$t1 + 4 * $P}]
    } else {
        set ced {}
        set ded [list 0 [list $t1 $r $vdd] [list [expr {$t1 + $P}] $r 0]]
        set a $t1
        set tstop [expr {$t1 + 2 * $P}]
    }
    set b [expr {$a + $P}]
    set res [ff_run $cell $corner $ced $ded $tstop $load {} [list [list R $a $b] [list F $b [expr {min($b + $P, $tstop)}]]]]
    set k [expr {$which eq "clock" ? "qclk" : "qd"}]
    return [dict create e_rise [dict get $res e_R] e_fall [dict get $res e_F] \
                q_in_rise [dict get $res ${k}_R] q_in_fall [dict get $res ${k}_F]]
}
