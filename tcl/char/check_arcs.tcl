# One arc per cell re-simulated independently of the table: a fresh deck and a fresh
# ngspice run (batch mode) per cell, at an off-grid point (geometric means of index
# 4 and 5 of slew and load), compared with the Liberty table interpolated there.
# Every one of cell_rise, cell_fall, rise_transition, fall_transition must be within 10%.
#   tclsh tcl/char/check_arcs.tcl LIB CORNER ?CELL...?     (default: every cell in LIB)
# Exit 1 when any arc is off (or cannot be checked), naming the cell and table.
source [file join [file dirname [info script]] lib.tcl]

set cells [lassign $argv lib corner]
if {$corner eq ""} { ch::die "usage: tclsh tcl/char/check_arcs.tcl LIB CORNER ?CELL...?" 2 }
if {![file exists $lib]} { ch::die "no Liberty file $lib" 2 }
set c [ch::corner $corner]
set vdd [dict get $c vdd]
set tol 0.10
set text [ch::readfile $lib]

# ---------------------------------------------------------------- Liberty reading
proc cellblock {text cell} {
    set i [string first "    cell (\"$cell\") \{" $text]
    if {$i < 0} { return "" }
    set j [string first "\n    cell (" $text [expr {$i + 10}]]
    if {$j < 0} { set j end }
    return [string range $text $i $j]
}
proc nums {s} { return [lmap x [split [string map {" " "" "\\" "" "\n" "" "\"" ""} $s] ,] {expr {double($x)}}] }
# tables of the timing group whose related_pin is PIN: dict name -> {i1 i2 values(rows)}
proc arc_tables {block pin} {
    set r [dict create]
    foreach {- body} [regexp -all -inline {timing \(\) \{(.*?)\n            \}} $block] {
        if {![regexp "related_pin : \"$pin\";" $body]} continue
        if {![regexp {timing_type : "(combinational|rising_edge)"} $body]} continue
        foreach t {cell_rise cell_fall rise_transition fall_transition} {
            set re [string map [list @T $t] {@T \("\w+"\) \{\s*index_1\("([^"]*)"\);\s*index_2\("([^"]*)"\);\s*values\(([^)]*)\);}]
            if {![regexp $re $body -> i1 i2 vals]} {
                error "no $t table for related pin $pin"
            }
            set rows [lmap row [regexp -all -inline {"[^"]*"} $vals] {nums $row}]
            dict set r $t [list [nums $i1] [nums $i2] $rows]
        }
        return $r
    }
    error "no timing group with related pin $pin"
}
# bilinear interpolation (as NLDM readers do) of table T at (x, y)
proc interp {t x y} {
    lassign $t i1 i2 rows
    set a 0; while {$a < [llength $i1] - 2 && $x > [lindex $i1 [expr {$a + 1}]]} { incr a }
    set b 0; while {$b < [llength $i2] - 2 && $y > [lindex $i2 [expr {$b + 1}]]} { incr b }
    set x0 [lindex $i1 $a]; set x1 [lindex $i1 [expr {$a + 1}]]
    set y0 [lindex $i2 $b]; set y1 [lindex $i2 [expr {$b + 1}]]
    set fx [expr {($x - $x0) / ($x1 - $x0)}]; set fy [expr {($y - $y0) / ($y1 - $y0)}]
    set v00 [lindex $rows $a $b]; set v01 [lindex $rows $a [expr {$b + 1}]]
    set v10 [lindex $rows [expr {$a + 1}] $b]; set v11 [lindex $rows [expr {$a + 1}] [expr {$b + 1}]]
    return [expr {(1 - $fx) * (1 - $fy) * $v00 + (1 - $fx) * $fy * $v01 + $fx * (1 - $fy) * $v10 + $fx * $fy * $v11}]
}

# ---------------------------------------------------------------- the independent deck
# PWL text of edges {t ramp v} from v0
proc pwltext {v0 edges tstop} {
    set p "0 $v0"; set v $v0
    foreach e $edges { lassign $e t r nv; append p " $t $v [expr {$t + $r}] $nv"; set v $nv }
    return "$p $tstop $v"
}
proc simulate {cell pin slew load dir} {
    global corner c vdd
    set kind [we::cellinfo $cell kind]
    set net $we::root/build/$cell/$cell.pex.spice
    if {![file exists $net]} { error "no extracted netlist $net (make cell C=$cell)" }
    set ports [ch::subckt_ports $net $cell]
    set out [string tolower [we::cellinfo $cell out]]
    set r [expr {$slew / 0.6}]
    set settle [expr {0.5e-9 + 3e5 * $load}]
    set d "* check-arcs: $cell $pin at slew $slew load $load, $corner\n"
    append d ".include $we::root/build/models/[dict get $c model].spice\n.include $net\n.temp [dict get $c temp]\n"
    foreach p {VPWR VPB} { append d "V$p $p 0 $vdd\n" }
    foreach p {VGND VNB} { append d "V$p $p 0 0\n" }
    set h [expr {$vdd / 2}]; set lo [expr {0.2 * $vdd}]; set hi [expr {0.8 * $vdd}]
    if {$kind eq "comb"} {
        set si [ch::side_inputs $cell $pin]
        dict for {s v} [dict get $si sens] { append d "Vs_$s $s 0 [expr {$v * $vdd}]\n" }
        set t1 50e-12; set t2 [expr {$t1 + $r + $settle}]; set tstop [expr {$t2 + $r + $settle}]
        append d "Vi $pin 0 pwl([pwltext 0 [list [list $t1 $r $vdd] [list $t2 $r 0]] $tstop])\n"
        # edge 1 of the output follows the input rise
        set neg [expr {[dict get $si sense] eq "negative_unate"}]
        set e1 [expr {$neg ? "fall" : "rise"}]; set e2 [expr {$neg ? "rise" : "fall"}]
        set meas "meas tran d_$e1 trig v($pin) val=$h rise=1 targ v($out) val=$h $e1=1\n"
        append meas "meas tran d_$e2 trig v($pin) val=$h fall=1 targ v($out) val=$h $e2=1\n"
        set tdr 0; set tdf 0
    } else {
        # CLK -> Q: edge A captures 0, D rises, edge B: Q rises; D falls, edge C: Q falls
        set clk [we::cellinfo $cell clock]
        set D [lindex [lsearch -all -inline -not -exact [we::cellinfo $cell in] $clk] 0]
        set rd [expr {0.05e-9 / 0.6}]
        set S [expr {$r + $settle}]
        set tA 50e-12; set fA [expr {$tA + $S}]; set tB [expr {$fA + $r + $rd + 1.0e-9}]
        set fB [expr {$tB + $S}]; set tC [expr {$fB + $r + $rd + 1.0e-9}]; set tstop [expr {$tC + $S}]
        append d "Vc $clk 0 pwl([pwltext 0 [list [list $tA $r $vdd] [list $fA $r 0] [list $tB $r $vdd] [list $fB $r 0] [list $tC $r $vdd]] $tstop])\n"
        append d "Vd $D 0 pwl([pwltext 0 [list [list [expr {$fA + $r + 0.1e-9}] $rd $vdd] [list [expr {$fB + $r + 0.1e-9}] $rd 0]] $tstop])\n"
        set pin $clk
        set tdr $tB; set tdf $tC
        set meas "meas tran d_rise trig v($clk) val=$h rise=2 targ v($out) val=$h td=$tB rise=1\n"
        append meas "meas tran d_fall trig v($clk) val=$h rise=3 targ v($out) val=$h td=$tC fall=1\n"
    }
    append meas "meas tran t_rise trig v($out) val=$lo td=$tdr rise=1 targ v($out) val=$hi td=$tdr rise=1\n"
    append meas "meas tran t_fall trig v($out) val=$hi td=$tdf fall=1 targ v($out) val=$lo td=$tdf fall=1\n"
    append d "Xdut [join [lmap p $ports {string tolower $p}]] $cell\nCload $out 0 $load\n"
    append d ".control\nset numdgt=8\ntran 0.5p $tstop\n$meas"
    append d "print d_rise d_fall t_rise t_fall\nquit\n.endc\n.end\n"
    set dir $we::root/build/check_arcs/$corner
    file mkdir $dir
    ch::writefile $dir/$cell.sp $d
    ch::spiceinit $dir
    set here [pwd]; cd $dir
    catch {exec ngspice -b $cell.sp 2>@1} log
    cd $here
    set res [dict create]
    foreach k {d_rise d_fall t_rise t_fall} {
        if {![regexp -line "^$k = (\\S+)" $log -> v]} { error "simulation gave no $k (see $dir/$cell.sp)" }
        dict set res $k $v
    }
    return [list $pin $res]
}

if {$cells eq ""} { set cells [regexp -all -inline {\n    cell \("([^"]+)"\)} $text]; set cells [lmap {- x} $cells {set x}] }
set bad 0; set checked 0
foreach cell $cells {
    if {![we::known $cell]} { puts "check-arcs $cell: not a Weldry cell"; incr bad; continue }
    set kind [we::cellinfo $cell kind]
    if {$kind eq "tie"} { puts "check-arcs $cell: tie cell, no arc"; continue }
    set block [cellblock $text $cell]
    if {$block eq ""} { puts "check-arcs $cell: not in $lib"; incr bad; continue }
    set pin [expr {$kind eq "seq" ? [we::cellinfo $cell clock] : [lindex [we::cellinfo $cell in] 0]}]
    if {[catch {
        set tabs [arc_tables $block $pin]
        lassign [dict get $tabs cell_rise] i1 i2
        set slew [expr {sqrt([lindex $i1 3] * [lindex $i1 4])}]
        set load [expr {sqrt([lindex $i2 3] * [lindex $i2 4])}]
        lassign [simulate $cell $pin [expr {$slew * 1e-9}] [expr {$load * 1e-12}] rise] - sim
    } msg]} { puts "check-arcs $cell: cannot check: $msg"; incr bad; continue }
    set line "check-arcs $cell $pin->[we::cellinfo $cell out] $corner slew [format %.4f $slew] ns load [format %.5f $load] pF:"
    set fails {}
    foreach {t k} {cell_rise d_rise cell_fall d_fall rise_transition t_rise fall_transition t_fall} {
        set tv [interp [dict get $tabs $t] $slew $load]
        set sv [expr {[dict get $sim $k] * 1e9}]
        set err [expr {($sv - $tv) / $tv}]
        append line " $t table [format %.4f $tv] sim [format %.4f $sv] ([format %+.1f [expr {100 * $err}]]%)"
        if {abs($err) > $tol} { lappend fails $t }
    }
    incr checked
    if {[llength $fails]} { incr bad; puts "$line FAIL: [join $fails {, }] off by more than [expr {int($tol * 100)}]%" } else { puts "$line ok" }
}
puts "check-arcs $corner: $checked arcs simulated, $bad failed"
exit [expr {$bad > 0}]
