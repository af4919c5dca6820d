# make sr-sim MODE=1x32|4x8 CORNER=tt|ss ACT=0|12.5|100 [FF=tspc|tg|dfxtp]
# ngspice on the Magic-extracted routed register (flattened, with parasitics: cells and
# routing) at 1.8 V and 50 MHz.  The LFSR pattern tests/cases/lfsr_ACT.txt is shifted
# in; the output stream must equal the input delayed by the chain length, bit for bit.
# Also measured: average supply power while shifting (from VDD: flip-flops, clock
# buffers and wires; the ideal D and CLK sources' own charge is not counted) and the
# leakage with the clock stopped.  Result: build/sr/MODE[_FF]/sim/CORNER_ACT.txt.
source [file join [file dirname [file normalize [info script]]] .. flow.tcl]
source [file join $blk::here sr gen.tcl]

namespace eval srsim {
    variable period 20.0
    variable vdd 1.8
    variable edge 0.1
    variable corners {tt {tt 25} ss {ss 100}}
    variable acts {0 12.5 100}
    variable cload 0.005
    # bits compared per chain after the chain is filled (sets the simulated length)
    variable compare 48
}

# Flattened extraction with parasitics (cached next to the routed result).
proc srsim::pex {work top} {
    set gds [blk::results [dict create work $work name $top]]/6_final.gds
    if {![file exists $gds]} { error "no routed block $gds: run make sr first" }
    set out $work/pex
    set sp $out/$top.pex.spice
    # two sr-sim runs of one register (tt and ss side by side) must not both extract into
    # one folder: the first takes a lock file, the other waits for it to go
    set lock $work/pex.lock
    for {set i 0} {[catch {close [open $lock {WRONLY CREAT EXCL}]}]} {incr i} {
        if {$i > 900} { error "$lock held for 30 min: remove it if no extraction runs" }
        after 2000
    }
    if {[catch {pex_locked $gds $out $sp $top} r]} { file delete $lock; error $r }
    file delete $lock
    return $r
}
proc srsim::pex_locked {gds out sp top} {
    if {[file exists $sp] && [file mtime $sp] >= [file mtime $gds]} { return [list $sp 0] }
    file delete -force $out
    file mkdir $out
    set t0 [clock milliseconds]
    blk::magic $blk::here/magic_signoff.tcl $out/magic.log [list WE_GDS $gds WE_TOP $top WE_OUT $out WE_STEPS pex]
    if {![file exists $sp]} { error "Magic wrote no $sp; see $out/magic.log" }
    return [list $sp [expr {([clock milliseconds] - $t0) / 1000.0}]]
}

proc srsim::streams {act} {
    set f $we::root/tests/cases/lfsr_$act.txt
    if {![file exists $f]} { error "no pattern $f (make writes it: tclsh blocks/sr/lfsr.tcl $act $f)" }
    set s {}
    foreach line [split [we::readfile $f] \n] {
        if {[regexp {^stream(\d+)\s+([01]+)$} $line -> k bits]} { dict set s $k $bits }
    }
    return $s
}

# PWL of a bit stream: bit i holds during [i*T, (i+1)*T), edges at the clock's falling edge.
proc srsim::pwl {bits} {
    variable period; variable vdd; variable edge
    set v [expr {[string index $bits 0] * $vdd}]
    set p "0 $v"
    for {set i 1} {$i < [string length $bits]} {incr i} {
        set nv [expr {[string index $bits $i] * $vdd}]
        if {$nv != $v} {
            set t [expr {$i * $period}]
            append p " ${t}n $v [expr {$t + $edge}]n $nv"
            set v $nv
        }
    }
    return $p
}

# ports of the extracted (flattened: TOP_flat) subcircuit, in order
proc srsim::ports {sp top} {
    set text [string map [list "\n+" " "] [we::readfile $sp]]
    if {![regexp -line "^\\.subckt\\s+${top}_flat\\s+(.*)$" $text -> ports]} { error "no .subckt ${top}_flat in $sp" }
    return [regexp -all -inline {\S+} $ports]
}

