# Sizing bench: rise/fall balance into a fanout-of-4 load and x2/x1 drive.
#   tclsh bench/sizing.tcl CORNER CELL...     (cells: we_* from build/CELL/CELL.pex.spice,
#                                              kit cells sky130_fd_sc_hd__* from the kit's netlists)
# For every input pin and every assignment of the other inputs that lets that pin
# switch the output, a copy of the cell drives the cell under test, which drives four
# copies of itself on the same pin (FO4).  Delay 50%-50%.  Prints per cell:
#   fo4 CELL worst_rise_ps worst_fall_ps ratio
# and the output resistance at VDD/2 in the weakest state of each network:
#   rout CELL r_pullup_ohm r_pulldown_ohm
# All circuits of one cell are in one ngspice deck: the models load once per cell.
set root [file normalize [file join [file dirname [info script]] ..]]
namespace eval we { variable root [file normalize [file join [file dirname [info script]] ..]] }
source $root/tcl/cells.tcl
source $root/tcl/util.tcl

proc logic {func values} {
    set e [string map {~ ! & && | ||} $func]
    dict for {p v} $values { set e [regsub -all "\\m$p\\M" $e $v] }
    return [expr $e]
}
proc combos {pins} {
    set out {{}}
    foreach p $pins {
        set next {}
        foreach c $out { lappend next [concat $c [list $p 0]] [concat $c [list $p 1]] }
        set out $next
    }
    return $out
}

