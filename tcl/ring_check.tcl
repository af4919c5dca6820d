# The proof of a ring built by we::ring (tclsh):
#   tclsh tcl/ring_check.tcl sim DIR CORNER ?-divider 0|1?
#                               ngspice on DIR/TOP.pex.spice (extracted, R and C) against
#                               2N x the mean Liberty stage delay -> DIR/sim_CORNER.txt;
#                               exit 1 when outside 10%.  -divider 1 (default) also runs
#                               the divide-by-2^K (2^(K+1) ring cycles: a longer run)
#   tclsh tcl/ring_check.tcl report DIR...    reports/rings.md from the sim_*.txt and report.txt
#   tclsh tcl/ring_check.tcl badinput         bad `make ro` arguments: each must exit non-zero
#                               with its message and leave build/ as it was
#   tclsh tcl/ring_check.tcl damage DIR CORNER  the period check on a damaged Liberty: a copy
#                               with every cell_rise and cell_fall table of the ring's gate
#                               halved must fail against the clean run's simulated period
#                               (DIR/sim_CORNER.txt, which passed); no new simulation.
#                               build/damage/ring/PARENT_RING_CORNER/verdict.txt; exit 1 if missed
# CORNER is a model corner of tcl/cells.tcl (tt, ss).  Liberty: lib/weldry__NAME.lib
# (WE_LIBDIR may point elsewhere).  Models: build/models/CORNER.spice (make models).
#
# The Liberty figure: every stage's load is the input capacitance of the pins on its
# output net (Liberty) plus the wire: the extracted top-level capacitance on that net
# (the cells' own parasitics are inside their characterised netlists).  An edge is
# walked twice round the ring (an odd loop returns it inverted after one turn), each
# stage's delay and output transition read from its arc at the incoming transition
# and its load (bilinear, linear past the table's edge), until the transitions settle;
# the sum of the 2N delays is the Liberty period, 2N x the mean stage delay.
set here [file dirname [file normalize [info script]]]
namespace eval we { variable root [file dirname $here] }
source $here/cells.tcl
source $here/util.tcl
source $here/verify/liberty.tcl
set root $we::root
set TOL 0.10

proc die {msg {code 2}} { puts stderr "ring_check: $msg"; exit $code }

proc corner_of {model} {
    dict for {name c} $we::corners { if {[dict get $c model] eq $model} { return [dict merge $c [dict create name $name]] } }
    die "unknown corner '$model'; known: [lmap {n c} $we::corners {dict get $c model}]"
}

proc libfile {name} {
    set dir $::root/lib
    if {[info exists ::env(WE_LIBDIR)] && $::env(WE_LIBDIR) ne ""} { set dir $::env(WE_LIBDIR) }
    return [file normalize $dir/weldry__$name.lib]
}

# ------------------------------------------------------------------ Liberty
proc lib_cell {lib cell} {
    set g [we::lib::groups $lib cell $cell]
    if {![llength $g]} { error "cell $cell is not in the Liberty" }
    return [lindex $g 0]
}
# pin capacitance in pF: {rise fall}
proc lib_pincap {lib cell pin} {
    set p [lindex [we::lib::groups [lib_cell $lib $cell] pin $pin] 0]
    if {$p eq ""} { error "$cell/$pin is not in the Liberty" }
    set c [we::lib::attr $p capacitance]
    set r [we::lib::attr $p rise_capacitance $c]
    set f [we::lib::attr $p fall_capacitance $c]
    if {$r eq "" || $f eq ""} { error "$cell/$pin has no capacitance in the Liberty" }
    return [list $r $f]
}
# the arc of CELL from PIN to OUT: dict table -> {idx1 idx2 values}
proc lib_arc {lib cell pin out} {
    set o [lindex [we::lib::groups [lib_cell $lib $cell] pin $out] 0]
    foreach t [we::lib::groups $o timing] {
        if {[we::lib::attr $t related_pin] ne $pin} continue
        set arc {}
        foreach tab {cell_rise cell_fall rise_transition fall_transition} {
            set g [lindex [we::lib::groups $t $tab] 0]
            if {$g eq ""} { error "$cell $pin->$out: no $tab" }
            set tpl [lindex $g 2 0]
            foreach tg [we::lib::groups $lib lu_table_template $tpl] {
                if {[we::lib::attr $tg variable_1] ne "input_net_transition" ||
                    [we::lib::attr $tg variable_2] ne "total_output_net_capacitance"} {
                    error "template $tpl: expected input_net_transition x total_output_net_capacitance"
                }
            }
            dict set arc $tab [list [we::lib::table_index $lib $g 1] [we::lib::table_index $lib $g 2] \
                                    [we::lib::rows [we::lib::attr $g values]]]
        }
        return $arc
    }
    error "$cell: no timing arc from $pin to $out in the Liberty"
}
# segment of a sorted index holding X (the end segments when X is outside)
proc seg {idx x} {
    set n [llength $idx]
    if {$n < 2} { return 0 }
    for {set i 0} {$i < $n - 2} {incr i} { if {$x < [lindex $idx [expr {$i + 1}]]} break }
    return $i
}
proc lerp {x x0 x1 y0 y1} { expr {$x1 == $x0 ? $y0 : $y0 + ($y1 - $y0) * ($x - $x0) / ($x1 - $x0)} }
proc interp {table s c} {
    lassign $table i1 i2 v
    set a [seg $i1 $s]; set b [seg $i2 $c]
    set a1 [expr {min($a + 1, [llength $i1] - 1)}]; set b1 [expr {min($b + 1, [llength $i2] - 1)}]
    set r0 [lerp $c [lindex $i2 $b] [lindex $i2 $b1] [lindex $v $a $b] [lindex $v $a $b1]]
    set r1 [lerp $c [lindex $i2 $b] [lindex $i2 $b1] [lindex $v $a1 $b] [lindex $v $a1 $b1]]
    return [lerp $s [lindex $i1 $a] [lindex $i1 $a1] $r0 $r1]
}

