# Functional proof of one cell: ngspice on the Magic-extracted netlist with
# parasitics against Icarus running verilog/weldry.v on the same inputs, at tt
# (1.8 V, 25 C) and ss (1.6 V, 100 C); one ngspice session per corner.
#   combinational  every input combination, held HOLD ns; the output is read at 3/4
#                  and at the end of the hold and must be within 10% of the rail
#                  that Icarus's value names, both times
#   flip-flop      the D sequence of tests/cases/ff_sequence.txt at 50 MHz, with two pairs
#                  of clocks stretched to 2 us phases (D against the stored value while the
#                  master holds): static hold; Q read 0.5 ns before each next rising edge,
#                  same 10% rule
#   tie            DC: output within 5% of its rail with a 10 uA load (the rail is
#                  again Icarus's value)
# Writes OUT (default build/verify/CELL.txt), prints one summary line, exits 0 only
# on a full match.
#   tclsh tcl/verify/verify.tcl CELL ?-netlist FILE? ?-out FILE? ?-work DIR? ?-corners {tt ss}?
set here [file dirname [file normalize [info script]]]
namespace eval we { variable root [file dirname [file dirname $here]] }
source $here/../cells.tcl
set root $we::root

set cell [lindex $argv 0]
if {$cell eq "" || ![we::known $cell]} { puts stderr "verify: give a known cell; known: [we::cellnames]"; exit 2 }
set opts [dict merge [dict create -netlist $root/build/$cell/$cell.pex.spice -out $root/build/verify/$cell.txt \
                          -work $root/build/verify/$cell -corners {tt ss} -verilog $root/verilog/weldry.v \
                          -sequence $root/tests/cases/ff_sequence.txt] [lrange $argv 1 end]]
dict with opts {}
set netlist [file normalize ${-netlist}]
set work [file normalize ${-work}]

# corner name -> model deck, supply, temperature (the table's corners)
set corners {}
dict for {name c} $we::corners {
    dict set corners [dict get $c model] [dict create name $name vdd [dict get $c vdd] temp [dict get $c temp]]
}

# stimulus timing (ns)
set HOLD 4.0
set EDGE 0.1
set PERIOD 20.0
set STATIC 2000.0
set CLOAD 5f
set TIELOAD 10u
set MARGIN(comb) 0.10
set MARGIN(seq) 0.10
set MARGIN(tie) 0.05

proc slurp {f} { set h [open $f]; set s [read $h]; close $h; return $s }
proc spit {f s} { set h [open $f w]; puts -nonewline $h $s; close $h }
proc fail_early {msg} {
    global cell opts
    file mkdir [file dirname [dict get $opts -out]]
    spit [dict get $opts -out] "verify $cell: FAIL $msg\n"
    puts "verify $cell: FAIL $msg"
    exit 1
}

foreach f [list $netlist ${-verilog}] { if {![file exists $f]} { fail_early "missing $f" } }
foreach c ${-corners} {
    if {![dict exists $corners $c]} { fail_early "unknown corner $c" }
    if {![file exists $root/build/models/$c.spice]} { fail_early "missing build/models/$c.spice (make models)" }
}

set kind [we::cellinfo $cell kind]
set ins [we::cellinfo $cell in]
set out [we::cellinfo $cell out]
set clk [we::cellinfo $cell clock]

# pins of the extracted subcircuit, in its own order
set pins ""
foreach line [split [string map [list "\n+" " "] [slurp $netlist]] \n] {
    if {[regexp -nocase "^\\.subckt\\s+$cell\\s+(.*)$" [string trim $line] -> rest]} { set pins [regexp -all -inline {\S+} $rest] }
}
if {$pins eq ""} { fail_early "no .subckt $cell in $netlist" }
foreach p [concat $ins $out $we::rails] {
    if {$p ni $pins} { fail_early "pin $p missing from the extracted subcircuit (pins: $pins)" }
}

