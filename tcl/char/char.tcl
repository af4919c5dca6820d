# Characterise one cell at one corner: one ngspice session (models loaded once), every
# table point a transient in it; a flip-flop adds one session per starting state (see
# "flip-flops" in measure.tcl).  Writes the cell's Liberty group to OUT and the figures
# that reports use to OUT.dat (a Tcl dict; for a flip-flop also the time of each part).
#   tclsh tcl/char/char.tcl CELL CORNER OUT ?-netlist F -subckt S -name LIBCELL -kit 1 -pinmap {PORT PIN}?
# Default netlist: build/CELL/CELL.pex.spice (extracted with parasitics).  -kit 1 takes
# area from the kit's Liberty (for kit cells measured by the same harness).
source [file join [file dirname [info script]] lib.tcl]
source [file join [file dirname [info script]] measure.tcl]

lassign $argv cell corner out
if {$out eq ""} { ch::die "usage: tclsh tcl/char/char.tcl CELL CORNER OUT ?-netlist F -subckt S -name N -kit 1?" 2 }
if {![we::known $cell]} { ch::die "unknown cell '$cell'; known cells: [we::cellnames]" 2 }
set opts [dict merge [dict create -netlist $we::root/build/$cell/$cell.pex.spice -subckt $cell -name $cell -kit 0 -pinmap {}] [lrange $argv 3 end]]
set libname [dict get $opts -name]
set c [ch::corner $corner]
set vdd [dict get $c vdd]
set kind [we::cellinfo $cell kind]
set ins [we::cellinfo $cell in]
set outpin [we::cellinfo $cell out]
set idx [ch::kit_indices $corner [we::kitcell $cell]]
set t0 [clock milliseconds]

# area from the layout (report of make cell), or the kit's figure for a kit cell
if {[dict get $opts -kit]} {
    set area [dict get $idx area]
} else {
    set rep $we::root/build/$cell/report.txt
    if {![file exists $rep]} { ch::die "no $rep (run: make cell C=$cell)" }
    if {![regexp -line {^area_um2 (\S+)} [ch::readfile $rep] -> area]} { ch::die "no area in $rep" }
}

set run [file normalize [file join [file dirname $out] run_[file rootname [file tail $out]]]]
set deck [ch::deck $cell $corner $run -netlist [dict get $opts -netlist] -subckt [dict get $opts -subckt] -pinmap [dict get $opts -pinmap]]
ch::sp_open $deck

# ---------------------------------------------------------------- formatting
proc ns {x} { ch::num [expr {$x * 1e9}] }
proc pf {x} { ch::num [expr {$x * 1e12}] }
proc pj {x} { ch::num [expr {$x * 1e12}] }
proc nw {x} { ch::num [expr {$x * 1e9}] }
proc idxline {name vals} { return "$name\(\"[join [lmap v $vals {ch::num $v}] {, }]\");" }
# a 2-D table: rows over index_1, KEY of each point dict in GRID (list of rows), CONV unit
proc table2 {ind group tmpl i1 i2 grid key conv} {
    set s "$ind$group (\"$tmpl\") \{\n"
    append s "$ind    [idxline index_1 $i1]\n$ind    [idxline index_2 $i2]\n"
    set rows {}
    foreach row $grid { lappend rows "\"[join [lmap p $row {$conv [dict get $p $key]}] {, }]\"" }
    append s "$ind    values([join $rows ", \\\n$ind        "]);\n$ind\}\n"
    return $s
}
proc table1 {ind group tmpl i1 vals} {
    return "$ind$group (\"$tmpl\") \{\n$ind    [idxline index_1 $i1]\n$ind    values(\"[join $vals {, }]\");\n$ind\}\n"
}
proc pgpins {} {
    set s ""
    foreach {p type extra} {VGND primary_ground {related_bias_pin : "VNB";}
                            VNB pwell {physical_connection : "device_layer";}
                            VPB nwell {physical_connection : "device_layer";}
                            VPWR primary_power {related_bias_pin : "VPB";}} {
        append s "        pg_pin (\"$p\") \{\n            pg_type : \"$type\";\n            $extra\n            voltage_name : \"$p\";\n        \}\n"
    }
    return $s
}
set dat [dict create cell $cell libname $libname corner $corner kind $kind area $area vdd $vdd]