# ------------------------------------------------------------------ extracted wire
# Top-level capacitance per net of the extracted ring, in pF: every C of the top
# subckt with one end on the net (nodes NET and NET.xxx from the R split), the other
# end anywhere else; couplings count on both nets.
proc wire_caps {pex top} {
    set caps {}
    set in 0
    foreach line [split [string map [list "\n+" " "] [we::readfile $pex]] \n] {
        set w [regexp -all -inline {\S+} $line]
        if {[string tolower [lindex $w 0]] eq ".subckt"} { set in [expr {[lindex $w 1] eq $top}]; continue }
        if {!$in || ![string match {[Cc]*} [lindex $w 0]]} continue
        lassign $w - a b v
        set na [lindex [split $a .] 0]; set nb [lindex [split $b .] 0]
        if {$na eq $nb} continue
        set f [siunit $v]
        dict set caps $na [expr {[dict_get0 $caps $na] + $f * 1e12}]
        dict set caps $nb [expr {[dict_get0 $caps $nb] + $f * 1e12}]
    }
    return $caps
}
proc dict_get0 {d k} { expr {[dict exists $d $k] ? [dict get $d $k] : 0.0} }
proc siunit {v} {
    set v [string tolower $v]
    if {![regexp {^([-+0-9.e]+)([a-z]*)$} $v -> x u]} { error "value '$v' not understood" }
    set m [dict create "" 1 f 1e-15 p 1e-12 n 1e-9 u 1e-6 m 1e-3 k 1e3 meg 1e6]
    foreach k {meg f p n u m k} { if {[string match $k* $u]} { return [expr {$x * [dict get $m $k]}] } }
    return $x
}

# ------------------------------------------------------------------ prediction
# SIMSLEWS (optional): dict NET,rise|fall -> transition in library time units, the
# simulated edges; used instead of the Liberty's own output transitions.
proc predict {plan lib wires {simslews {}}} {
    set insts [dict get $plan insts]
    set stages [dict get $plan stages]
    set n [llength $stages]
    # receivers of each net
    set recv {}
    foreach it $insts {
        lassign $it name cell pins
        if {![we::known $cell]} continue
        set out [we::cellinfo $cell out]
        dict for {p net} $pins { if {$p ne $out} { dict lappend recv $net [list $cell $p] } }
    }
    set st {}
    foreach s $stages {
        lassign $s name cell pins pin
        set out [we::cellinfo $cell out]
        set net [dict get $pins $out]
        set cr 0.0; set cf 0.0
        foreach r [dict get $recv $net] {
            lassign [lib_pincap $lib {*}$r] a b
            set cr [expr {$cr + $a}]; set cf [expr {$cf + $b}]
        }
        set w [dict_get0 $wires $net]
        set inv [expr {$name eq "x0" ? 1 : [dict get $plan inverting]}]
        lappend st [dict create cell $cell pin $pin net $net pinrise $cr pinfall $cf wire $w inv $inv \
                        arc [lib_arc $lib $cell $pin $out]]
    }
    # walk an edge round until the transitions settle
    set edge rise; set slew 0.1
    set prev ""
    for {set lap 0} {$lap < 20} {incr lap} {
        set sum 0.0; set loads {}; set slews {}
        for {set t 0} {$t < 2 * $n} {incr t} {
            set s [lindex $st [expr {$t % $n}]]
            set oe [expr {[dict get $s inv] ? ($edge eq "rise" ? "fall" : "rise") : $edge}]
            set c [expr {[dict get $s wire] + ($oe eq "rise" ? [dict get $s pinrise] : [dict get $s pinfall])}]
            set arc [dict get $s arc]
            set innet [dict get [lindex $st [expr {($t - 1 + $n) % $n}]] net]
            if {[dict exists $simslews $innet,$edge]} { set slew [dict get $simslews $innet,$edge] }
            set d [interp [dict get $arc cell_$oe] $slew $c]
            lappend slews $slew
            set slew [interp [dict get $arc ${oe}_transition] $slew $c]
            set sum [expr {$sum + $d}]
            lappend loads $c
            set edge $oe
        }
        if {$prev ne "" && abs($sum - $prev) < 1e-6 * $sum} break
        set prev $sum
    }
    set m [expr {2.0 * $n}]
    set wsum 0.0
    foreach s $st { set wsum [expr {$wsum + [dict get $s wire]}] }
    return [dict create period $sum stage [expr {$sum / $m}] load [expr {[tcl::mathop::+ {*}$loads] / $m}] \
        wire [expr {$wsum / $n}] slew [expr {[tcl::mathop::+ {*}$slews] / $m}]]
}