# --- the input vectors
set vectors {}
switch -- $kind {
    comb {
        # Every input combination, each one applied right after a combination whose output
        # is the opposite (one of those repeated where needed): an open in a pull-up or
        # pull-down path leaves the output floating at its previous value, which counting
        # order often hides (the inner-node cuts of aoi211, oai21 and oai22 passed that way).
        # The output here is only for the order; Icarus still gives the expected values.
        set n [llength $ins]
        set func [string map {~ !} [we::cellinfo $cell func]]
        set byout {0 {} 1 {}}
        set all {}
        for {set k 0} {$k < (1 << $n)} {incr k} {
            set v {}
            for {set b 0} {$b < $n} {incr b} { lappend v [expr {($k >> ($n - 1 - $b)) & 1}] }
            set e $func
            foreach i $ins b $v { set e [regsub -all "\\m$i\\M" $e $b] }
            set y [expr $e]
            lappend all [list $v $y]
            dict lappend byout $y $v
        }
        set next {0 0 1 0}
        set last ""
        foreach vy $all {
            lassign $vy v y
            set o [expr {!$y}]
            set others [dict get $byout $o]
            if {$last ne $o && [llength $others]} {
                lappend vectors [lindex $others [expr {[dict get $next $o] % [llength $others]}]]
                dict incr next $o
            }
            lappend vectors $v
            set last $y
        }
    }
    seq {
        if {![file exists ${-sequence}]} { fail_early "missing ${-sequence} (make tests/cases/ff_sequence.txt)" }
        foreach w [regexp -all -inline {\S+} [regsub -all -line {#.*$} [slurp ${-sequence}] ""]] {
            if {$w ni {0 1}} { fail_early "bad bit '$w' in ${-sequence}" }
            lappend vectors $w
        }
        if {[llength $vectors] < 64} { fail_early "${-sequence} holds [llength $vectors] bits, fewer than 64" }
        set d [lindex [lsearch -all -inline -not -exact $ins $clk] 0]
        # Static hold: two pairs of clocks (the first 0->1 and 1->0 steps of D after bit 32)
        # get clock-low and clock-high phases of STATIC ns, and D flips to its opposite 1 ns
        # into each long high phase: the master then holds against D and the slave holds in
        # the long low phase, so a state kept only on charge (a cut keeper) decays and shows.
        set lowph {}; set highph {}; set flip {}
        foreach - $vectors { lappend lowph [expr {$PERIOD / 2}]; lappend highph [expr {$PERIOD / 2}]; lappend flip 0 }
        foreach pat {{0 1} {1 0}} {
            for {set k 32} {$k < [llength $vectors] - 1} {incr k} {
                if {[lrange $vectors $k [expr {$k + 1}]] eq $pat} {
                    foreach j [list $k [expr {$k + 1}]] { lset lowph $j $STATIC; lset highph $j $STATIC; lset flip $j 1 }
                    break
                }
            }
        }
    }
    tie { set vectors {{}} }
}
set nvec [llength $vectors]

file delete -force $work
file mkdir $work

# Start of each clock (D applied, CLK low), one more than the vectors; and the times Q is
# read: 0.5 ns before the rising edge that follows each bit's own.
proc ff_starts {} {
    global lowph highph PERIOD
    set s [list 0.0]
    foreach lo $lowph hi $highph { lappend s [expr {[lindex $s end] + $lo + $hi}] }
    return $s
}
proc ff_sample_times {} {
    global lowph PERIOD
    set st [ff_starts]
    set lows [concat [lrange $lowph 1 end] [expr {$PERIOD / 2}]]
    set out {}
    foreach s [lrange $st 1 end] lo $lows { lappend out [expr {$s + $lo - 0.5}] }
    return $out
}

# --- expected values from Icarus on the same vectors
set tb "`timescale 1ns/1ps\nmodule tb;\n"
foreach i $ins { append tb "    reg $i = 1'b0;\n" }
append tb "    wire $out;\n    $cell dut ("
set conns {}
foreach p [concat $ins $out] { lappend conns ".$p\($p\)" }
append tb "[join $conns {, }]);\n    initial begin\n"
switch -- $kind {
    comb {
        foreach v $vectors {
            append tb "        {[join $ins {, }]} = [llength $ins]'b[join $v ""]; #$HOLD;\n"
            append tb "        \$display(\"E %b\", $out);\n"
        }
    }
    seq {
        # CLK low in [kP, kP+P/2), rising at kP+P/2; D(k) applied at kP; Q read
        # before the next rising edge, at (k+1)P+P/2-0.5
        set half [expr {$PERIOD / 2}]
        append tb "        fork\n"
        append tb "            begin\n"
        foreach b $vectors lo $lowph hi $highph f $flip {
            append tb "                $d = 1'b$b; #$lo $clk = 1'b1;"
            if {$f} { append tb " #1 $d = 1'b[expr {!$b}]; #[expr {$hi - 1}]" } else { append tb " #$hi" }
            append tb " $clk = 1'b0;\n"
        }
        append tb "                #$half $clk = 1'b1; #$half $clk = 1'b0;\n"
        append tb "            end\n            begin\n"
        # Q of bit k read 0.5 ns before the rising edge after it
        set tprev 0.0
        foreach t [ff_sample_times] {
            append tb "                #[expr {$t - $tprev}] \$display(\"E %b\", $out);\n"
            set tprev $t
        }
        append tb "            end\n        join\n"
    }
    tie { append tb "        #1; \$display(\"E %b\", $out);\n" }
}
append tb "        \$finish;\n    end\nendmodule\n"
spit $work/tb.v $tb
if {[catch {exec iverilog -g2012 -o $work/tb.vvp ${-verilog} $work/tb.v >& $work/iverilog.log}]} {
    fail_early "iverilog failed on the model (see $work/iverilog.log)"
}
if {[catch {exec vvp -n $work/tb.vvp > $work/vvp.log 2>@1}]} { fail_early "vvp failed (see $work/vvp.log)" }
set expect {}
foreach line [split [slurp $work/vvp.log] \n] {
    if {[regexp {^E (\S+)$} $line -> e]} { lappend expect $e }
}
if {[llength $expect] != $nvec} { fail_early "Icarus gave [llength $expect] values for $nvec vectors" }

# --- one ngspice session per corner
proc pwl {times_values} {
    return "PWL([join $times_values { }])"
}
set result ""
set verdicts {}
set allok 1
foreach c ${-corners} {
    set cinfo [dict get $corners $c]
    set vdd [dict get $cinfo vdd]
    set temp [dict get $cinfo temp]
    set dir $work/$c
    file mkdir $dir
    # one ngspice thread: a second one burned as much CPU again for no speed (make -j runs cells in parallel)
    spit $dir/.spiceinit "[slurp $root/build/models/spinit]set num_threads=1\n"
    set sp "* verify $cell at $c ([dict get $cinfo name]): generated by tcl/verify/verify.tcl\n"
    append sp ".include $root/build/models/$c.spice\n.include $netlist\n.temp $temp\n"
    append sp "VPWR VPWR 0 $vdd\nVPB VPB VPWR 0\nVGND VGND 0 0\nVNB VNB VGND 0\n"
    set x "Xdut"
    foreach p $pins { append x " $p" }
    append sp "$x $cell\n"
    set samples {}
    switch -- $kind {
        comb {
            # each input a PWL of its bit per vector, EDGE-long ramps at vector starts
            set idx 0
            foreach i $ins {
                set tv {}
                set prev [lindex $vectors 0 $idx]
                lappend tv 0 [expr {$prev * $vdd}]
                for {set k 1} {$k < $nvec} {incr k} {
                    set b [lindex $vectors $k $idx]
                    set t0 [expr {$k * $HOLD}]
                    lappend tv ${t0}n [expr {$prev * $vdd}] [expr {$t0 + $EDGE}]n [expr {$b * $vdd}]
                    set prev $b
                }
                append sp "V$i $i 0 [pwl $tv]\n"
                incr idx
            }
            append sp "CL $out 0 $CLOAD\n"
            for {set k 0} {$k < $nvec} {incr k} {
                lappend samples [list [expr {$k * $HOLD + 0.75 * $HOLD}] [expr {($k + 1) * $HOLD - 0.02}]]
            }
            set tstop [expr {$nvec * $HOLD}]
            set an ".tran 5p ${tstop}n"
        }
        seq {
            set half [expr {$PERIOD / 2}]
            set tv [list 0 0]
            set prev 0
            set ck [list 0 0]
            set st [ff_starts]
            for {set k 0} {$k <= $nvec} {incr k} {
                set t0 [lindex $st $k]
                set lo [expr {$k < $nvec ? [lindex $lowph $k] : $half}]
                set hi [expr {$k < $nvec ? [lindex $highph $k] : $half}]
                if {$k < $nvec} {
                    set b [lindex $vectors $k]
                    lappend tv ${t0}n [expr {$prev * $vdd}] [expr {$t0 + $EDGE}]n [expr {$b * $vdd}]
                    set prev $b
                    if {[lindex $flip $k]} {
                        # D against the stored value 1 ns into the long high phase
                        set tf [expr {$t0 + $lo + 1.0}]
                        set prev [expr {!$b}]
                        lappend tv ${tf}n [expr {$b * $vdd}] [expr {$tf + $EDGE}]n [expr {$prev * $vdd}]
                    }
                }
                lappend ck [expr {$t0 + $lo}]n 0 [expr {$t0 + $lo + $EDGE}]n $vdd \
                    [expr {$t0 + $lo + $hi}]n $vdd [expr {$t0 + $lo + $hi + $EDGE}]n 0
            }
            append sp "V$d $d 0 [pwl $tv]\nV$clk $clk 0 [pwl $ck]\nCL $out 0 $CLOAD\n"
            foreach t [ff_sample_times] { lappend samples [list $t] }
            set tstop [expr {[lindex $st end] + $half}]
            # at most 1 ns steps (the 2 us hold phases at the default tenth of the print step
            # ran for minutes and stopped on "timestep too small")
            set an ".tran 10p ${tstop}n 0 1n"
        }
        tie {
            if {[lindex $expect 0] eq "1"} { append sp "IL $out 0 $TIELOAD\n" } else { append sp "IL VPWR $out $TIELOAD\n" }
            set an ".op"
        }
    }
    append sp "\n.control\nset noaskquit\n"
    if {$kind eq "tie"} {
        append sp "op\necho WEV 0 0 \$&v($out)\n"
    } else {
        append sp "[string range $an 1 end]\n"
        set k 0
        foreach s $samples {
            set j 0
            foreach t $s {
                append sp "meas tran wev_${k}_$j find v($out) at=${t}n\necho WEV $k $j \$&wev_${k}_$j\n"
                incr j
            }
            incr k
        }
    }
    append sp "quit\n.endc\n.end\n"
    spit $dir/verify.spice $sp
    set rc [catch {exec sh -c "cd '$dir' && ngspice -b verify.spice" > $dir/ngspice.log 2>@1}]
    set meas {}
    foreach line [split [slurp $dir/ngspice.log] \n] {
        if {[regexp {^WEV (\d+) (\d+) (\S+)} $line -> k j val]} { dict set meas $k $j $val }
    }
    # compare
    set m $MARGIN($kind)
    set nok 0
    set worst1 ""; set worst0 ""
    for {set k 0} {$k < $nvec} {incr k} {
        set e [lindex $expect $k]
        set vals {}
        set ok 1
        if {![dict exists $meas $k]} {
            set ok 0
            set vals "no value"
        } else {
            dict for {j val} [dict get $meas $k] {
                if {![string is double -strict $val]} { set ok 0; lappend vals $val; continue }
                lappend vals [format %.4f $val]
                switch -- $e {
                    1 { if {$val < (1 - $m) * $vdd} { set ok 0 }
                        if {$worst1 eq "" || $val < $worst1} { set worst1 $val } }
                    0 { if {$val > $m * $vdd} { set ok 0 }
                        if {$worst0 eq "" || $val > $worst0} { set worst0 $val } }
                    default { set ok 0 }
                }
            }
        }
        if {$ok} { incr nok }
        # (not expr: it would read 001 as the number 1)
        if {$kind eq "tie"} { set in - } else { set in [join [lindex $vectors $k] ""] }
        append result "$c $k in=$in expect=$e v=[join $vals /] [expr {$ok ? "ok" : "MISMATCH"}]\n"
    }
    set cv "$c $nok/$nvec"
    if {$worst1 ne ""} { append cv " min1=[format %.3f $worst1]V" }
    if {$worst0 ne ""} { append cv " max0=[format %.3f $worst0]V" }
    if {$rc} { append cv " (ngspice exit nonzero)" }
    if {$nok != $nvec || $rc} { set allok 0 }
    lappend verdicts $cv
}
set what [dict get {comb "all input combinations" seq "D sequence" tie "DC, 10 uA load, 5%"} $kind]
set summary "verify $cell: [expr {$allok ? "PASS" : "FAIL"}] $what, [join $verdicts {; }]"
set hdr "# $summary\n# netlist $netlist\n# expected values: Icarus on ${-verilog}; margin [expr {$MARGIN($kind) * 100}]% of the rail\n"
set inlabel [expr {$kind eq "seq" ? $d : [join $ins {}]}]
append hdr "# corner vector inputs($inlabel) expected measured(V) verdict\n"
file mkdir [file dirname ${-out}]
spit ${-out} "$hdr$result"
puts $summary
exit [expr {!$allok}]