lassign $argv corner
set cells [lrange $argv 1 end]
set cinfo [dict get $we::corners $corner]
set vdd [dict get $cinfo vdd]
set model $root/build/models/[dict get $cinfo model].spice
if {![file exists $model]} { puts stderr "sizing: run make models first"; exit 2 }
set kitspice $::env(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice

foreach cell $cells {
    if {[string match we_* $cell]} {
        set net $root/build/$cell/$cell.pex.spice
        set func [we::cellinfo $cell func]
        set ins [we::cellinfo $cell in]
        set out [we::cellinfo $cell out]
        set ports [concat $ins $out VPWR VGND VPB VNB]
    } else {
        # a kit cell: its pins in order from its .subckt line, function from the Weldry cell it matches
        set weld ""
        foreach c [we::cellnames] { if {[we::kitcell $c] eq $cell} { set weld $c; break } }
        set func [we::cellinfo $weld func]
        set ins [we::cellinfo $weld in]
        set out [we::cellinfo $weld out]
        set net $kitspice
        regexp -line "^\\.subckt $cell (.*)$" [we::readfile $kitspice] -> ports
        set kitout [lindex [lsearch -all -inline -regexp $ports {^(Y|X)$}] 0]
        set ports [string map [list " $kitout " " $out "] " $ports "]
    }
    set dir $root/build/sizing/$corner/$cell
    file mkdir $dir
    file copy -force $root/build/models/spinit $dir/.spiceinit
    set d "* sizing bench $cell $corner\n.include $model\n.include $net\n.temp [dict get $cinfo temp]\n"
    append d "VDD vdd 0 $vdd\n"
    set meas ""
    set n 0
    proc inst {name cell ports map} {
        set nodes {}
        foreach p $ports {
            set p [string trim $p]
            if {$p eq ""} continue
            if {[dict exists $map $p]} { lappend nodes [dict get $map $p] } elseif {$p in {VPWR VPB}} { lappend nodes vdd } else { lappend nodes 0 }
        }
        return "X$name [join $nodes] $cell\n"
    }
    foreach pin $ins {
        set others [lsearch -all -inline -not -exact $ins $pin]
        # the sensitising states of the other inputs; the first and the last in binary
        # order bound the cases (fewest and most side inputs high) and keep the deck small
        set sens {}
        foreach c [combos $others] {
            if {[logic $func [concat $c [list $pin 0]]] != [logic $func [concat $c [list $pin 1]]]} { lappend sens $c }
        }
        foreach c [lsort -unique [list [lindex $sens 0] [lindex $sens end]]] {
            incr n
            # driver: a copy of the cell, its own pin driven by a 100 ps ramp, same side inputs
            set drvin "in$n"
            set m [dict create]
            foreach {p v} $c { dict set m $p [expr {$v ? "vdd" : "0"}] }
            set dm $m; dict set dm $pin $drvin; dict set dm $out "a$n"
            append d [inst d$n $cell $ports $dm]
            set um $m; dict set um $pin "a$n"; dict set um $out "y$n"
            append d [inst u$n $cell $ports $um]
            for {set k 0} {$k < 4} {incr k} {
                set lm $m; dict set lm $pin "y$n"; dict set lm $out "z${n}_$k"
                append d [inst l${n}_$k $cell $ports $lm]
            }
            append d "V$n $drvin 0 PWL(0 0 1n 0 1.1n $vdd 4.5n $vdd 4.6n 0)\n"
            # a$n moves opposite to in$n when the driver inverts; y$n follows its own sense
            set half [expr {$vdd / 2.0}]
            append meas "meas tran d${n}a TRIG v(a$n) VAL=$half CROSS=1 TARG v(y$n) VAL=$half CROSS=1\n"
            append meas "meas tran d${n}b TRIG v(a$n) VAL=$half CROSS=2 TARG v(y$n) VAL=$half CROSS=2\n"
            append meas "let yend$n = v(y$n)\[length(v(y$n))-1\]\n"
            append meas "meas tran y${n}mid FIND v(y$n) AT=4.4n\n"
        }
    }
    append d ".control\ntran 4p 9n\n$meas"
    append d "echo ENDMEAS\n.endc\n.end\n"
    we::writefile $dir/bench.spice $d
    set log [exec sh -c "cd $dir && ngspice -b bench.spice 2>&1"]
    we::writefile $dir/bench.log $log
    set rise 0; set fall 0
    for {set i 1} {$i <= $n} {incr i} {
        if {![regexp -line "^d${i}a\\s*=\\s*(\\S+)" $log -> ta] || ![regexp -line "^d${i}b\\s*=\\s*(\\S+)" $log -> tb] ||
            ![regexp -line "^y${i}mid\\s*=\\s*(\\S+)" $log -> ymid]} {
            puts stderr "sizing: $cell circuit $i did not measure (see $dir/bench.log)"; exit 1
        }
        # at 4.4 ns the driver input is high: y's level there tells which crossing rose
        if {$ymid > $vdd / 2} { set r $ta; set f $tb } else { set r $tb; set f $ta }
        set rise [expr {max($rise, $r)}]; set fall [expr {max($fall, $f)}]
    }
    puts [format "fo4 %s %.1f %.1f %.3f" $cell [expr {$rise * 1e12}] [expr {$fall * 1e12}] [expr {max($rise, $fall) / min($rise, $fall)}]]

    # output resistance at VDD/2: every input state, output held at VDD/2 by a source
    set d "* rout bench $cell $corner\n.include $model\n.include $net\n.temp [dict get $cinfo temp]\nVDD vdd 0 $vdd\n"
    set k 0
    set states {}
    foreach c [combos $ins] {
        incr k
        set m [dict create]
        foreach {p v} $c { dict set m $p [expr {$v ? "vdd" : "0"}] }
        dict set m $out "o$k"
        append d [inst r$k $cell $ports $m]
        append d "VO$k o$k 0 [expr {$vdd / 2.0}]\n"
        lappend states $k [logic $func $c]
    }
    append d ".control\nop\n"
    foreach {k v} $states { append d "print i(VO$k)\n" }
    append d ".endc\n.end\n"
    we::writefile $dir/rout.spice $d
    set log [exec sh -c "cd $dir && ngspice -b rout.spice 2>&1"]
    we::writefile $dir/rout.log $log
    set rup 0; set rdn 0
    foreach {k v} $states {
        if {![regexp -line -nocase "^i\\(vo$k\\)\\s*=\\s*(\\S+)" $log -> i]} { puts stderr "sizing: $cell rout state $k not measured"; exit 1 }
        set r [expr {abs(($vdd / 2.0) / $i)}]
        if {$v} { set rup [expr {max($rup, $r)}] } else { set rdn [expr {max($rdn, $r)}] }
    }
    puts [format "rout %s %.0f %.0f" $cell $rup $rdn]
}