# ------------------------------------------------------------------ simulation
proc subckt_ports {file top} {
    foreach line [split [string map [list "\n+" " "] [we::readfile $file]] \n] {
        set w [regexp -all -inline {\S+} $line]
        if {[string tolower [lindex $w 0]] eq ".subckt" && [lindex $w 1] eq $top} { return [lrange $w 2 end] }
    }
    error "no .subckt $top in $file"
}

# ngspice: EN rises at 0.2 ns; the ring period from the rising crossings of r0
# (M cycles from the first); with DIVIDER, OUT's period from its 2nd and 3rd crossings (this
# needs 2^(K+1) ring cycles).
proc simulate {plan dir corner pex guess divider} {
    set top [dict get $plan top]
    set vdd [dict get $corner vdd]
    set model [dict get $corner model]
    set k [dict get $plan divide]
    set run $dir/sim_$model
    file delete -force $run
    file mkdir $run
    # one thread: ngspice built with OpenMP otherwise spins a second thread while it
    # waits (the characteriser measured twice the CPU for the same run, tcl/char/lib.tcl)
    we::writefile $run/.spiceinit "[we::readfile $::root/build/models/spinit]set num_threads=1\n"
    # the period over M cycles of r0 from its first rising crossing: the ring starts from
    # one clean edge (the nodeset), and on we_nand2_1 N=31 the first cycle from the 1st
    # crossing gave the same period to 5 digits as three from the 2nd, at 61% of the CPU
    set M 2
    set cycles [expr {1 + $M}]
    if {$k > 0 && $divider} { set cycles [expr {max($cycles, (2 << $k) + 3)}] }
    # GUESS (the Liberty period) sets the length; a ring slower than it by more than
    # the margin is run again twice as long (see cmd_sim)
    set tstop [expr {0.3e-9 + $cycles * $guess * 1.15}]
    # the step follows the stage delay (a sixth of it), not the period: a step of a
    # fiftieth of the period (ngspice's default limit) blurred N=101's edges and gave a
    # period 5% long; a sixth is within 0.2% of a twentieth at N=31 (we_nand2_1 N=31 tt:
    # a third +0.5%, a twelfth -0.12% against a sixth)
    set step [expr {$guess / (2.0 * [dict get $plan n]) / 6.0}]
    set conns {}
    foreach p [subckt_ports $pex $top] {
        switch -- $p { VPWR { lappend conns vdd } VGND { lappend conns 0 } EN { lappend conns en } OUT { lappend conns out } default { error "unexpected port $p of $top" } }
    }
    set half [expr {$vdd / 2.0}]
    set s "* ring $top at $model: written by tcl/ring_check.tcl\n"
    append s ".include $::root/build/models/$model.spice\n.include $pex\n"
    append s ".temp [dict get $corner temp]\n"
    # the sparse KLU solver: on we_oai22_1 N=31 tt (2665 R, 6584 C) the same period and
    # slews to 7 digits in 50 s instead of 126 s
    append s ".options klu\n"
    append s "vdd vdd 0 $vdd\nven en 0 pwl(0 0 0.2n 0 0.25n $vdd)\n"
    append s "xr [join $conns] $top\ncout out 0 5f\n"
    # the ring's static state with EN low (NAND output high), so the operating point
    # converges at once and the ring starts from one clean edge
    set ns {}
    set v 1
    for {set i 0} {$i < [dict get $plan n]} {incr i} {
        lappend ns "v(xr.r$i)=[expr {$v ? $vdd : 0}]"
        if {[dict get $plan inverting]} { set v [expr {!$v}] }
    }
    append s ".nodeset [join $ns]\n"
    append s ".tran $step $tstop\n.control\nrun\n"
    # every ring node's transition (20-80%) on its second edges
    set lo [expr {0.2 * $vdd}]; set hi [expr {0.8 * $vdd}]
    for {set i 0} {$i < [dict get $plan n]} {incr i} {
        append s "meas tran sr$i trig v(xr.r$i) val=$lo rise=2 targ v(xr.r$i) val=$hi rise=2\n"
        append s "meas tran sf$i trig v(xr.r$i) val=$hi fall=2 targ v(xr.r$i) val=$lo fall=2\n"
    }
    append s "meas tran ta when v(xr.r0)=$half rise=1\n"
    append s "meas tran tb when v(xr.r0)=$half rise=[expr {1 + $M}]\n"
    if {$k > 0 && $divider} {
        # crossings 2 and 3: half an OUT period (the first may be a latch settling)
        append s "meas tran oa when v(out)=$half cross=2\nmeas tran ob when v(out)=$half cross=3\n"
    }
    append s ".endc\n.end\n"
    we::writefile $run/ring.sp $s
    set here [pwd]
    cd $run
    set t0 [clock milliseconds]
    catch {exec ngspice -b ring.sp >& ngspice.log}
    set secs [expr {([clock milliseconds] - $t0) / 1000.0}]
    cd $here
    set log [we::readfile $run/ngspice.log]
    set r [dict create secs $secs]
    foreach v {ta tb oa ob} {
        if {[regexp -line "^$v\\s*=\\s*(\[-+0-9.eE\]+)" $log -> x]} { dict set r $v $x }
    }
    set sl {}
    foreach {- e i x} [regexp -all -line -inline {^s([rf])(\d+)\s*=\s*([-+0-9.eE]+)} $log] {
        dict set sl r$i,[expr {$e eq "r" ? "rise" : "fall"}] $x
    }
    dict set r slews $sl
    if {![dict exists $r ta] || ![dict exists $r tb]} {
        error "ngspice gave no ring period (see $run/ngspice.log)"
    }
    dict set r period [expr {([dict get $r tb] - [dict get $r ta]) / $M}]
    if {$k > 0 && [dict exists $r oa] && [dict exists $r ob]} {
        dict set r outperiod [expr {2 * ([dict get $r ob] - [dict get $r oa])}]
    }
    return $r
}