# One simulation; returns a dict of results (also written to the result file).
proc srsim::run {work top mode corner act} {
    variable period; variable vdd; variable edge; variable corners; variable cload; variable compare
    lassign [dict get $corners $corner] model temp
    set models $we::root/build/models/$model.spice
    if {![file exists $models]} { error "no $models (make models)" }
    lassign [pex $work $top] sp tpex
    set ports [ports $sp $top]
    set nchains [expr {$mode eq "1x32" ? 1 : 4}]
    set len [expr {32 / $nchains}]
    set st [streams $act]
    set ncyc [expr {min($len - 1 + $compare, [string length [dict get $st 0]])}]
    dict for {k v} $st { dict set st $k [string range $v 0 [expr {$ncyc - 1}]] }
    set sim $work/sim
    file mkdir $sim
    file copy -force $we::root/build/models/spinit $sim/.spiceinit
    set name ${corner}_$act
    # clock: rising at T/2 + k*T, so D (changing at k*T) is captured mid-bit
    set tstop [expr {$ncyc * $period}]
    set tleak 300.0
    set d "* $top: $mode, corner $corner, activity $act %, written by blocks/sr/sim.tcl\n"
    # gmin 1e-15 (default 1e-12): the default's shunts across ~1600 junctions made up
    # about a quarter of the measured leakage of the 32-flip-flop register (ss, 100 C)
    append d ".include $models\n.include $sp\n.temp $temp\n.option noinit klu gmin=1e-15\n"
    append d "Vdd VDD 0 $vdd\nVss VSS 0 0\n"
    append d "Vclk CLK 0 PULSE(0 $vdd [expr {$period/2}]n ${edge}n ${edge}n [expr {$period/2 - $edge}]n ${period}n $ncyc)\n"
    set ins {}; set outs {}
    for {set k 0} {$k < $nchains} {incr k} {
        set din [expr {$nchains == 1 ? "D" : "D$k"}]
        set qout [expr {$nchains == 1 ? "Q" : "Q$k"}]
        append d "V$din $din 0 PWL([pwl [dict get $st $k]])\n"
        append d "C$qout $qout 0 ${cload}p\n"
        lappend ins $din; lappend outs $qout
    }
    foreach p $ports {
        if {$p ni [concat CLK VDD VSS $ins $outs]} { error "unexpected port $p of $top" }
    }
    append d "X1 [join $ports] ${top}_flat\n"
    set t1 [expr {$len * $period}]
    # step ceiling 1 ns (the 100 ps edges get finer steps from the error control);
    # tstep alone would also be the ceiling and cost 10x the time
    append d ".control\nset num_threads=2\ntran 0.1n [expr {$tstop + $tleak}]n 0 1n\nrusage all\n"
    append d "meas tran iavg avg i(Vdd) from=${t1}n to=${tstop}n\n"
    append d "meas tran ileak avg i(Vdd) from=[expr {$tstop + $tleak - 50}]n to=[expr {$tstop + $tleak}]n\n"
    append d "print iavg ileak > $sim/$name.meas\n"
    append d "linearize [join [lmap o $outs {string cat v( $o )}]]\n"
    append d "set wr_singlescale\nwrdata $sim/$name.out [join [lmap o $outs {string cat v( $o )}]]\n.endc\n.end\n"
    we::writefile $sim/$name.cir $d
    set t0 [clock milliseconds]
    set here [pwd]
    cd $sim
    set rc [catch {exec ngspice -b $sim/$name.cir >& $sim/$name.log} msg]
    cd $here
    set tsim [expr {([clock milliseconds] - $t0) / 1000.0}]
    if {![file exists $sim/$name.meas] || ![file exists $sim/$name.out]} { error "ngspice failed; see $sim/$name.log" }
    # sample each output just before the next rising edge: after edge k (at T/2 + kT)
    # the last flip-flop holds bit k - len + 1 of its chain's input
    set rows {}
    foreach line [split [we::readfile $sim/$name.out] \n] {
        set w [regexp -all -inline {\S+} $line]
        if {[llength $w] == [llength $outs] + 1} { lappend rows $w }
    }
    set errors 0; set compared 0; set firstbad ""
    set r [dict create]
    set got {}
    for {set k 0} {$k < $nchains} {incr k} {
        set in [dict get $st $k]
        set g ""
        for {set e 0} {$e < $ncyc} {incr e} {
            set ts [expr {($e + 1) * $period + $period/2 - 1.0}]
            set v [sample $rows $ts [expr {$k + 1}]]
            set bit [expr {$v > $vdd/2 ? 1 : 0}]
            # a sample within 10% of a rail, else it counts as an error
            if {$v > 0.1*$vdd && $v < 0.9*$vdd} { set bit x }
            append g $bit
            set src [expr {$e - $len + 1}]
            if {$src < 0} continue
            incr compared
            if {$bit ne [string index $in $src]} {
                incr errors
                if {$firstbad eq ""} { set firstbad "chain $k edge $e" }
            }
        }
        lappend got $g
    }
    set meas [we::readfile $sim/$name.meas]
    regexp {iavg\s*=\s*(\S+)} $meas -> iavg
    regexp {ileak\s*=\s*(\S+)} $meas -> ileak
    set p [expr {-$iavg * $vdd}]
    set pl [expr {-$ileak * $vdd}]
    set togg 0
    for {set k 0} {$k < $nchains} {incr k} { incr togg [lfsr_toggles [dict get $st $k]] }
    dict set r top $top
    dict set r mode $mode
    dict set r corner "$corner ($model, $temp C, $vdd V)"
    dict set r activity_nominal $act
    dict set r activity_measured [format %.4f [expr {double($togg) / ($nchains * ($ncyc - 1))}]]
    dict set r cycles $ncyc
    dict set r bits_compared $compared
    dict set r bit_errors $errors
    dict set r first_error $firstbad
    dict set r power_uW [format %.4f [expr {$p * 1e6}]]
    dict set r power_per_ff_uW [format %.5f [expr {$p * 1e6 / 32}]]
    dict set r leakage_nW [format %.4f [expr {$pl * 1e9}]]
    dict set r leakage_per_ff_nW [format %.5f [expr {$pl * 1e9 / 32}]]
    dict set r time_pex_s $tpex
    dict set r time_sim_s $tsim
    dict set r result [expr {$errors == 0 && $compared > 0 ? "PASS" : "FAIL"}]
    set txt ""
    dict for {k v} $r { append txt "$k $v\n" }
    for {set k 0} {$k < $nchains} {incr k} { append txt "in$k  [dict get $st $k]\nout$k [lindex $got $k]\n" }
    we::writefile $sim/$name.txt $txt
    return $r
}

