# Topology candidates and sizing sweep for we_tspcff_1; writes reports/tspcff_sizing.md.
#   tclsh bench/ff/tspc_sweep.tcl            (about 25 min on 2 cores)
# Every candidate has 17 devices: 8 pfet_01v8_hvt, 9 nfet_01v8, 5 gates on CLK.
# A point is kept when it captures every bit at tt and ss (1.8 V, 25 C, 12.5%
# activity) and holds both states for 1 us in both clock phases with m, mb, q, qb
# within 50 mV of the rails.  The kept point with the lowest power-delay product
# (tt) is checked again at ff, sf, fs and ss 100 C 1.6 V with a finer time step,
# and at 0% and 100% activity, beside the 24T we_tgff_1 on the same bench.
source [file join [file dirname [info script]] tspc_bench.tcl]

namespace eval ffs {
    variable out $tspcb::root/build/tspcff_sweep
    variable cell we_tspcff_1
    # every device line: name d g s b model width-parameter
    variable cands {
        P {
            note "input stage R = AOI21(CLK&m, D); master m: p-stack R,(CLK|mb), n R; mb = ~m; slave q/qb cross-coupled; access m-q and mb-qb on CLK (chosen)"
            params {wpi 0.42 wni 0.42 wck1 0.42 wnm 0.42 wpm 0.64 wnr 0.42 wpb 0.42 wnb 0.42 wps 0.42 wns 0.42 wacc 0.42 wbcc 0.42}
            devs {
                XP1 n1 D VPWR p wpi   XP2 r CLK n1 p wpi   XN1 r D VGND n wni   XN2 r CLK ns n wck1   XN3 ns m VGND n wnm
                XP3 na r VPWR p wpm   XP4 m CLK na p wpm   XP5 m mb na p wpm    XN4 m r VGND n wnr
                XP6 mb m VPWR p wpb   XN5 mb m VGND n wnb
                XP7 qb Q VPWR p wps   XN6 qb Q VGND n wns  XP8 Q qb VPWR p wps   XN7 Q qb VGND n wns
                XN8 m CLK Q n wacc    XN9 mb CLK qb n wbcc
            }
        }
        R {
            note "ff17.md reconstruction: R = NOR(D,CLK); m as in P; access m-q on CLK; q -> CLK -> mb -> VGND write stack (q=1 written by an nMOS against the slave nMOS)"
            params {wpi 0.42 wni 0.42 wck1 0.42 wpm 3.0 wnr 0.42 wpb 0.42 wnb 0.42 wps 0.42 wns 0.42 wacc 4.0 wst 0.42}
            devs {
                XP1 n1 D VPWR p wpi   XP2 r CLK n1 p wpi   XN1 r D VGND n wni   XN2 r CLK VGND n wck1
                XP3 na r VPWR p wpm   XP4 m CLK na p wpm   XP5 m mb na p wpm    XN4 m r VGND n wnr
                XP6 mb m VPWR p wpb   XN5 mb m VGND n wnb
                XP7 qb Q VPWR p wps   XN6 qb Q VGND n wns  XP8 Q qb VPWR p wps   XN7 Q qb VGND n wns
                XN8 m CLK Q n wacc    XN9 Q CLK y n wst    XN3 y mb VGND n wst
            }
        }
        C2 {
            note "R = NOR(D,CLK); access m-q on CLK; qb -> CLK -> m -> VGND stack: q=0 is written through m and R's nMOS, which R's fall turns off (a race)"
            params {wpi 0.42 wni 0.42 wck1 0.42 wpm 0.64 wnr 0.42 wpb 0.42 wnb 0.42 wps 0.42 wns 0.42 wacc 0.42 wst 0.42}
            devs {
                XP1 n1 D VPWR p wpi   XP2 r CLK n1 p wpi   XN1 r D VGND n wni   XN2 r CLK VGND n wck1
                XP3 na r VPWR p wpm   XP4 m CLK na p wpm   XP5 m mb na p wpm    XN4 m r VGND n wnr
                XP6 mb m VPWR p wpb   XN5 mb m VGND n wnb
                XP7 qb Q VPWR p wps   XN6 qb Q VGND n wns  XP8 Q qb VPWR p wps   XN7 Q qb VGND n wns
                XN8 m CLK Q n wacc    XN9 qb CLK wx n wst  XN3 wx m VGND n wst
            }
        }
        J {
            note "R = NOR(D,CLK); access mb-qb on CLK; q -> CLK -> mb -> VGND stack: both writes pull down only, but m=0 floats while CLK=1 (not static)"
            params {wpi 0.42 wni 0.42 wck1 0.42 wpm 0.42 wnr 0.42 wpb 0.42 wnb 0.42 wps 0.42 wns 0.42 wbcc 0.42 wst 0.42}
            devs {
                XP1 n1 D VPWR p wpi   XP2 r CLK n1 p wpi   XN1 r D VGND n wni   XN2 r CLK VGND n wck1
                XP3 na r VPWR p wpm   XP4 m CLK na p wpm   XP5 m mb na p wpm    XN4 m r VGND n wnr
                XP6 mb m VPWR p wpb   XN5 mb m VGND n wnb
                XP7 qb Q VPWR p wps   XN6 qb Q VGND n wns  XP8 Q qb VPWR p wps   XN7 Q qb VGND n wns
                XN9 mb CLK qb n wbcc  XN8 Q CLK y n wst    XN3 y mb VGND n wst
            }
        }
    }
    # Widths the 14-site floorplan of cells/we_tspcff_1.mag can take: one n diffusion
    # strip from 0.235 um above the cell edge (poly end cap) to 0.19 um under the lower
    # row of poly contacts (y 0.875 um), so n at most 0.42 um; p from 0.235 um above the
    # upper row of poly contacts (licon.9 with psdm, y 1.82 um) to 0.235 um under the top
    # edge, at most 0.66 um.
    variable nparams {wni wck1 wnm wnr wnb wns wacc wbcc wst}
    variable nmax 0.42
    variable pmax 0.66
    # sweep points: candidate and parameter changes from its defaults
    variable points {
        R {} R {wpm 0.42 wacc 0.42} C2 {} C2 {wnr 1.0 wacc 0.64} J {}
        P {wpm 0.42} P {wpm 0.5} P {} P {wpm 0.84} P {wpm 1.0}
        P {wacc 0.55} P {wacc 0.64} P {wbcc 0.55} P {wbcc 0.64}
        P {wnr 0.55} P {wnr 0.64} P {wps 0.5} P {wpb 0.55}
        P {wpi 0.55} P {wck1 0.55 wnm 0.55}
        P {wpm 0.55} P {wpm 0.55 wnr 0.55} P {wpm 0.5 wbcc 0.55}
        P#2 {wnr 0.45} P#2 {wnr 0.45 wpb 0.55} P#2 {wnr 0.45 wpb 0.55 wacc 0.45}
        P#2 {wpm 0.42 wps 0.42} P#2 {wacc 0.5 wbcc 0.5} P#2 {wns 0.55} P#2 {wpi 0.64 wni 0.55}
        P#3 {wpb 0.64} P#3 {wpb 0.71} P#3 {wpm 0.71} P#3 {wpm 0.71 wpb 0.64}
    }
    # NAME#k: candidate NAME in its own ngspice session k (finished sessions are reused)
}