# The Liberty FILE read and the ring's period predicted from it: {lib time-unit-in-ns prediction}
proc lib_prediction {file plan pex top} {
    set lib [we::lib::library [we::lib::parse $file]]
    set tu [we::lib::time_ns $lib]
    set cu [we::lib::attr $lib capacitive_load_unit]
    if {[lindex $cu 1] ne "pf" || [lindex $cu 0] != 1} { error "capacitive_load_unit $cu: expected 1 pf" }
    return [list $lib $tu [predict $plan $lib [wire_caps $pex $top]]]
}

proc cmd_sim {dir model divider} {
    global TOL
    set dir [file normalize $dir]
    if {![file exists $dir/plan.tcl]} { die "no ring in $dir (make ro G=GATE N=N first)" }
    set plan [we::readfile $dir/plan.tcl]
    set corner [corner_of $model]
    set top [dict get $plan top]
    set pex $dir/$top.pex.spice
    if {![file exists $::root/build/models/$model.spice]} { die "no build/models/$model.spice (make models)" }
    set out $dir/sim_$model.txt
    set res [dict create gate [dict get $plan gate] stages [dict get $plan n] corner [dict get $corner name] \
        divide [dict get $plan divide] divider_simulated [expr {$divider && [dict get $plan divide] > 0}]]
    set why {}
    # the Liberty figure first: it sets the simulated time
    set lf [libfile [dict get $corner name]]
    dict set res liberty $lf
    set pred ""
    if {![file exists $lf]} {
        lappend why "no Liberty $lf"
    } elseif {[catch {lassign [lib_prediction $lf $plan $pex $top] lib tu pred} msg]} {
        lappend why "Liberty: $msg"
        set pred ""
    }
    if {$pred ne ""} {
        set guess [expr {[dict get $pred period] * $tu * 1e-9}]
    } else {
        # no figure to go by: 70 ps a stage at tt, twice that at ss
        set guess [expr {2 * [dict get $plan n] * ($model eq "tt" ? 70e-12 : 140e-12)}]
    }
    # a second run twice as long when the first ended before the edges it needs
    set sim {}
    set k [dict get $plan divide]
    foreach g [list $guess [expr {2 * $guess}]] {
        if {[catch {simulate $plan $dir $corner $pex $g $divider} r]} { set err $r; continue }
        set sim $r
        if {!($k > 0 && $divider) || [dict exists $sim outperiod]} break
    }
    if {![dict size $sim]} { lappend why $err }
    if {[dict exists $sim period]} {
        dict set res period_sim_ns [format %.4f [expr {[dict get $sim period] * 1e9}]]
        dict set res f_ring_mhz [format %.1f [expr {1e-6 / [dict get $sim period]}]]
        dict set res sim_s [dict get $sim secs]
    }
    if {$pred ne ""} {
        dict set res period_lib_ns [format %.4f [expr {[dict get $pred period] * $tu}]]
        dict set res stage_lib_ps [format %.2f [expr {[dict get $pred stage] * $tu * 1000}]]
        dict set res load_ff [format %.3f [expr {[dict get $pred load] * 1000}]]
        dict set res wire_ff [format %.3f [expr {[dict get $pred wire] * 1000}]]
        dict set res slew_ps [format %.1f [expr {[dict get $pred slew] * $tu * 1000}]]
    }
    # the same Liberty tables at the simulated transitions (a figure, not the check)
    if {$pred ne "" && [dict exists $sim slews] && [dict size [dict get $sim slews]] == 2 * [dict get $plan n]} {
        set ss {}
        dict for {k v} [dict get $sim slews] { dict set ss $k [expr {$v * 1e9 / $tu}] }
        set p2 [predict $plan $lib [wire_caps $pex $top] $ss]
        dict set res period_lib_simslew_ns [format %.4f [expr {[dict get $p2 period] * $tu}]]
        dict set res slew_sim_ps [format %.1f [expr {[dict get $p2 slew] * $tu * 1000}]]
        if {[dict exists $res period_sim_ns]} {
            dict set res error_simslew_pct [format %+.2f [expr {([dict get $res period_sim_ns] / [dict get $res period_lib_simslew_ns] - 1) * 100}]]
        }
    }
    if {[dict exists $res period_sim_ns] && [dict exists $res period_lib_ns]} {
        set e [expr {[dict get $res period_sim_ns] / [dict get $res period_lib_ns] - 1.0}]
        dict set res error_pct [format %+.2f [expr {$e * 100}]]
        if {abs($e) > $TOL} { lappend why "period [dict get $res period_sim_ns] ns is [format %+.1f [expr {$e*100}]]% from 2N x the Liberty stage delay ([dict get $res period_lib_ns] ns)" }
    }
    set k [dict get $plan divide]
    if {$k > 0 && $divider && [dict exists $sim period]} {
        if {![dict exists $sim outperiod]} {
            lappend why "no OUT edges from the divide-by-[expr {1 << $k}]"
        } else {
            set ratio [expr {[dict get $sim outperiod] / [dict get $sim period]}]
            dict set res out_period_ns [format %.3f [expr {[dict get $sim outperiod] * 1e9}]]
            dict set res out_ratio [format %.3f $ratio]
            if {abs($ratio / (1 << $k) - 1.0) > 0.02} { lappend why "OUT period is [format %.3f $ratio] ring periods, not [expr {1 << $k}]" }
        }
    }
    dict set res result [expr {[llength $why] ? "FAIL" : "PASS"}]
    set txt ""
    dict for {a b} $res { append txt "$a $b\n" }
    foreach w $why { append txt "why $w\n" }
    set tmp $out.tmp
    we::writefile $tmp $txt
    file rename -force $tmp $out
    puts "ring [dict get $plan gate] N=[dict get $plan n] [dict get $corner name]: [dict get $res result]\
[expr {[dict exists $res period_sim_ns] ? "sim [dict get $res period_sim_ns] ns" : ""}]\
[expr {[dict exists $res period_lib_ns] ? "lib [dict get $res period_lib_ns] ns" : ""}]\
[expr {[dict exists $res error_pct] ? "([dict get $res error_pct]%)" : ""}] [join $why {; }]"
    return [expr {[llength $why] == 0}]
}