# ---------------------------------------------------------------- leakage per state
set pf [ch::pfets [dict get $opts -netlist] [dict get $opts -subckt]]
# a port named otherwise than the Weldry pin is that pin's net in the harness
set pf [lmap d $pf { lmap t $d { expr {[dict exists [dict get $opts -pinmap] $t] ? [dict get $opts -pinmap $t] : $t} } }]
proc leakage {} {
    global cell corner kind ins pf dat
    set st {}
    if {$kind ne "seq"} { ch::leak_options }
    if {$kind eq "seq"} {
        global opts run
        set st [ch::leak_seq_all $cell $corner [file normalize [dict get $opts -netlist]] [dict get $opts -subckt] $pf $run]
    } elseif {$kind eq "tie"} {
        dict set st "" [ch::leak_comb $cell $corner {} $pf]
    } else {
        foreach s [ch::states $ins] { dict set st [ch::whenstr $s] [ch::leak_comb $cell $corner $s $pf] }
    }
    return $st
}

# ---------------------------------------------------------------- combinational
proc comb_body {} {
    global cell corner ins outpin idx vdd dat
    set d1 [dict get $idx del1]; set d2 [dict get $idx del2]
    set s1 [lmap v $d1 {expr {$v * 1e-9}}]; set s2 [lmap v $d2 {expr {$v * 1e-12}}]
    set func [we::cellinfo $cell func]
    set pins ""; set power ""; set timing ""
    foreach pin $ins {
        set si [ch::side_inputs $cell $pin]
        if {![dict get $si hasSens]} { ch::die "$cell: output does not depend on $pin" }
        set grid {}
        foreach sl $s1 {
            set row {}
            foreach ld $s2 { lappend row [ch::comb_point $cell $corner $pin [dict get $si sens] [dict get $si sense] $sl $ld] }
            lappend grid $row
        }
        set mid [lindex $grid 3 3]
        set crise [expr {[dict get $mid q_in_rise] / $vdd}]
        set cfall [expr {[dict get $mid q_in_fall] / $vdd}]
        dict set dat pin $pin [dict create cap [expr {($crise + $cfall) / 2}] \
            delay_rise [dict get $mid delay_rise] delay_fall [dict get $mid delay_fall] \
            e_rise [dict get $mid e_rise] e_fall [dict get $mid e_fall] when [ch::whenstr [dict get $si sens]]]
        # the pin; internal power of the input alone where a state holds the output
        append pins "        pin (\"$pin\") \{\n"
        append pins "            capacitance : [pf [expr {($crise + $cfall) / 2}]];\n"
        append pins "            clock : \"false\";\n            direction : \"input\";\n"
        append pins "            fall_capacitance : [pf $cfall];\n"
        if {[dict get $si hasHold]} {
            set pi [expr {[dict exists $idx pin,$pin] ? [dict get $idx pin,$pin] : $d1}]
            set er {}; set ef {}
            foreach sl $pi {
                set r [ch::input_point $cell $corner $pin [dict get $si hold] [expr {$sl * 1e-9}] [lindex $s2 3]]
                lappend er [pj [dict get $r e_rise]]; lappend ef [pj [dict get $r e_fall]]
            }
            append pins "            internal_power () \{\n"
            append pins [table1 "                " fall_power power_inputs_1 $pi $ef]
            append pins [table1 "                " rise_power power_inputs_1 $pi $er]
            append pins "            \}\n"
        }
        append pins "            max_transition : 1.5;\n"
        append pins "            related_ground_pin : \"VGND\";\n            related_power_pin : \"VPWR\";\n"
        append pins "            rise_capacitance : [pf $crise];\n        \}\n"
        append power "            internal_power () \{\n"
        append power [table2 "                " fall_power power_outputs_1 $d1 $d2 $grid e_fall pj]
        append power "                related_pin : \"$pin\";\n"
        append power [table2 "                " rise_power power_outputs_1 $d1 $d2 $grid e_rise pj]
        append power "            \}\n"
        append timing "            timing () \{\n"
        append timing [table2 "                " cell_fall del_1_7_7 $d1 $d2 $grid delay_fall ns]
        append timing [table2 "                " cell_rise del_1_7_7 $d1 $d2 $grid delay_rise ns]
        append timing [table2 "                " fall_transition del_1_7_7 $d1 $d2 $grid tran_fall ns]
        append timing "                related_pin : \"$pin\";\n"
        append timing [table2 "                " rise_transition del_1_7_7 $d1 $d2 $grid tran_rise ns]
        append timing "                timing_sense : \"[dict get $si sense]\";\n"
        append timing "                timing_type : \"combinational\";\n            \}\n"
    }
    set s $pins
    append s "        pin (\"$outpin\") \{\n            direction : \"output\";\n"
    append s "            function : \"[ch::libfunc $func]\";\n"
    append s $power
    append s "            max_capacitance : [ch::num [lindex $d2 end]];\n"
    append s "            power_down_function : \"(!VPWR + VGND)\";\n"
    append s "            related_ground_pin : \"VGND\";\n            related_power_pin : \"VPWR\";\n"
    append s $timing
    append s "        \}\n"
    return $s
}

