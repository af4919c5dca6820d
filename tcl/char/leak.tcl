# Leakage of every input state (and stored state of a flip-flop) at tt and ss, split by
# supply, for the cell and for its pfet_01v8 variant: the same extracted netlist with
# every sky130_fd_pr__pfet_01v8_hvt made a sky130_fd_pr__pfet_01v8, simulated by the
# same procedures.  Writes build/leak/CELL.txt and prints it.
#   tclsh tcl/char/leak.tcl CELL
# Check: in every state the cell leaks less than its variant, except states where every
# pfet that has a drain-source voltage is on (then no hvt device is off and holds a
# voltage, and the two must agree: "equal by physics", within 0.1%).  Exit 1 when the
# check fails, 2 for a bad cell name (nothing written).
source [file join [file dirname [info script]] lib.tcl]
source [file join [file dirname [info script]] measure.tcl]

set cell [lindex $argv 0]
if {$cell eq "" || ![we::known $cell]} {
    puts stderr "leak: unknown cell '$cell'; known cells: [we::cellnames]"
    exit 2
}
set net $we::root/build/$cell/$cell.pex.spice
if {![file exists $net]} { puts stderr "leak: no $net (run: make cell C=$cell)"; exit 2 }
set kind [we::cellinfo $cell kind]
set run $we::root/build/leak/run_$cell
file delete -force $run
file mkdir $run
set stdnet $run/${cell}_pfet01v8.pex.spice
set nsub [ch::std_pfet_variant $net $stdnet]
set eqtol 1e-3
# numerical floor of the operating point (abstol 1e-18 A): 1e-16 A
set floor 1e-16

proc states_of {cell corner netlist run} {
    global kind
    set deck [ch::deck $cell $corner $run -netlist $netlist -subckt $cell]
    # the deck file name is per subckt and corner: keep the two variants apart
    set mine [file rootname $deck]_[file rootname [file tail $netlist]].sp
    file rename -force $deck $mine
    ch::sp_open $mine
    set pf [ch::pfets $netlist $cell]
    set st [dict create]
    if {$kind eq "seq"} {
        set st [ch::leak_seq_all $cell $corner $netlist $cell $pf $run/[file rootname [file tail $netlist]]]
    } else {
        ch::leak_options
        if {$kind eq "tie"} {
            dict set st "(no inputs)" [ch::leak_comb $cell $corner {} $pf]
        } else {
            foreach s [ch::states [we::cellinfo $cell in]] { dict set st [ch::whenstr $s] [ch::leak_comb $cell $corner $s $pf] }
        }
    }
    ch::sp_close
    return $st
}

proc pa {x} { format %10.4f [expr {$x * 1e12}] }
set txt "# make leak C=$cell   (tclsh tcl/char/leak.tcl $cell)\n"
append txt "# Leakage per state of $cell from build/$cell/$cell.pex.spice (extracted with parasitics),\n"
append txt "# and of its pfet_01v8 variant (the same netlist, $nsub pfet_01v8_hvt made pfet_01v8).\n"
append txt "# Currents in pA delivered by each supply (VGND/VNB: negative = sunk); power in pW =\n"
append txt "# V * (I_VPWR + I_VPB).  ngspice op with gmin 1e-18 (the default 1e-12 adds about\n"
append txt "# 1.8 pA per junction).  'equal by physics': every pfet with a drain-source voltage is on,\n"
append txt "# so no hvt device holds off a voltage; there the channel current from VPWR must agree within\n"
append txt "# [expr {$eqtol * 100}]% (or 1e-16 A, the numerical floor, for a cell that leaks nothing); the VPB current is\n"
append txt "# pfet junction leakage, modelled differently for the two devices, and is shown, not judged.\n"
set bad 0
set summary {}
foreach corner [dict keys $we::corners] {
    set h [states_of $cell $corner $net $run]
    set s [states_of $cell $corner $stdnet $run]
    append txt "\n## $corner ([dict get [ch::corner $corner] model], [dict get [ch::corner $corner] temp] C, [dict get [ch::corner $corner] vdd] V)\n"
    append txt [format "%-14s %-5s %10s %10s %10s %10s %10s\n" state pfet I_VPWR I_VPB I_VGND I_VNB P_pW]
    dict for {w rh} $h {
        set rs [dict get $s $w]
        foreach {tag r} [list hvt $rh 01v8 $rs] {
            append txt [format "%-14s %-5s %s %s %s %s %s\n" $w $tag [pa [dict get $r I_VPWR]] [pa [dict get $r I_VPB]] \
                            [pa [dict get $r I_VGND]] [pa [dict get $r I_VNB]] [pa [dict get $r power]]]
        }
        set ph [dict get $rh power]; set ps [dict get $rs power]
        set ratio [expr {$ps != 0 ? $ph / $ps : 0}]
        if {[dict get $rh physics_equal]} {
            # no pfet is off across a voltage, so the channel current drawn from VPWR (through
            # on pfets into off nfets) must be the same; the nwell (VPB) current is junction
            # leakage, whose model differs between the hvt and 01v8 devices: shown, not judged
            set ih [dict get $rh I_VPWR]; set is [dict get $rs I_VPWR]
            set ok [expr {abs($ih - $is) <= max($eqtol * abs($is), $floor)}]
            set dvpb [expr {([dict get $rh I_VPB] - [dict get $rs I_VPB]) * 1e15}]
            set verdict [expr {$ok ? "equal by physics (every pfet with Vds is on): I_VPWR hvt/01v8 = [format %.5f [expr {$is != 0 ? $ih / $is : 1}]]" \
                                   : "FAIL: equal by physics (every pfet with Vds is on) but I_VPWR hvt/01v8 = [format %.5f [expr {$is != 0 ? $ih / $is : 0}]]"}]
            append verdict "; total hvt/01v8 = [format %.5f $ratio]; VPB (junction) hvt - 01v8 = [format %.3f $dvpb] fA"
            # what the supplies deliver and the rails do not sink leaves through the input pins (gate current)
            set gh [expr {([dict get $rh I_VPWR] + [dict get $rh I_VPB] + [dict get $rh I_VGND] + [dict get $rh I_VNB]) * 1e15}]
            set gs [expr {([dict get $rs I_VPWR] + [dict get $rs I_VPB] + [dict get $rs I_VGND] + [dict get $rs I_VNB]) * 1e15}]
            append verdict "; current out through the inputs hvt [format %.3f $gh] fA, 01v8 [format %.3f $gs] fA"
            if {$ok && abs($is) < $floor && abs($ih) < $floor} { set verdict "equal by physics (every pfet with Vds is on): both VPWR channel currents below the 1e-16 A numerical floor; VPB hvt - 01v8 = [format %.3f $dvpb] fA" }
        } else {
            set ok [expr {$ph < $ps}]
            set verdict [expr {$ok ? "hvt leaks less: hvt/01v8 = [format %.4g $ratio]" : "FAIL: hvt does not leak less: hvt/01v8 = [format %.4g $ratio]"}]
            append verdict "; off pfets holding a voltage: [join [dict get $rh off_pfets] {; }]"
        }
        if {!$ok} { incr bad }
        append txt "    -> $verdict\n"
    }
}
append txt "\nleak $cell: [expr {$bad ? "FAIL, $bad state(s) fail the check" : "PASS: every state leaks less than the pfet_01v8 variant or is equal by physics"}]\n"
file mkdir $we::root/build/leak
ch::writefile $we::root/build/leak/$cell.txt $txt
file delete -force $run
puts -nonewline $txt
exit [expr {$bad > 0}]