# ------------------------------------------------------------------ damage
# A Liberty copy with every cell_rise/cell_fall table of CELL halved; returns its text
proc halve_delays {text cell} {
    set ci [string first "    cell (\"$cell\") \{" $text]
    if {$ci < 0} { error "cell $cell is not in the Liberty" }
    set ce [string first "\n    cell (" $text [expr {$ci + 10}]]
    if {$ce < 0} { set ce [string length $text] }
    set n 0
    set at $ci
    while {1} {
        set a [string first "cell_rise (" $text $at]
        set b [string first "cell_fall (" $text $at]
        set a [expr {$a < 0 ? $b : ($b < 0 ? $a : min($a, $b))}]
        if {$a < 0 || $a > $ce} break
        set va [string first "values(" $text $a]
        set vb [string first ");" $text $va]
        set vals [string range $text $va $vb]
        set h [subst -nobackslashes -novariables [regsub -all {[-0-9.]+(?:e-?[0-9]+)?} $vals {[expr {0.5 * &}]}]]
        set text [string replace $text $va $vb $h]
        set ce [expr {$ce + [string length $h] - [string length $vals]}]
        set at [expr {$va + [string length $h]}]
        incr n
    }
    if {$n == 0} { error "no delay table of $cell" }
    return $text
}
# where the damaged copy of ring DIR at MODEL goes: named by the ring's folder and its parent
# (build/ro/we_inv_1_31 -> build/damage/ring/ro_we_inv_1_31_tt), so rings built elsewhere
# (we::ring -out) do not overwrite the CI rings' verdicts
proc damage_dir {dir model} {
    return $::root/build/damage/ring/[file tail [file dirname $dir]]_[file tail $dir]_$model
}
proc cmd_damage {dir model} {
    global TOL
    set dir [file normalize $dir]
    set corner [corner_of $model]
    set f $dir/sim_$model.txt
    if {![file exists $f]} { die "no $f (run: tclsh tcl/ring_check.tcl sim $dir $model)" }
    set clean [readkv $f]
    set plan [we::readfile $dir/plan.tcl]
    set top [dict get $plan top]
    set gate [dict get $plan gate]
    set out [damage_dir $dir $model]
    file delete -force $out
    file mkdir $out
    set verdict {}
    if {[g $clean result] ne "PASS"} {
        set verdict [list MISSED "the clean ring did not pass ($f)"]
    } else {
        set lf [libfile [dict get $corner name]]
        set copy $out/[file tail $lf]
        we::writefile $copy [halve_delays [we::readfile $lf] $gate]
        lassign [lib_prediction $copy $plan $dir/$top.pex.spice $top] - tu pred
        set plib [expr {[dict get $pred period] * $tu}]
        set psim [g $clean period_sim_ns]
        set e [expr {$psim / $plib - 1.0}]
        set fig "sim [format %.4f $psim] ns against [format %.4f $plib] ns from the copy ([format %+.1f [expr {$e * 100}]]%), clean [g $clean period_lib_ns] ns ([g $clean error_pct]%)"
        set verdict [list [expr {abs($e) > $TOL ? "CAUGHT" : "MISSED"}] $fig]
    }
    set line "[lindex $verdict 0] ring [file tail $dir] $model: $gate delays halved: [lindex $verdict 1]"
    we::writefile $out/verdict.txt "$line\n"
    puts $line
    return [expr {[lindex $verdict 0] eq "CAUGHT"}]
}

