# Characterisation library (tclsh): kit index values, the ngspice pipe session,
# decks, logic evaluation and number formatting.  Used by char.tcl, leak.tcl,
# check_arcs.tcl and kit_compare.tcl.
namespace eval we { variable root [file normalize [file join [file dirname [info script]] ../..]] }
source $we::root/tcl/cells.tcl

namespace eval ch {
    variable digits 5          ;# significant digits of every number written
    variable ngdebug [expr {[info exists ::env(CHAR_DEBUG)] && $::env(CHAR_DEBUG)}]
}

proc ch::readfile {f} { set h [open $f]; set s [read $h]; close $h; return $s }
proc ch::writefile {f s} {
    file mkdir [file dirname $f]
    set tmp $f.tmp[pid]
    set h [open $tmp w]; puts -nonewline $h $s; close $h
    file rename -force $tmp $f
}
proc ch::die {msg {code 1}} { puts stderr "char: $msg"; exit $code }

# Round to the stated significant digits; the same float always gives the same text.
proc ch::num {x} {
    variable digits
    if {$x == 0} { return 0 }
    set s [format %.${digits}g $x]
    if {$s eq "-0"} { set s 0 }
    return $s
}

proc ch::pdk {} {
    if {![info exists ::env(PDK_ROOT)]} { die "PDK_ROOT is not set" 2 }
    set pdk [expr {[info exists ::env(PDK)] && $::env(PDK) ne "" ? $::env(PDK) : "sky130A"}]
    return $::env(PDK_ROOT)/$pdk
}

# corner name -> dict {model tt temp 25 vdd 1.80}
proc ch::corner {name} {
    if {![dict exists $we::corners $name]} { die "unknown corner '$name'; known: [dict keys $we::corners]" 2 }
    return [dict get $we::corners $name]
}

# ---------------------------------------------------------------- kit Liberty
# The index values of the nearest kit cell, read from the same-corner kit Liberty.
proc ch::kit_cellblock {corner kitcell} {
    set f [pdk]/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__$corner.lib
    if {![file exists $f]} { die "no kit Liberty $f" }
    set text [readfile $f]
    set i [string first "cell (\"$kitcell\")" $text]
    if {$i < 0} { die "kit cell $kitcell not in $f" }
    set j [string first "\n    cell (" $text [expr {$i + 10}]]
    if {$j < 0} { set j end }
    return [string range $text $i $j]
}
proc ch::numlist {s} { return [split [string map {" " ""} $s] ,] }