# ---------------------------------------------------------------- tie cells
proc tie_body {} {
    global cell outpin
    set f [ch::libfunc [we::cellinfo $cell func]]
    set s "        pin (\"$outpin\") \{\n            direction : \"output\";\n            function : \"$f\";\n"
    append s "            power_down_function : \"[expr {$f eq "1" ? "!VPWR" : "VGND"}]\";\n"
    append s "            related_ground_pin : \"VGND\";\n            related_power_pin : \"VPWR\";\n        \}\n"
    return $s
}

# ---------------------------------------------------------------- flip-flops
proc seq_body {} {
    global cell corner idx vdd dat deck opts
    lassign [ch::ffpins $cell] D CLK Q
    set d1 [dict get $idx del1]; set d2 [dict get $idx del2]
    set s1 [lmap v $d1 {expr {$v * 1e-9}}]; set s2 [lmap v $d2 {expr {$v * 1e-12}}]
    set v1 [dict get $idx vio1]; set v2 [dict get $idx vio2]; set mp [dict get $idx mpw]
    set cload [lindex $s2 2]
    set tt [clock milliseconds]
    ch::ff_open $cell $corner $deck [file normalize [dict get $opts -netlist]] [dict get $opts -subckt] [ch::ff_states]
    dict set dat time_states [expr {[clock milliseconds] - $tt}]; set tt [clock milliseconds]
    # clock-to-Q
    # the window after the clock edge: from the two smaller loads of the row, delay and
    # transition extrapolated linearly in load, delay + 3 transitions + 0.3 ns (Q within
    # 1% of its rail, else the default window is used)
    # estimates of the Q edge for the fine-step window: along the row from the two smaller
    # loads (linear in load), the first column from the two faster slews (linear in slew)
    proc lin {p1 p2 x1 x2 x} {
        set f [expr {($x - $x2) / ($x2 - $x1)}]
        return [dict map {k v} $p2 { expr {$v + $f * ($v - [dict get $p1 $k])} }]
    }
    set grid {}
    foreach sl $s1 i [lsearch -all $s1 *] {
        set row {}
        foreach ld $s2 k [lsearch -all $s2 *] {
            set est ""
            if {$k >= 2} {
                set est [lin [lindex $row end-1] [lindex $row end] [lindex $s2 [expr {$k - 2}]] [lindex $s2 [expr {$k - 1}]] $ld]
            } elseif {$i >= 2} {
                set est [lin [lindex $grid end-1 $k] [lindex $grid end $k] [lindex $s1 [expr {$i - 2}]] [lindex $s1 [expr {$i - 1}]] $sl]
            }
            set win ""
            if {$k >= 2} {
                set w 0
                foreach e {rise fall} {
                    set p1 [lindex $row end-1]; set p2 [lindex $row end]
                    set l1 [lindex $s2 [expr {$k - 2}]]; set l2 [lindex $s2 [expr {$k - 1}]]
                    set f [expr {($ld - $l2) / ($l2 - $l1)}]
                    set d [expr {[dict get $p2 delay_$e] + $f * ([dict get $p2 delay_$e] - [dict get $p1 delay_$e])}]
                    set t [expr {[dict get $p2 tran_$e] + $f * ([dict get $p2 tran_$e] - [dict get $p1 tran_$e])}]
                    set w [expr {max($w, $d + 3.0 * $t + 0.3e-9)}]
                }
                set win $w
            }
            lappend row [ch::c2q_point $cell $corner $sl $ld $win $est]
        }
        lappend grid $row
    }
    set mid [lindex $grid 3 3]
    dict set dat time_c2q [expr {[clock milliseconds] - $tt}]; set tt [clock milliseconds]
    # setup and hold: the push-out limit from one run far from the boundary per clock slew;
    # every other point of a table starts from its neighbours' values
    set runs 0
    foreach kind {setup hold} {
        foreach dir {rise fall} {
            set val [dict create]
            unset -nocomplain slope
            foreach cs $v1 i [lsearch -all $v1 *] {
                set limit ""
                foreach ds $v2 j [lsearch -all $v2 *] {
                    lassign [ch::constraint_setup $cell $corner $kind $dir [expr {$cs * 1e-9}] [expr {$ds * 1e-9}] $cload] lo hi run
                    set what "$cell $kind $dir cs $cs ds $ds"
                    if {$limit eq ""} {
                        set ch::cwin ""
                        set nom [{*}$run $hi]; incr runs
                        if {![dict get $nom T_ok]} { ch::die "$what: fails even at [expr {$hi * 1e9}] ns" }
                        set limit [expr {1.1 * [dict get $nom T_delay]}]
                    }
                    set ch::cwin $limit
                    if {$i == 0 && $j == 0} { set g "" } elseif {$i == 0} { set g [dict get $val 0,[expr {$j - 1}]]
                    } elseif {$j == 0} { set g [dict get $val [expr {$i - 1}],0]
                    } else { set g [expr {[dict get $val [expr {$i - 1}],$j] + [dict get $val $i,[expr {$j - 1}]] - [dict get $val [expr {$i - 1}],[expr {$j - 1}]]}] }
                    if {$g ne ""} { set g [expr {min($hi, max($lo, $g))}] }
                    lassign [ch::csearch $what $run $lo $hi $limit [expr {$g eq "" ? 0.0 : $g}] [expr {30e-12 + 0.03e-9 * ($cs + $ds) / 0.6}] slope \
                                          [expr {max($ch::ctol, 0.001e-9 * ($cs + $ds) / 1.2)}]] x n
                    incr runs $n
                    dict set val $i,$j $x
                }
            }
            set rows {}
            foreach i [lsearch -all $v1 *] { lappend rows [lmap j [lsearch -all $v2 *] {ns [dict get $val $i,$j]}] }
            set cons($kind,$dir) $rows
        }
    }
    dict set dat runs_constraint $runs
    dict set dat time_constraint [expr {[clock milliseconds] - $tt}]; set tt [clock milliseconds]
    # minimum pulse widths
    set mpw(1) {}; set mpw(0) {}; set runs 0
    foreach cs $mp {
        foreach l {1 0} {
            lassign [ch::min_pulse_setup $cell $corner $l [expr {$cs * 1e-9}] $cload] lo hi run
            set ch::cwin ""
            set nom [{*}$run $hi]; incr runs
            if {![dict get $nom T_ok]} { ch::die "$cell min pulse width level $l cs $cs: fails even at [expr {$hi * 1e9}] ns" }
            set ch::cwin [expr {1.1 * [dict get $nom T_delay]}]
            lassign [ch::csearch "$cell min pulse width level $l cs $cs" $run $lo $hi $ch::cwin] x n
            incr runs $n
            lappend mpw($l) [ns $x]
        }
    }
    set ch::cwin ""
    dict set dat runs_mpw $runs
    dict set dat time_mpw [expr {[clock milliseconds] - $tt}]; set tt [clock milliseconds]
    # input power and capacitance
    foreach {pin which} [list $CLK clock $D data] {
        set pi [expr {[dict exists $idx pin,$pin] ? [dict get $idx pin,$pin] : $d1}]
        set er {}; set ef {}
        foreach sl $pi {
            set r [ch::ff_input_power $cell $corner $which [expr {$sl * 1e-9}] $cload]
            lappend er [pj [dict get $r e_rise]]; lappend ef [pj [dict get $r e_fall]]
            if {$sl == [lindex $pi 3]} { set capr($pin) [expr {[dict get $r q_in_rise] / $vdd}]; set capf($pin) [expr {[dict get $r q_in_fall] / $vdd}]
                set emid($pin) [expr {[dict get $r e_rise] + [dict get $r e_fall]}] }
        }
        set ipow($pin) [list $pi $er $ef]
    }
    dict set dat time_power [expr {[clock milliseconds] - $tt}]
    ch::ff_close
    dict set dat pin $CLK [dict create cap [expr {($capr($CLK) + $capf($CLK)) / 2}] \
        delay_rise [dict get $mid delay_rise] delay_fall [dict get $mid delay_fall] \
        e_rise [dict get $mid e_rise] e_fall [dict get $mid e_fall] e_clock_cycle_q_held $emid($CLK)]
    dict set dat pin $D [dict create cap [expr {($capr($D) + $capf($D)) / 2}]]
    dict set dat setup_rise_mid [lindex $cons(setup,rise) 1 1]
    dict set dat hold_rise_mid [lindex $cons(hold,rise) 1 1]

    set s "        ff (\"IQ\",\"IQN\") \{\n            clocked_on : \"$CLK\";\n            next_state : \"$D\";\n        \}\n"
    foreach {pin isclk} [list $CLK 1 $D 0] {
        lassign $ipow($pin) pi er ef
        append s "        pin (\"$pin\") \{\n"
        append s "            capacitance : [pf [expr {($capr($pin) + $capf($pin)) / 2}]];\n"
        append s "            clock : \"[expr {$isclk ? "true" : "false"}]\";\n            direction : \"input\";\n"
        append s "            fall_capacitance : [pf $capf($pin)];\n"
        append s "            internal_power () \{\n"
        append s [table1 "                " fall_power power_inputs_1 $pi $ef]
        append s [table1 "                " rise_power power_inputs_1 $pi $er]
        append s "            \}\n            max_transition : 1.5;\n"
        append s "            related_ground_pin : \"VGND\";\n            related_power_pin : \"VPWR\";\n"
        append s "            rise_capacitance : [pf $capr($pin)];\n"
        if {$isclk} {
            append s "            timing () \{\n"
            append s [table1 "                " fall_constraint constraint_3_0_1 $mp $mpw(0)]
            append s "                related_output_pin : \"$Q\";\n                related_pin : \"$CLK\";\n"
            append s [table1 "                " rise_constraint constraint_3_0_1 $mp $mpw(1)]
            append s "                timing_type : \"min_pulse_width\";\n            \}\n"
        } else {
            foreach kind {setup hold} {
                append s "            timing () \{\n"
                foreach dir {fall rise} {
                    append s "                ${dir}_constraint (\"vio_3_3_1\") \{\n"
                    append s "                    [idxline index_1 $v1]\n                    [idxline index_2 $v2]\n"
                    set rows [lmap r $cons($kind,$dir) {string cat \" [join $r {, }] \"}]
                    append s "                    values([join $rows ", \\\n                        "]);\n                \}\n"
                    if {$dir eq "fall"} { append s "                related_pin : \"$CLK\";\n" }
                }
                append s "                timing_type : \"${kind}_rising\";\n            \}\n"
            }
        }
        append s "        \}\n"
    }
    append s "        pin (\"$Q\") \{\n            direction : \"output\";\n            function : \"IQ\";\n"
    append s "            internal_power () \{\n"
    append s [table2 "                " fall_power power_outputs_1 $d1 $d2 $grid e_fall pj]
    append s "                related_pin : \"$CLK\";\n"
    append s [table2 "                " rise_power power_outputs_1 $d1 $d2 $grid e_rise pj]
    append s "            \}\n"
    append s "            max_capacitance : [ch::num [lindex $d2 end]];\n"
    append s "            power_down_function : \"(!VPWR + VGND)\";\n"
    append s "            related_ground_pin : \"VGND\";\n            related_power_pin : \"VPWR\";\n"
    append s "            timing () \{\n"
    append s [table2 "                " cell_fall del_1_7_7 $d1 $d2 $grid delay_fall ns]
    append s [table2 "                " cell_rise del_1_7_7 $d1 $d2 $grid delay_rise ns]
    append s [table2 "                " fall_transition del_1_7_7 $d1 $d2 $grid tran_fall ns]
    append s "                related_pin : \"$CLK\";\n"
    append s [table2 "                " rise_transition del_1_7_7 $d1 $d2 $grid tran_rise ns]
    append s "                timing_sense : \"non_unate\";\n                timing_type : \"rising_edge\";\n            \}\n"
    append s "        \}\n"
    return $s
}

switch -- $kind {
    comb { set body [comb_body] }
    seq  { set body [seq_body] }
    tie  { set body [tie_body] }
    default { ch::die "$cell: unknown kind $kind" }
}
set leak [leakage]
ch::sp_close

# leakage power: sum of V*I over the supplies (VPWR and VPB; VGND and VNB are at 0 V)
set text "    cell (\"$libname\") \{\n"
set sum 0.0
foreach {w r} $leak {
    set sum [expr {$sum + [dict get $r power]}]
    if {$w eq ""} continue
    append text "        leakage_power () \{\n            value : [nw [dict get $r power]];\n            when : \"$w\";\n        \}\n"
}
append text "        area : [ch::num $area];\n"
append text "        cell_leakage_power : [nw [expr {$sum / [dict size $leak]}]];\n"
append text [pgpins]
append text $body
append text "    \}\n"
dict set dat leakage $leak
dict set dat cell_leakage [expr {$sum / [dict size $leak]}]
ch::writefile $out.dat $dat
ch::writefile $out $text
file delete -force $run
puts "char: $libname $corner: [dict size $leak] leakage states, [expr {([clock milliseconds] - $t0) / 1000.0}] s"