# ------------------------------------------------------------------ report
proc readkv {f} { we::readkv $f {why failed} }
proc g {d k} { if {[dict exists $d $k]} { return [dict get $d $k] }; return "-" }

proc cmd_report {dirs} {
    set corners {}
    dict for {name c} $we::corners { lappend corners [dict get $c model] }
    set main {}; set sweep {}
    foreach d $dirs {
        set rep [readkv $d/report.txt]
        set name [file tail $d]
        if {![regexp {^(.*)_(\d+)$} $name -> gate n]} continue
        if {![dict size $rep]} { set rep [readkv $d.failed/report.txt] }
        set row [dict create gate $gate n $n rep $rep dir $d]
        foreach m $corners { dict set row $m [readkv $d/sim_$m.txt] }
        if {$n == 31} { lappend main $row }
        lappend sweep $row
    }
    set s "# Ring oscillators\n\nGenerated by `make ro-check` (tcl/ring.tcl builds, tcl/ring_check.tcl simulates and\nwrites this file). "
    append s "Each ring: stage 0 we_nand2_1 (EN), N-1 stages of the gate, output path\nwe_buf_1, divide-by-2^K, we_buf_2. "
    append s "Simulated: ngspice on the Magic extraction with R and C, EN rising\nat 0.2 ns, period over 2 cycles of r0 from its first rising crossing. "
    append s "Liberty: 2N x the mean stage delay from\nlib/weldry__CORNER.lib at each stage's load (pin capacitance of its fanout plus the extracted\n"
    append s "top-level wire) and its incoming transition, the transitions themselves from the\n"
    append s "Liberty's transition tables walked round the ring. Pass: within 10%. The column 'error at\n"
    append s "sim transitions' reads the same delay tables at the transitions ngspice measured on\n"
    append s "every ring node (a figure for diagnosis, not the check). Load and wire: mean per stage,\n"
    append s "tt. OUT / ring: OUT's period over the ring's (2^K expected), where the divider was simulated.\n\n"
    set libs {}
    foreach r $sweep { foreach m $corners { set l [g [dict get $r $m] liberty]; if {$l ne "-"} { dict set libs $l 1 } } }
    append s "Liberty read: [join [lmap l [dict keys $libs] {string map [list $::root/ {}] $l}] {, }].\n\n"
    append s "## Every gate, N = 31\n\n"
    append s "| gate | area um2 | DRC Magic / KLayout | LVS |"
    foreach m $corners { append s " $m sim ns | $m Liberty ns | $m error | $m error at sim transitions |" }
    append s " f tt MHz | OUT / ring | load fF | wire fF | result |\n|---|---|---|---|"
    foreach m $corners { append s "---|---|---|---|" }
    append s "---|---|---|---|---|\n"
    foreach r [lsort -command {apply {{a b} {string compare [dict get $a gate] [dict get $b gate]}}} $main] {
        set rep [dict get $r rep]
        set area [expr {[dict exists $rep width_um] ? [format %.1f [expr {[dict get $rep width_um] * [dict get $rep height_um]}]] : "-"}]
        set ok [expr {[g $rep result] eq "PASS"}]
        append s "| [dict get $r gate] | $area | [g $rep drc_magic] / [g $rep drc_klayout] | [g $rep lvs] |"
        foreach m $corners {
            set c [dict get $r $m]
            append s " [g $c period_sim_ns] | [g $c period_lib_ns] | [g $c error_pct]% | [g $c error_simslew_pct]% |"
            if {[g $c result] ne "PASS"} { set ok 0 }
        }
        set tt [dict get $r [lindex $corners 0]]
        append s " [g $tt f_ring_mhz] | [g $tt out_ratio] | [g $tt load_ff] | [g $tt wire_ff] | [expr {$ok ? "PASS" : "FAIL"}] |\n"
    }
    # the damaged Liberty (ring_check.tcl damage, run by make ro-check)
    set dv {}
    foreach r $main {
        foreach m $corners {
            set f [damage_dir [file normalize [dict get $r dir]] $m]/verdict.txt
            if {[file exists $f]} { lappend dv [string trim [we::readfile $f]] }
        }
    }
    if {[llength $dv]} {
        set nc [llength [lsearch -all $dv CAUGHT*]]
        append s "\nDamaged copy (`tclsh tcl/ring_check.tcl damage DIR CORNER`, run by `make ro-check`): the Liberty with every "
        append s "cell_rise and cell_fall table of the ring's gate halved, against the same simulated period: "
        append s "caught $nc of [llength $dv] (each must fail the 10% check).\n"
    }
    # the sweep: the gate with the most lengths
    set count {}
    foreach r $sweep { dict incr count [dict get $r gate] }
    set best ""; set bn 0
    dict for {gname c} $count { if {$c > $bn} { set best $gname; set bn $c } }
    if {$bn > 1} {
        append s "\n## Period against N: $best\n\n| N |"
        foreach m $corners { append s " $m sim ns | $m Liberty ns | $m error | $m error at sim transitions | $m sim ps / stage edge |" }
        append s "\n|---|"
        foreach m $corners { append s "---|---|---|---|---|" }
        append s "\n"
        foreach r [lsort -command {apply {{a b} {expr {[dict get $a n] - [dict get $b n]}}}} $sweep] {
            if {[dict get $r gate] ne $best} continue
            append s "| [dict get $r n] |"
            foreach m $corners {
                set c [dict get $r $m]
                set per [g $c period_sim_ns]
                append s " $per | [g $c period_lib_ns] | [g $c error_pct]% | [g $c error_simslew_pct]% | [expr {$per eq "-" ? "-" : [format %.2f [expr {$per * 1000 / (2.0 * [dict get $r n])}]]}] |"
            }
            append s "\n"
        }
    }
    set fails {}
    foreach r $sweep {
        foreach m $corners {
            foreach w [g [dict get $r $m] why] { if {$w ne "-"} { lappend fails "[dict get $r gate] N=[dict get $r n] $m: $w" } }
        }
        foreach w [g [dict get $r rep] failed] { if {$w ne "-"} { lappend fails "[dict get $r gate] N=[dict get $r n] build: $w" } }
        if {![dict size [dict get $r rep]]} {
            # the build's own message, when it left one
            set d [file dirname [dict get $r dir]]/[dict get $r gate]_[dict get $r n].failed/magic.log
            set msg ""
            if {[file exists $d]} { regexp -line {^weldry: (.*)$} [we::readfile $d] -> msg }
            lappend fails "[dict get $r gate] N=[dict get $r n]: not built[expr {$msg ne "" ? ": $msg" : ""}]"
        }
        foreach m $corners {
            if {![dict size [dict get $r $m]]} { lappend fails "[dict get $r gate] N=[dict get $r n] $m: not simulated" }
        }
    }
    if {[llength $fails]} {
        append s "\n## Failures\n\n"
        foreach f $fails { append s "- $f\n" }
    }
    we::writefile $::root/reports/rings.md $s
    puts "reports/rings.md: [llength $main] rings at N=31, [llength $fails] failure(s)"
    return [expr {[llength $fails] == 0}]
}