proc srsim::lfsr_toggles {s} {
    set t 0
    for {set i 1} {$i < [string length $s]} {incr i} {
        if {[string index $s $i] ne [string index $s [expr {$i-1}]]} { incr t }
    }
    return $t
}

# value of column COL at time TS (ns) from linearized rows {time v1 v2 ...}
proc srsim::sample {rows ts col} {
    set t [expr {$ts * 1e-9}]
    set lo 0; set hi [expr {[llength $rows] - 1}]
    while {$hi - $lo > 1} {
        set mid [expr {($lo + $hi) / 2}]
        if {[lindex $rows $mid 0] <= $t} { set lo $mid } else { set hi $mid }
    }
    return [lindex $rows $lo $col]
}

if {[info exists argv0] && [file tail $argv0] eq "sim.tcl"} {
    set check [expr {[lindex $argv 0] eq "check"}]
    if {$check} { set argv [lrange $argv 1 end] }
    lassign $argv mode corner act ff
    if {$ff eq ""} { set ff tspc }
    set bad {}
    if {$mode ni $sr::modes} { lappend bad "MODE must be one of: [join $sr::modes {, }] (got '$mode')" }
    if {![dict exists $srsim::corners $corner]} { lappend bad "CORNER must be one of: [join [dict keys $srsim::corners] {, }] (got '$corner')" }
    if {$act ni $srsim::acts} { lappend bad "ACT must be one of: [join $srsim::acts {, }] (got '$act')" }
    if {![dict exists $sr::ffs $ff]} { lappend bad "FF must be one of: [join [dict keys $sr::ffs] {, }] (got '$ff')" }
    if {[llength $bad]} { foreach b $bad { puts stderr "sr-sim: $b" }; exit 2 }
    if {$check} { exit 0 }
    set work $we::root/build/sr/[expr {$ff eq "tspc" ? $mode : "${mode}_$ff"}]
    if {[catch {srsim::run $work [sr::module_name $mode $ff] $mode $corner $act} r]} {
        puts stderr "sr-sim: $r"
        exit 1
    }
    puts "sr-sim $mode $ff $corner $act%: [dict get $r result], [dict get $r bit_errors] errors in [dict get $r bits_compared] bits,\
          [dict get $r power_per_ff_uW] uW per flip-flop, leakage [dict get $r leakage_per_ff_nW] nW per flip-flop,\
          sim [dict get $r time_sim_s] s"
    exit [expr {[dict get $r result] ne "PASS"}]
}