# dict: del1 del2 (7+7), pin,<P> (power_inputs index per input pin), vio1 vio2 (3+3), mpw (3)
proc ch::kit_indices {corner kitcell} {
    set b [kit_cellblock $corner $kitcell]
    set r [dict create]
    if {[regexp {cell_rise \("del_1_7_7"\) \{\s*index_1\("([^"]*)"\);\s*index_2\("([^"]*)"\)} $b -> i1 i2]} {
        dict set r del1 [numlist $i1]
        dict set r del2 [numlist $i2]
    }
    foreach {- pin body} [regexp -all -inline {\n        pin \("(\w+)"\) \{(.*?)\n        \}} $b] {
        if {[regexp {power_inputs_1"\) \{\s*index_1\("([^"]*)"\)} $body -> i1]} {
            dict set r pin,$pin [numlist $i1]
        }
    }
    if {[regexp {"vio_3_3_1"\) \{\s*index_1\("([^"]*)"\);\s*index_2\("([^"]*)"\)} $b -> i1 i2]} {
        dict set r vio1 [numlist $i1]
        dict set r vio2 [numlist $i2]
    }
    if {[regexp {"constraint_3_0_1"\) \{\s*index_1\("([^"]*)"\)} $b -> i1]} {
        dict set r mpw [numlist $i1]
    }
    if {[regexp {\n        area :\s*([0-9.eE+-]+);} $b -> a]} { dict set r area $a }
    return $r
}

# ---------------------------------------------------------------- logic
# Value of a cells.tcl Verilog expression (~ & | ( ) 1'b0 1'b1) for pin values VALS (dict).
proc ch::evalfunc {func vals} {
    set e [string map {"1'b1" 1 "1'b0" 0 ~ ! & && | ||} $func]
    set e [regsub -all {[A-Za-z_][A-Za-z0-9_]*} $e {[dict get $vals &]}]
    return [expr [subst $e]]
}
# Liberty function text from the Verilog expression.
proc ch::libfunc {func} { return [string map {"1'b1" 1 "1'b0" 0 ~ !} $func] }

# every assignment of PINS, in binary order, first pin most significant
proc ch::states {pins} {
    set n [llength $pins]
    set out {}
    for {set k 0} {$k < (1 << $n)} {incr k} {
        set d [dict create]
        for {set i 0} {$i < $n} {incr i} {
            dict set d [lindex $pins $i] [expr {($k >> ($n - 1 - $i)) & 1}]
        }
        lappend out $d
    }
    return $out
}
proc ch::whenstr {vals} {
    set w {}
    dict for {p v} $vals { lappend w [expr {$v ? $p : "!$p"}] }
    return [join $w &]
}

# Side-input assignments for PIN: first (binary order) that makes the output follow PIN
# ("sens") and first that holds the output still ("hold", may be empty).
proc ch::side_inputs {cell pin} {
    set func [we::cellinfo $cell func]
    set others [lsearch -all -inline -not -exact [we::cellinfo $cell in] $pin]
    set sens ""; set hold ""; set sense ""
    foreach s [states $others] {
        set v0 [evalfunc $func [dict merge $s [dict create $pin 0]]]
        set v1 [evalfunc $func [dict merge $s [dict create $pin 1]]]
        if {$v0 != $v1 && $sens eq ""} {
            set sens [list $s]
            set sense [expr {$v1 > $v0 ? "positive_unate" : "negative_unate"}]
        }
        if {$v0 == $v1 && $hold eq ""} { set hold [list $s] }
    }
    return [dict create sens [lindex $sens 0] hold [lindex $hold 0] sense $sense \
                        hasSens [expr {$sens ne ""}] hasHold [expr {$hold ne ""}]]
}

# ---------------------------------------------------------------- netlists
# Ports of subckt NAME in FILE, in order.
proc ch::subckt_ports {file name} {
    set text [string map [list "\n+" " "] [readfile $file]]
    foreach line [split $text \n] {
        set w [regexp -all -inline {\S+} $line]
        if {[string tolower [lindex $w 0]] eq ".subckt" && [lindex $w 1] eq $name} {
            set ports {}
            foreach p [lrange $w 2 end] { if {![string match *=* $p]} { lappend ports $p } }
            return $ports
        }
    }
    die "no subckt $name in $file"
}

# A copy of the netlist with every pfet_01v8_hvt pull-up made a pfet_01v8 (leakage reference).
proc ch::std_pfet_variant {file out} {
    set t [readfile $file]
    set n [regsub -all {sky130_fd_pr__pfet_01v8_hvt\M} $t sky130_fd_pr__pfet_01v8 t]
    writefile $out $t
    return $n
}

# pfets of subckt NAME: list of {d g s b model}
proc ch::pfets {file name} {
    set text [string map [list "\n+" " "] [readfile $file]]
    set in 0; set out {}
    foreach line [split $text \n] {
        set w [regexp -all -inline {\S+} $line]
        set k [string tolower [lindex $w 0]]
        if {$k eq ".subckt"} { set in [expr {[lindex $w 1] eq $name}]; continue }
        if {$k eq ".ends"} { set in 0; continue }
        if {!$in || ![string match {[xXmM]*} $k]} continue
        foreach m $w { if {[string match sky130_fd_pr__pfet* $m]} { lappend out [concat [lrange $w 1 4] $m] } }
    }
    return $out
}

# ---------------------------------------------------------------- the deck
# The harness deck of one cell at one corner: the model deck loaded once, supplies,
# one PWL source per input (vin_<pin>), a load capacitor cl on the output.
# opts: -netlist F -subckt S (default build/CELL/CELL.pex.spice, CELL)
# -pinmap {PORT PIN ...}: a port of the subcircuit named otherwise than the Weldry pin
# (the kit's buffers drive X where Weldry's drive Y)
proc ch::deck {cell corner dir args} {
    set o [dict merge [dict create -netlist $we::root/build/$cell/$cell.pex.spice -subckt $cell -pinmap {}] $args]
    set pinmap [dict get $o -pinmap]
    set netlist [file normalize [dict get $o -netlist]]
    set sub [dict get $o -subckt]
    if {![file exists $netlist]} { die "no netlist $netlist (run: make cell C=$cell)" }
    set c [corner $corner]
    set model [dict get $c model]
    set mdeck $we::root/build/models/$model.spice
    if {![file exists $mdeck]} { die "no model deck $mdeck (run: make models)" }
    set vdd [dict get $c vdd]
    set ports [subckt_ports $netlist $sub]
    set ins [we::cellinfo $cell in]
    set out [we::cellinfo $cell out]
    set d "* Weldry characterisation harness: $sub ($cell) at $corner\n"
    append d ".include $mdeck\n.include $netlist\n"
    append d ".temp [dict get $c temp]\n"
    append d ".option method=gear\n"
    foreach r {VPWR VPB} { append d "$r [string tolower $r] 0 $vdd\n" }
    foreach r {VGND VNB} { append d "$r [string tolower $r] 0 0\n" }
    foreach p $ins { append d "Vin_[string tolower $p] [string tolower $p] 0 pwl(0 0 1 0)\n" }
    set nodes {}
    foreach p $ports {
        if {[dict exists $pinmap $p]} { set p [dict get $pinmap $p] }
        set lp [string tolower $p]
        if {$p ni [concat $ins [list $out] $we::rails]} { die "port $p of $sub is not a pin of $cell" }
        lappend nodes $lp
    }
    append d "Xdut [join $nodes] $sub\n"
    append d "Cl [string tolower $out] 0 1f\n.end\n"
    file mkdir $dir
    set f $dir/[string tolower $sub]_$corner.sp
    writefile $f $d
    spiceinit $dir
    return $f
}

# .spiceinit of a run folder: the kit's spinit, and one thread.  ngspice built with OpenMP
# otherwise runs the device evaluation on two threads, the second as busy as the first:
# measured here on we_tgff_1, a 3 ns transient took 0.58 s wall and 0.77 s CPU on two
# threads, 0.32 s on one (and one thread keeps the sums in one order).
proc ch::spiceinit {dir} {
    file mkdir $dir
    writefile $dir/.spiceinit "[readfile $we::root/build/models/spinit]set num_threads=1\n"
}

# ---------------------------------------------------------------- ngspice session
# One ngspice in pipe mode per cell and corner.  ngspice echoes each command, so the
# end of an answer is the whole line @@END@@ alone.
# NOWAIT: return at once (the models load meanwhile); the first sp_cmd waits for them.
proc ch::sp_open {deck {nowait 0}} {
    variable sp
    set here [pwd]
    cd [file dirname $deck]
    # one thread: the same sums in the same order on every run (bit-exact tables)
    set ::env(OMP_NUM_THREADS) 1
    set sp [open "|ngspice -p [file tail $deck] 2>@1" r+]
    cd $here
    fconfigure $sp -buffering line
    if {!$nowait} { sp_cmd "set numdgt=10" }
    return $sp
}
proc ch::sp_cmd {text} {
    variable sp
    variable ngdebug
    puts $sp $text
    puts $sp "echo @@END@@"
    set out {}
    while {1} {
        if {[gets $sp line] < 0} { die "ngspice ended unexpectedly; last output:\n[join [lrange $out end-20 end] \n]" }
        if {$line eq "@@END@@"} break
        lappend out $line
    }
    if {$ngdebug} { puts [join $out \n] }
    return $out
}
proc ch::sp_close {} {
    variable sp
    puts $sp quit
    catch {close $sp}
}
# `print` of named scalars; returns a dict name -> value (failed measurements keep -1e30)
proc ch::sp_values {names} {
    set out [sp_cmd "print [join $names]"]
    set r [dict create]
    foreach line $out {
        if {[regexp {^(\S+)\s+=\s+(\S+)$} $line -> n v]} { dict set r $n $v }
    }
    set res [dict create]
    foreach n $names {
        if {![dict exists $r [string tolower $n]]} { die "ngspice gave no value for $n:\n[join $out \n]" }
        dict set res $n [dict get $r [string tolower $n]]
    }
    return $res
}
proc ch::pwl {pts} { return "\[ [join $pts] \]" }
proc ch::set_input {pin pts} {
    return "alter @vin_[string tolower $pin]\[pwl\] = [pwl $pts]"
}
proc ch::set_const {pin v} { return [set_input $pin [list 0 $v 1 $v]] }

# Longest settling time expected at load C: used to size every window (each window is
# checked: the output must have settled within 10% of the rail).
proc ch::settle {c corner} {
    set k [expr {[dict get [corner $corner] model] eq "ss" ? 2.4e5 : 1.3e5}]
    return [expr {0.25e-9 + $k * $c}]
}
# Largest time step: about a tenth of the output edge expected at load C and input ramp.
# Against a run with a 10x finer step the inverter's tables moved by at most 1.5%.
proc ch::tmax {ramp c} { return [expr {(2e-12 + 5e3 * $c + 0.05 * $ramp) / 8.0}] }