# Subcircuit text of a candidate (widths as parameters; model names from the brief).
proc ffs::cand_text {name} {
    variable cands; variable cell
    set c [dict get $cands $name]
    set s "* candidate $name: [dict get $c note]\n.param"
    foreach {k v} [dict get $c params] { append s " $k=$v" }
    append s "\n.subckt $cell D CLK Q VPWR VGND VPB VNB\n"
    set np 0; set nn 0
    foreach {nm d g src t w} [dict get $c devs] {
        if {$t eq "p"} {
            incr np
            append s "$nm $d $g $src VPB sky130_fd_pr__pfet_01v8_hvt w={$w} l=0.15\n"
        } else {
            incr nn
            append s "$nm $d $g $src VNB sky130_fd_pr__nfet_01v8 w={$w} l=0.15\n"
        }
    }
    append s ".ends\n"
    if {$np != 8 || $nn != 9} { error "candidate $name has $np p and $nn n devices" }
    return $s
}

proc ffs::fmt {x scale digits} {
    if {$x eq "" || $x < 0} { return "-" }
    return [format %.${digits}f [expr {$x * $scale}]]
}

proc ffs::main {} {
    variable out; variable cands; variable points; variable cell
    file mkdir $out
    set t0 [exec date +%s]
    foreach name [dict keys $cands] { tspcb::writefile $out/$name.spice [cand_text $name] }
    set holdnodes {X1.m {1 0 0 1} X1.mb {0 1 1 0} q {1 1 0 0} X1.qb {0 0 1 1}}
    # group points per candidate: one ngspice session per candidate and corner
    set groups {}
    set i 0
    foreach {key ch} $points {
        set name [lindex [split $key #] 0]
        set full [dict merge [dict get $cands $name params] $ch]
        dict lappend groups $key [list $i $ch $full]
        incr i
    }
    set tspcb::tstep 100p
    set jobs {}
    set bitsof {}
    dict for {key pts} $groups {
        set name [lindex [split $key #] 0]
        set tag [string map {# _} $key]
        set plist {}
        foreach p $pts { lappend plist [lindex $p 2] }
        foreach corner {tt ss} {
            lassign [tspcb::capture_deck $out/$name.spice $cell $corner 0.125 $plist] deck bits
            dict set bitsof $corner $bits
            lappend jobs cap.$tag.$corner $deck
            lappend jobs hold.$tag.$corner [tspcb::hold_deck $out/$name.spice $cell $corner $holdnodes $plist]
        }
    }
    set outs [tspcb::run_many $jobs 3]
    # results per point index
    set rows {}
    dict for {key pts} $groups {
        set name [lindex [split $key #] 0]
        set tag [string map {# _} $key]
        foreach corner {tt ss} {
            set cr [tspcb::capture_parse [dict get $outs cap.$tag.$corner] [dict get $bitsof $corner] $corner]
            set hr [tspcb::hold_parse [dict get $outs hold.$tag.$corner] $corner $holdnodes]
            foreach p $pts c $cr h $hr {
                set idx [lindex $p 0]
                dict set rows $idx name $name
                dict set rows $idx ch [lindex $p 1]
                dict set rows $idx full [lindex $p 2]
                dict set rows $idx cap.$corner $c
                dict set rows $idx hold.$corner $h
            }
        }
    }
    # the 24T reference on the same bench
    set tg $tspcb::root/schematics/we_tgff_1.spice
    set tgnodes {X1.m2 {1 0 0 1} X1.s1 {1 1 0 0} X1.s2 {0 0 1 1} q {1 1 0 0}}
    set jobs {}
    foreach corner {tt ss} {
        lappend jobs tg.$corner [lindex [tspcb::capture_deck $tg we_tgff_1 $corner 0.125 {}] 0]
    }
    set touts [tspcb::run_many $jobs 3]
    foreach corner {tt ss} {
        dict set tgres $corner [lindex [tspcb::capture_parse [dict get $touts tg.$corner] [dict get $bitsof $corner] $corner] 0]
    }
    # choose
    set best ""
    variable nparams; variable nmax; variable pmax
    dict for {idx r} $rows {
        set fits 1
        dict for {k v} [dict get $r full] {
            if {$v > ($k in $nparams ? $nmax : $pmax) + 1e-9} { set fits 0 }
        }
        dict set rows $idx fits $fits
        set ok [expr {$fits && [dict get $r cap.tt ok] && [dict get $r cap.ss ok] && [dict get $r hold.tt ok] && [dict get $r hold.ss ok] && [dict get $r name] ne "J"}]
        dict set rows $idx keep $ok
        set pdp [expr {[dict get $r cap.tt p_total] * [dict get $r cap.tt tcq_avg]}]
        dict set rows $idx pdp $pdp
        if {$ok && ($best eq "" || $pdp < [dict get $rows $best pdp])} { set best $idx }
    }
    if {$best eq ""} { error "no point passes" }
    dict for {idx r} $rows {
        puts "point $idx [dict get $r name] {[dict get $r ch]} keep [dict get $r keep] P [dict get $r cap.tt p_total] tcq [dict get $r cap.tt tcq_avg] pdp [dict get $r pdp]"
    }
    if {[info exists ::env(FFS_STOP)]} { exit 0 }
    # the chosen point: every corner, finer step, three activities; the 24T beside it
    set tspcb::tstep 50p
    set bp [dict get $rows $best]
    set bname [dict get $bp name]
    set plist [list [dict get $bp full]]
    set jobs {}
    set fin {tt ss ff sf fs ss100}
    foreach corner $fin {
        lassign [tspcb::capture_deck $out/$bname.spice $cell $corner 0.125 $plist] deck bits
        dict set bitsof $corner $bits
        lappend jobs fcap.$corner $deck
        lappend jobs fhold.$corner [tspcb::hold_deck $out/$bname.spice $cell $corner $holdnodes $plist]
        lappend jobs ftg.$corner [lindex [tspcb::capture_deck $tg we_tgff_1 $corner 0.125 {}] 0]
    }
    # FFS_QUICK=1: the chosen point at the six corners only (no 0%/100% activity, no
    # loaded-Q runs; reports/ff_compare.md has those figures on the extracted netlist)
    set quick [info exists ::env(FFS_QUICK)]
    foreach act [expr {$quick ? {} : {0.0 1.0}}] {
        foreach corner {tt ss} {
            lassign [tspcb::capture_deck $out/$bname.spice $cell $corner $act $plist] deck bits
            dict set bitsof $corner.$act $bits
            lappend jobs acap.$act.$corner $deck
            lappend jobs atg.$act.$corner [lindex [tspcb::capture_deck $tg we_tgff_1 $corner $act {}] 0]
        }
    }
    # Q load: 20 fF more on every Q, both flip-flops
    set tspcb::cload 21f
    foreach corner [expr {$quick ? {} : {tt ss}}] {
        lappend jobs lcap.$corner [lindex [tspcb::capture_deck $out/$bname.spice $cell $corner 0.125 $plist] 0]
        lappend jobs ltg.$corner [lindex [tspcb::capture_deck $tg we_tgff_1 $corner 0.125 {}] 0]
    }
    set tspcb::cload 1f
    set fouts [tspcb::run_many $jobs 3]
    set t1 [exec date +%s]

    # --- report
    set r "# we_tspcff_1 sizing\n\n"
    append r "Made by: `tclsh bench/ff/tspc_sweep.tcl` (bench: bench/ff/tspc_bench.tcl; [expr {($t1 - $t0) / 60}] min).\n\n"
    append r "Bench: 1.8 V, 50 MHz, one clock buffer driving 8 flip-flops, D through a 2-inverter buffer, each Q into a minimum inverter + 1 fF. "
    append r "Power per flip-flop = (flip-flop supply + clock-buffer supply) / 8 (so the CLK pin's load is paid for; D buffer and Q loads not counted). "
    append r "Data: 64 generated bits after 2 warm-up bits, 12.5% = 8 toggles. Capture: Q of flip-flops 1 and 8 within 10% of the right rail 9 ns after each edge (CLK high) and 19 ns after (CLK low, master following the next bit). "
    append r "Hold: CLK stopped 1 us in each phase with each state, D at the other value; m, mb, q, qb within 50 mV of the rails. "
    append r "tcq: CLK 50% to Q 50%, mean over all Q toggles. PDP = power x mean tcq. Sweep step 100 ps; chosen point and 24T re-run at 50 ps.\n\n"
    append r "Every candidate: 17 devices, 8 pfet_01v8_hvt + 9 nfet_01v8, 5 gates on CLK, L = 0.15 um.\n\n"
    append r "## Candidates\n\n"
    dict for {name c} $cands { append r "- **$name**: [dict get $c note]\n" }
    append r "\nHow P follows the source (Lin et al. 2020, no schematic in the text): the master is the AOI-style pair r/m, "
    append r "m = NOT r through the p stack XP3 then XP4 (CLK) || XP5 (mb), so m is static while CLK=1 whichever value it holds; "
    append r "XN3 (gate m) under XN2 (CLK) is the one nMOS stack that keeps r low while the master holds 1 and D falls. "
    append r "There is no clocked nMOS in the master's pull-down: while CLK=1 with m=0 and r low (D rose after the edge), "
    append r "m is held through XN8 by the slave's XN7 (gate qb), the slave discharging the master as the paper says. "
    append r "The slave is written from both sides by nMOS access devices (XN8 m-Q, XN9 mb-qb), so each write pulls a side low, as in an SRAM: "
    append r "no nMOS has to pass a 1 against a slave nMOS, the ratio fight that forced R's 4 um access device and 3 um pull-ups.\n"
    append r "\nWhat the sweep shows: P works at minimum widths except that the master's p stack (wpm) needs about 0.55 um (0.42 fails capture), "
    append r "and a stronger slave nMOS (wns 0.55) fails to be written; among the kept points the PDP moves by a few percent except for a wider slave pull-up (wps), which slows the write. "
    append r "Widths are limited to what the 14-site layout holds (n <= $nmax um, p <= $pmax um); points beyond are listed but not kept.\n"
    append r "\n## Sweep (12.5% activity, 25 C; widths in um, changes from the candidate's defaults)\n\n"
    append r "| # | cand | changes | tt capture | ss capture | hold tt/ss worst mV | P tt uW | tcq tt ps | PDP tt fJ | P ss uW | tcq ss ps | kept |\n"
    append r "|---|---|---|---|---|---|---|---|---|---|---|---|\n"
    dict for {idx x} $rows {
        set ct [dict get $x cap.tt]; set cs [dict get $x cap.ss]
        set capt [expr {[dict get $ct ok] ? "ok" : "FAIL ([dict get $ct errors] bits)"}]
        set caps [expr {[dict get $cs ok] ? "ok" : "FAIL ([dict get $cs errors] bits)"}]
        set ch [dict get $x ch]
        if {$ch eq ""} { set ch "defaults" }
        append r "| $idx | [dict get $x name] | $ch | $capt | $caps | [dict get $x hold.tt worst_mv] / [dict get $x hold.ss worst_mv] | "
        append r "[fmt [dict get $ct p_total] 1e6 3] | [fmt [dict get $ct tcq_avg] 1e12 1] | [fmt [dict get $x pdp] 1e15 4] | "
        append r "[fmt [dict get $cs p_total] 1e6 3] | [fmt [dict get $cs tcq_avg] 1e12 1] | [expr {[dict get $x keep] ? "yes" : ([dict get $x fits] ? "no" : "no (too wide for the layout)")}][expr {$idx == $best ? " **chosen**" : ""}] |\n"
    }
    append r "\nKept: captures at tt and ss, holds at tt and ss, and fits the floorplan (n <= $nmax um, p <= $pmax um). "
    append r "Candidate J is excluded by design (its m floats while CLK=1 when it holds 0), whatever its numbers; its 1 us hold only shows that leakage is slow.\n"
    append r "\n## 24T we_tgff_1 on the same bench (sweep step, 12.5%)\n\n"
    foreach corner {tt ss} {
        set t [dict get $tgres $corner]
        append r "- $corner: capture [expr {[dict get $t ok] ? "ok" : "FAIL"}], P [fmt [dict get $t p_total] 1e6 3] uW, tcq [fmt [dict get $t tcq_avg] 1e12 1] ps, PDP [fmt [expr {[dict get $t p_total] * [dict get $t tcq_avg]}] 1e15 4] fJ\n"
    }
    append r "\n## Chosen: point $best, candidate $bname\n\n"
    append r "Sizes (um, L 0.15): "
    set sz {}
    foreach {k v} [dict get $bp full] { lappend sz "$k=$v" }
    append r "[join $sz {, }]\n\n"
    append r "Re-run at 50 ps step, 12.5% activity:\n\n"
    append r "| corner | capture | hold worst mV | P uW | P_ff / P_clk uW | tcq rise / fall ps | PDP fJ | 24T capture | 24T P uW | 24T tcq ps | 24T PDP fJ | P ratio |\n"
    append r "|---|---|---|---|---|---|---|---|---|---|---|---|\n"
    foreach corner $fin {
        set c [lindex [tspcb::capture_parse [dict get $fouts fcap.$corner] [dict get $bitsof $corner] $corner] 0]
        set h [lindex [tspcb::hold_parse [dict get $fouts fhold.$corner] $corner $holdnodes] 0]
        set t [lindex [tspcb::capture_parse [dict get $fouts ftg.$corner] [dict get $bitsof $corner] $corner] 0]
        set lab [expr {$corner eq "ss100" ? "ss 100C 1.6V" : "$corner 25C 1.8V"}]
        append r "| $lab | [expr {[dict get $c ok] ? "ok" : "FAIL ([dict get $c errors])"}] | [dict get $h worst_mv][expr {[dict get $h ok] ? "" : " FAIL"}] | "
        append r "[fmt [dict get $c p_total] 1e6 3] | [fmt [dict get $c p_ff] 1e6 3] / [fmt [dict get $c p_clk] 1e6 3] | "
        append r "[fmt [dict get $c tcq_rise] 1e12 1] / [fmt [dict get $c tcq_fall] 1e12 1] | [fmt [expr {[dict get $c p_total] * [dict get $c tcq_avg]}] 1e15 4] | "
        append r "[expr {[dict get $t ok] ? "ok" : "FAIL"}] | [fmt [dict get $t p_total] 1e6 3] | [fmt [dict get $t tcq_avg] 1e12 1] | "
        append r "[fmt [expr {[dict get $t p_total] * [dict get $t tcq_avg]}] 1e15 4] | [format %.2f [expr {[dict get $c p_total] / [dict get $t p_total]}]] |\n"
        dict set fin_res $corner [list $c $t]
    }
    if {$quick} {
        append r "\nOther activities and a loaded Q: not run in this report (FFS_QUICK); see reports/ff_compare.md for 0%, 12.5% and 100% activity on the extracted netlists.\n"
    } else {
    append r "\nOther activities (50 ps step):\n\n| activity | corner | capture | P uW | 24T P uW | ratio |\n|---|---|---|---|---|---|\n"
    foreach act {0.0 1.0} {
        foreach corner {tt ss} {
            set c [lindex [tspcb::capture_parse [dict get $fouts acap.$act.$corner] [dict get $bitsof $corner.$act] $corner] 0]
            set t [lindex [tspcb::capture_parse [dict get $fouts atg.$act.$corner] [dict get $bitsof $corner.$act] $corner] 0]
            append r "| [expr {int($act * 100)}]% | $corner | [expr {[dict get $c ok] ? "ok" : "FAIL"}] | [fmt [dict get $c p_total] 1e6 3] | [fmt [dict get $t p_total] 1e6 3] | [format %.2f [expr {[dict get $c p_total] / [dict get $t p_total]}]] |\n"
        }
    }
    append r "\nQ loaded with 20 fF more (12.5%, 50 ps step):\n\n| corner | capture | tcq ps | 24T capture | 24T tcq ps |\n|---|---|---|---|---|\n"
    foreach corner {tt ss} {
        set c [lindex [tspcb::capture_parse [dict get $fouts lcap.$corner] [dict get $bitsof $corner] $corner] 0]
        set t [lindex [tspcb::capture_parse [dict get $fouts ltg.$corner] [dict get $bitsof $corner] $corner] 0]
        append r "| $corner | [expr {[dict get $c ok] ? "ok" : "FAIL"}] | [fmt [dict get $c tcq_avg] 1e12 1] | [expr {[dict get $t ok] ? "ok" : "FAIL"}] | [fmt [dict get $t tcq_avg] 1e12 1] |\n"
    }
    }
    lassign [dict get $fin_res tt] c t
    set goal [expr {[dict get $c p_total] < [dict get $t p_total]}]
    append r "\nPower goal (below the 24T at 12.5%, tt): [expr {$goal ? "met" : "NOT met"}] ([fmt [dict get $c p_total] 1e6 3] uW against [fmt [dict get $t p_total] 1e6 3] uW).\n"
    # the one node without a driver in some state (bench/ff/tspc_rfloat.tcl), schematic at the chosen sizes
    append r "\n## The dynamic node r\n\n"
    append r "r (the input stage output) has no driver while CLK=1 after a captured 0 with D still 0: its pull-up is off with CLK, its pull-downs off with D=0 and m=0. "
    append r "It drives only XP3 and XN4; m stays held by XN4 and, through XN8, by the slave's XN7, so the stored state does not depend on r. Apart from it and the inner nodes of series stacks (n1, ns, na), every node is driven in every state. "
    append r "That state held 1 us (`tclsh bench/ff/tspc_rfloat.tcl`, schematic):\n\n"
    foreach line [split [exec tclsh $tspcb::here/tspc_rfloat.tcl $tspcb::root/schematics/$cell.spice tt ss100 ff] \n] {
        if {[string match {*r at*} $line]} { append r "- $line\n" }
    }
    tspcb::writefile $tspcb::root/reports/tspcff_sizing.md $r
    puts "wrote reports/tspcff_sizing.md; chosen point $best ($bname [dict get $bp ch])"
}

ffs::main
