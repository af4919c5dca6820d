# Leakage of every input state (and stored state of a flip-flop) at tt and ss, split by
# supply, for the cell and for its pfet_01v8 variant: the same extracted netlist with
# every sky130_fd_pr__pfet_01v8_hvt made a sky130_fd_pr__pfet_01v8, simulated by the
# same procedures.  Writes build/leak/CELL.txt and prints it.
#   tclsh tcl/char/leak.tcl CELL ?-netlist F -out F?
# (-netlist: measure another copy of the cell's extracted netlist, e.g. a damaged one, and
# -out: write the result there instead of build/leak/CELL.txt; tests/damage_leak.tcl)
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
set opts [dict merge [dict create -netlist $we::root/build/$cell/$cell.pex.spice -out $we::root/build/leak/$cell.txt] [lrange $argv 1 end]]
if {[dict size $opts] != 2} { puts stderr "leak: usage: tclsh tcl/char/leak.tcl CELL ?-netlist F -out F?"; exit 2 }
set net [file normalize [dict get $opts -netlist]]
set outfile [file normalize [dict get $opts -out]]
if {![file exists $net]} { puts stderr "leak: no $net (run: make cell C=$cell)"; exit 2 }
set kind [we::cellinfo $cell kind]
set run [file dirname $outfile]/run_[file rootname [file tail $outfile]]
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

proc pa {x} { format %12.6f [expr {$x * 1e12}] }
set txt "# make leak C=$cell   (tclsh tcl/char/leak.tcl $cell)\n"
append txt "# Leakage per state of $cell from [string map [list $we::root/ {}] $net] (extracted with parasitics),\n"
append txt "# and of its pfet_01v8 variant (the same netlist, $nsub pfet_01v8_hvt made pfet_01v8).\n"
append txt "# Currents in pA delivered by each supply (VGND/VNB: negative = sunk); power in pW =\n"
append txt "# V * (I_VPWR + I_VPB).  ngspice op with gmin 1e-18 (the default 1e-12 adds about\n"
append txt "# 1.8 pA per junction).  Each state is solved twice, with VPWR = VPB = 0 V (VGND = VNB =\n"
append txt "# -Vdd) and with VGND = VNB = 0 V, and each terminal's current is read from the solution\n"
append txt "# where it sits at 0 V: a rail at 1.8 V behind an extracted rail resistor of 0.02 to\n"
append txt "# 0.1 ohm quantises its current to steps of 3.6 to 14 fA in double precision\n"
append txt "# (2^-48 A for 0.084 ohm in we_oai211_1; see ch::leak_comb).  Every\n"
append txt "# state: no failed convergence, the same op solved again bit-identical, and KCL over\n"
append txt "# all terminals (supplies and inputs, from the two solutions) closes within\n"
append txt "# max(5e-17 A, 1e-4 x the largest terminal current); the residual is shown.\n"
append txt "# 'equal by physics': every pfet with a drain-source voltage is on,\n"
append txt "# so no hvt device holds off a voltage; there the channel current from VPWR must agree within\n"
append txt "# [expr {$eqtol * 100}]% (or 1e-16 A, the numerical floor, for a cell that leaks nothing); the VPB current is\n"
append txt "# pfet junction leakage, modelled differently for the two devices, and is shown, not judged.\n"
set bad 0
set summary {}
foreach corner [dict keys $we::corners] {
    set maxkcl($corner) 0.0; set maxkcleq($corner) 0.0; set maxdiff($corner) 0.0; set maxrel($corner) 0.0; set neq($corner) 0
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
            append verdict "; I_VPWR hvt - 01v8 = [format %.4f [expr {($ih - $is) * 1e15}]] fA"
            if {$ok && abs($is) < $floor && abs($ih) < $floor} { set verdict "equal by physics (every pfet with Vds is on): both VPWR channel currents below the 1e-16 A numerical floor (hvt [format %.3g [expr {$ih * 1e15}]] fA, 01v8 [format %.3g [expr {$is * 1e15}]] fA); VPB hvt - 01v8 = [format %.3f $dvpb] fA" }
        } else {
            set ok [expr {$ph < $ps}]
            set verdict [expr {$ok ? "hvt leaks less: hvt/01v8 = [format %.4g $ratio]" : "FAIL: hvt does not leak less: hvt/01v8 = [format %.4g $ratio]"}]
            append verdict "; off pfets holding a voltage: [join [dict get $rh off_pfets] {; }]"
        }
        if {!$ok} { incr bad }
        foreach r [list $rh $rs] { set maxkcl($corner) [expr {max($maxkcl($corner), abs([dict get $r kcl]))}] }
        if {[dict get $rh physics_equal]} {
            set maxdiff($corner) [expr {max($maxdiff($corner), abs([dict get $rh I_VPWR] - [dict get $rs I_VPWR]))}]
            if {[dict get $rs I_VPWR] != 0} { set maxrel($corner) [expr {max($maxrel($corner), abs([dict get $rh I_VPWR] / [dict get $rs I_VPWR] - 1))}] }
            foreach r [list $rh $rs] { set maxkcleq($corner) [expr {max($maxkcleq($corner), abs([dict get $r kcl]))}] }
            incr neq($corner)
        }
        # current delivered into the inputs (gate current; the models here have none) and
        # the KCL residual of each measurement
        set gin {}
        foreach {tag r} [list hvt $rh 01v8 $rs] {
            set g 0.0; dict for {p i} [dict get $r I_in] { set g [expr {$g + $i}] }
            lappend gin "$tag [format %.4f [expr {$g * 1e15}]]/[format %.4f [expr {[dict get $r kcl] * 1e15}]]"
        }
        append verdict "; inputs/KCL residual fA: [join $gin {, }]"
        append txt "    -> $verdict\n"
    }
}
append txt "\n"
foreach corner [dict keys $we::corners] {
    append txt "$corner: largest |KCL residual| [format %.3g [expr {$maxkcl($corner) * 1e15}]] fA; "
    if {$neq($corner)} {
        append txt "$neq($corner) state(s) equal by physics, largest |I_VPWR hvt - 01v8| there [format %.3g [expr {$maxdiff($corner) * 1e15}]] fA\n"
        append txt "    (largest |hvt/01v8 - 1| [format %.3g $maxrel($corner)]);"
        append txt " largest |KCL residual| there [format %.3g [expr {$maxkcleq($corner) * 1e15}]] fA"
        append txt [expr {$maxdiff($corner) <= 3 * $maxkcleq($corner) ? " (the difference is of the size of the residual: numerical)\n" : " (the difference exceeds 3x the residual: a difference of the two\n    circuits, not of the solver)\n"}]
    } else { append txt "no state equal by physics\n" }
}
append txt "leak $cell: [expr {$bad ? "FAIL, $bad state(s) fail the check" : "PASS: every state leaks less than the pfet_01v8 variant or is equal by physics"}]\n"
file mkdir [file dirname $outfile]
ch::writefile $outfile $txt
file delete -force $run
puts -nonewline $txt
exit [expr {$bad > 0}]