# ------------------------------------------------------------------ bad input
# Each bad `make ro` must exit non-zero, say what is wrong, and leave build/ as it was.
# build/ as `make ro` could touch it: the names at its top, everything in build/ro
# (other work may change the rest of build/ meanwhile)
proc snapshot {} {
    set out [lsort [lmap f [glob -nocomplain -directory $::root/build *] {file tail $f}]]
    foreach f [glob -nocomplain -directory $::root/build/ro *] {
        lappend out ro/[file tail $f] [file mtime $f]
        if {[file isdirectory $f]} { foreach g [lsort [glob -nocomplain -directory $f *]] { lappend out [file tail $g] [file mtime $g] } }
    }
    return $out
}
proc cmd_badinput {} {
    set cases {
        {G=nosuch N=31}              {unknown gate 'nosuch'}
        {N=31}                       {give a gate}
        {G=we_inv_1 N=30}            {stages 30 is even}
        {G=we_inv_1 N=1}             {stages 1: a ring needs at least 3 stages}
        {G=we_inv_1 N=-3}            {stages -3: a ring needs at least 3 stages}
        {G=we_inv_1 N=x}             {stages 'x' is not an integer}
        {G=we_tiehi_1 N=31}          {'we_tiehi_1' is a tie cell, not a gate}
        {G=we_tspcff_1 N=31}         {'we_tspcff_1' is a seq cell, not a gate}
        {G=we_inv_1 N=31 K=13}       {divide '13': give K in 0..12}
        {G=we_inv_1 N=31 K=-1}       {divide '-1': give K in 0..12}
        {G=we_nand2_1 N=31 INPUT=C}  {unknown input pin 'C' of we_nand2_1}
        {G=we_inv_1 N=31 ENABLE=Z}   {unknown enable pin 'Z' of we_nand2_1}
        {G=we_inv_1 N=31 FLOP=we_inv_1} {flip-flop 'we_inv_1': the divider takes}
    }
    set fails 0
    foreach {args want} $cases {
        set before [snapshot]
        set rc [catch {exec make -C $::root --no-print-directory ro {*}$args 2>@1} out]
        set after [snapshot]
        set why ""
        if {!$rc} { set why "exited 0" } \
        elseif {[string first $want $out] < 0} { set why "said '[string trim $out]', not '$want'" } \
        elseif {$before ne $after} { set why "changed build/" }
        if {$why ne ""} { puts "ro bad input: make ro $args $why"; incr fails } \
        else { puts "ok: make ro $args -> [lindex [split [string trim $out] \n] 0]" }
    }
    return [expr {$fails == 0}]
}

set cmd [lindex $argv 0]
switch -- $cmd {
    sim {
        lassign [lrange $argv 1 end] dir model
        set opts [dict merge {-divider 1} [lrange $argv 3 end]]
        if {$dir eq "" || $model eq "" || [dict keys $opts] ne "-divider" || ![string is boolean -strict [dict get $opts -divider]]} {
            die "usage: tclsh tcl/ring_check.tcl sim DIR CORNER ?-divider 0|1?"
        }
        exit [expr {[cmd_sim $dir $model [dict get $opts -divider]] ? 0 : 1}]
    }
    report { exit [expr {[cmd_report [lrange $argv 1 end]] ? 0 : 1}] }
    badinput { exit [expr {[cmd_badinput] ? 0 : 1}] }
    damage {
        lassign [lrange $argv 1 end] dir model
        if {$dir eq "" || $model eq "" || [llength $argv] != 3} { die "usage: tclsh tcl/ring_check.tcl damage DIR CORNER" }
        exit [expr {[cmd_damage $dir $model] ? 0 : 1}]
    }
    default { die "usage: tclsh tcl/ring_check.tcl sim DIR CORNER | report DIR... | badinput | damage DIR CORNER" }
}
