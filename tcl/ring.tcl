# we::ring GATE ?-stages N? ?-enable PIN? ?-input PIN? ?-divide K? ?-ff CELL? ?-magdir DIRS? ?-schdir DIRS? ?-out DIR?
# An enabled ring oscillator of GATE to build/ro/GATE_N/: a .mag of Weldry cells on
# mirrored hd rows (kit taps and fill), routed by a lean OpenROAD run (fixed placement,
# global_route + detailed_route, DEF read back into Magic), its GDS, extraction with
# parasitics, LVS extraction; Magic drc(full) on the flattened ring, the kit's KLayout
# deck (feol beol offgrid) and netgen LVS against a netlist written here from the
# ring's logical description (the cells expanded from schematics/*.spice).
#
# The ring: stage 0 is we_nand2_1 (EN on -enable, the ring on the other input); stages
# 1..N-1 are GATE, the ring through -input, the other inputs tied to the first state
# (binary order, as the characteriser picks it) that makes the output follow -input,
# through we_tiehi_1 / we_tielo_1 (one per tied pin, beside its gate).  N odd: N inverting stages.  A
# non-inverting gate (buf) runs as N-1 buffers and the NAND, the NAND the only
# inversion: the loop still inverts once, and the period is still the sum of every
# stage's rise and fall delay.  Output path for a pad: stage 0's output -> we_buf_1 ->
# K toggle flip-flops (Q -> we_inv_1 -> D; -ff, else we_tgff_1, else we_tspcff_1) ->
# we_buf_2 -> OUT.
# Outputs go to OUT.tmp and move to OUT only when every check passes (else OUT.failed);
# argument errors are raised before anything is written.

namespace eval we {
    variable ring_nand we_nand2_1
    variable ring_tie {1 we_tiehi_1 0 we_tielo_1}
    variable ring_tapbuf we_buf_1
    variable ring_padbuf we_buf_2
    variable ring_divinv we_inv_1
    # divider flip-flops, first present wins.  we_tgff_1 first: we_tspcff_1's slave is
    # written through nMOS pass gates and loses the write to its own storage node when
    # the clock edge is slow; in the we_inv_1 N=31 ring (d0 from we_buf_1, 119 ps 20-80
    # at tt) its Q peaks at 0.70 V and never toggles (README, Ring oscillators)
    variable ring_ffs {we_tgff_1 we_tspcff_1}
    # kit fill cells (sites -> cell) to square off the rows
    variable ring_fills {8 sky130_fd_sc_hd__fill_8 4 sky130_fd_sc_hd__fill_4 2 sky130_fd_sc_hd__fill_2 1 sky130_fd_sc_hd__fill_1}
    variable ring_site 92
    # gates per tie pair (the pair sits amid them), and fill sites between neighbours
    variable ring_tie_span 1
    variable ring_gap 0
    # 1: every tied pin has a tie cell of its own beside its gate (no tie net joins two
    # pins).  Measured on we_oai211_1 N=31 (2026-12-16, loaded machine): a shared pair per
    # gate routed for over 20 min; one fill site between all cells (ring_gap 1) 28 min and
    # rows too long for the latch-up rules; a tie per pin built in 101 s, router 0
    variable ring_tie_per_pin 1
}

# ---------------------------------------------------------------- the plan (plain Tcl)

# Side inputs that make GATE's output follow PIN: the characteriser's own choice
# (tcl/char/lib.tcl), so the ring runs the arc the Liberty tables describe.
proc we::ring_side {gate pin} {
    variable root
    if {[info commands ::ch::side_inputs] eq ""} { uplevel #0 [list source $root/tcl/char/lib.tcl] }
    return [::ch::side_inputs $gate $pin]
}

# Validates the arguments and lays out the logic.  Raises an error naming what is
# wrong before anything is written.  Returns a dict (see the keys set at the end).
proc we::ring_plan {gate args} {
    variable root
    variable ring_nand; variable ring_tie; variable ring_tapbuf; variable ring_padbuf
    variable ring_divinv; variable ring_ffs
    set opts [dict merge [dict create -stages 31 -enable A -input "" -divide 3 -ff "" \
        -magdir [list $root/cells] -schdir [list $root/schematics] -out ""] $args]
    foreach k [dict keys $opts] {
        if {$k ni {-stages -enable -input -divide -ff -magdir -schdir -out}} {
            error "we::ring: unknown option '$k' (use -stages -enable -input -divide -ff -magdir -schdir -out)"
        }
    }
    if {$gate eq ""} { error "we::ring: give a gate, e.g. we::ring we_nor2_1 -stages 31 -enable A" }
    if {![known $gate]} { error "unknown gate '$gate'; known cells: [cellnames]" }
    if {[cellinfo $gate kind] ne "comb"} { error "'$gate' is a [cellinfo $gate kind] cell, not a gate: a ring needs a combinational gate" }
    set n [dict get $opts -stages]
    if {![string is integer -strict $n]} { error "stages '$n' is not an integer" }
    if {$n < 3} { error "stages $n: a ring needs at least 3 stages" }
    if {$n % 2 == 0} { error "stages $n is even: a ring of inverting stages needs an odd N" }
    set k [dict get $opts -divide]
    if {![string is integer -strict $k] || $k < 0 || $k > 12} { error "divide '$k': give K in 0..12 (divide by 2^K; 0 leaves the divider out)" }
    set en [dict get $opts -enable]
    set nandins [cellinfo $ring_nand in]
    if {$en ni $nandins} { error "unknown enable pin '$en' of $ring_nand (pins: [join $nandins {, }])" }
    set fb [lindex [lsearch -all -inline -not -exact $nandins $en] 0]
    set ins [cellinfo $gate in]
    set pin [dict get $opts -input]
    if {$pin eq ""} { set pin [lindex $ins 0] }
    if {$pin ni $ins} { error "unknown input pin '$pin' of $gate (pins: [join $ins {, }])" }

    set side [ring_side $gate $pin]
    if {![dict get $side hasSens]} { error "$gate: output does not depend on $pin" }
    set inverting [expr {[dict get $side sense] eq "negative_unate"}]
    set sidevals [dict get $side sens]

    # cells the ring needs, with where they are
    set need [list $ring_nand $gate]
    dict for {p v} $sidevals { lappend need [dict get $ring_tie $v] }
    set ff ""
    lappend need $ring_tapbuf $ring_padbuf
    set ffs $ring_ffs
    if {[dict get $opts -ff] ne ""} {
        set ffs [list [dict get $opts -ff]]
        if {[dict get $opts -ff] ni $ring_ffs} { error "flip-flop '[dict get $opts -ff]': the divider takes [join $ring_ffs { or }]" }
    }
    if {$k > 0} {
        foreach c $ffs {
            if {[locate_cell $c [dict get $opts -magdir] [dict get $opts -schdir]] ne ""} { set ff $c; break }
        }
        if {$ff eq ""} {
            error "no flip-flop cell ([join $ffs { or }]) is present for the divide-by-2^$k: give -divide 0 (make ro K=0) to build the ring without the divider"
        }
        lappend need $ff $ring_divinv
    }
    set where [dict create]
    foreach c [lsort -unique $need] {
        set loc [locate_cell $c [dict get $opts -magdir] [dict get $opts -schdir]]
        if {$loc eq ""} { error "the ring needs $c, which is not present (no $c.mag in [dict get $opts -magdir] or no $c.spice in [dict get $opts -schdir])" }
        dict set where $c $loc
    }

    # instances: {name cell {pin net ...} row-group}; ring nets r0..r(N-1), r_i the output of stage i
    set last r[expr {$n - 1}]
    set stages [list [list x0 $ring_nand [dict create $en EN $fb $last Y r0] $fb]]
    for {set i 1} {$i < $n} {incr i} {
        set pins [dict create $pin r[expr {$i - 1}] [cellinfo $gate out] r$i]
        dict for {p v} $sidevals { dict set pins $p [expr {$v ? "TIEHI" : "TIELO"}] }
        lappend stages [list x$i $gate $pins $pin]
    }
    set outpath [list [list ob $ring_tapbuf [dict create A r0 Y d0]]]
    for {set j 0} {$j < $k} {incr j} {
        set q d[expr {$j + 1}]
        lappend outpath [list ff$j $ff [dict create CLK d$j D db$j Q $q]]
        lappend outpath [list fi$j $ring_divinv [dict create A $q Y db$j]]
    }
    lappend outpath [list po $ring_padbuf [dict create A d$k Y OUT]]

    set out [dict get $opts -out]
    if {$out eq ""} { set out $root/build/ro/${gate}_$n }
    return [dict create gate $gate n $n enable $en feedback $fb input $pin inverting $inverting \
        side $sidevals divide $k ff $ff top ro_${gate}_$n out [file normalize $out] \
        stages $stages outpath $outpath where $where]
}

# Rows: the ring in order, serpentine, then the output path; one tie pair per row
# that holds gates; kit taps at both ends and at most every 10 um (the harness's
# latch-up spacing); fill squares the rows off.  Adds to the plan:
#   rows {{orient {{inst cell pins} ...}} ...}, width, insts (every instance with its
#   pins, tie nets renamed per row), place {inst {x y orient}} in internal units.
proc we::ring_place {plan} {
    variable ring_tie; variable ring_fills; variable ring_site; variable tapcell; variable rowh
    variable tap_every
    set dirs {}
    dict for {c loc} [dict get $plan where] { lappend dirs [file dirname [lindex $loc 0]] }
    lappend dirs [kitdir]/libs.ref/sky130_fd_sc_hd/mag
    set dirs [lsort -unique $dirs]
    set items {}
    foreach s [dict get $plan stages] { lappend items [lrange $s 0 2] }
    foreach s [dict get $plan outpath] { lappend items $s }
    variable ring_tie_span; variable ring_gap; variable ring_tie_per_pin
    # tie cells' width per span of gates: a pair, or one cell per tied pin
    set tiew 0
    if {$ring_tie_per_pin} {
        dict for {p v} [dict get $plan side] { incr tiew [expr {$ring_tie_span * [cellwidth [dict get $ring_tie $v] $dirs]}] }
    } else {
        dict for {v c} $ring_tie { incr tiew [cellwidth $c $dirs] }
    }
    set total 0
    foreach it $items { incr total [expr {[cellwidth [lindex $it 1] $dirs] + $ring_gap * $ring_site}] }
    if {[dict size [dict get $plan side]]} {
        incr total [expr {$tiew * int(ceil(double([dict get $plan n]) / $ring_tie_span))}]
    }
    # about square: R rows of 2.72 um for a width near R * 2.72 um
    set nrows [expr {max(1, round(sqrt(($total + 0.0) / $rowh)))}]
    set target [expr {double($total) / $nrows}]
    set rowsitems {}
    set cur {}; set w 0
    foreach it $items {
        set cw [cellwidth [lindex $it 1] $dirs]
        if {[llength $cur] && $w + $cw / 2.0 > $target && [llength $rowsitems] < $nrows - 1} {
            lappend rowsitems $cur; set cur {}; set w 0
        }
        lappend cur $it; incr w $cw
        if {[dict size [dict get $plan side]]} { incr w [expr {$tiew / $ring_tie_span}] }
    }
    lappend rowsitems $cur
    # each row: tap, cells (a tie pair amid every span of gates, kit taps between), fill, tap
    set rows {}
    set r 0
    set insts {}
    foreach ri $rowsitems {
        if {$r % 2} { set ri [lreverse $ri] }
        set seq {}
        set g 0
        for {set i 0} {$i < [llength $ri]} {incr i $ring_tie_span} {
            set chunk [lrange $ri $i [expr {$i + $ring_tie_span - 1}]]
            # ties: tie net -> its value (1/0)
            set ties {}
            set cs {}
            set tp 0
            foreach it $chunk {
                set pins [lindex $it 2]
                dict for {p net} $pins {
                    if {$net in {TIEHI TIELO}} {
                        set tn ${net}_${r}_$g
                        if {$ring_tie_per_pin} { append tn _[incr tp] }
                        dict set pins $p $tn
                        dict set ties $tn [expr {$net eq "TIEHI"}]
                    }
                }
                lappend cs [list [lindex $it 0] [lindex $it 1] $pins]
            }
            set tc {}
            foreach tn [lsort -dictionary [dict keys $ties]] {
                set c [dict get $ring_tie [dict get $ties $tn]]
                lappend tc [list [string tolower $tn] $c [dict create [cellinfo $c out] $tn]]
            }
            set mid [expr {[llength $cs] / 2}]
            lappend seq {*}[concat [lrange $cs 0 [expr {$mid - 1}]] $tc [lrange $cs $mid end]]
            incr g
        }
        # a gap of fill between neighbours eases pin access for the router
        if {$ring_gap > 0} {
            set spaced {}
            set f 0
            foreach it $seq {
                if {[llength $spaced]} {
                    for {set k 0} {$k < $ring_gap} {incr k} { lappend spaced [list gap${r}_[incr f] sky130_fd_sc_hd__fill_1 {}] }
                }
                lappend spaced $it
            }
            set seq $spaced
        }
        # taps: at both ends and at most every tap_every, each interior tap with a site of
        # fill on each side, as in the array (we::array_tap): a tap with a cell beside it and
        # a cell diagonally across the rail leaves a psdm.1 or nsdm.1 sliver (Magic's
        # hierarchical GDS fix-up at the tap's edge) in the KLayout deck.  (Rows holding the
        # divider used to get end taps only for that reason; widened rows then broke LU.3.)
        set every $tap_every
        set tapped [list [list tap${r}_0 $tapcell {}]]
        set run 0; set t 1; set tf 0
        set fill1 sky130_fd_sc_hd__fill_1
        foreach it $seq {
            set cw [cellwidth [lindex $it 1] $dirs]
            if {$run + $cw > $every} {
                if {![string match *__fill_* [lindex $tapped end 1]]} { lappend tapped [list tfill${r}_[incr tf] $fill1 {}] }
                lappend tapped [list tap${r}_[incr t] $tapcell {}]
                if {![string match *__fill_* [lindex $it 1]]} { lappend tapped [list tfill${r}_[incr tf] $fill1 {}] }
                set run 0
            }
            lappend tapped $it
            incr run $cw
        }
        lappend rows $tapped
        incr r
    }
    # square off: fill before the closing tap up to the widest row
    set width 0
    set rw {}
    foreach row $rows {
        set w 0
        foreach it $row { incr w [cellwidth [lindex $it 1] $dirs] }
        incr w [cellwidth $tapcell $dirs]
        lappend rw $w
        set width [expr {max($width, $w)}]
    }
    set final {}
    set place {}
    set r 0
    foreach row $rows w $rw {
        set gap [expr {($width - $w) / $ring_site}]
        set f 0
        foreach {s c} $ring_fills {
            while {$gap >= $s} { lappend row [list fill${r}_[incr f] $c {}]; incr gap -$s }
        }
        lappend row [list tap${r}_end $tapcell {}]
        set orient [expr {$r % 2 ? "MX" : "R0"}]
        set x 0
        foreach it $row {
            dict set place [lindex $it 0] [list $x [expr {$r * $rowh}] $orient]
            incr x [cellwidth [lindex $it 1] $dirs]
            lappend insts $it
        }
        lappend final [list $orient $row]
        incr r
    }
    dict set plan rows $final
    dict set plan insts $insts
    dict set plan place $place
    dict set plan width $width
    dict set plan height [expr {[llength $final] * $rowh}]
    dict set plan dirs $dirs
    return $plan
}

# Structural Verilog for OpenROAD (signal pins only; rails by abutment and straps).
proc we::ring_verilog {plan file} {
    set top [dict get $plan top]
    set wires {}
    set body ""
    foreach it [dict get $plan insts] {
        lassign $it name cell pins
        set conns {}
        dict for {p net} $pins {
            lappend conns ".$p\($net\)"
            if {$net ni {EN OUT}} { dict set wires $net 1 }
        }
        append body "  $cell $name ([join $conns {, }]);\n"
    }
    set s "// [dict get $plan gate] ring, [dict get $plan n] stages: written by we::ring\nmodule $top (EN, OUT);\n  input EN;\n  output OUT;\n"
    foreach w [lsort -dictionary [dict keys $wires]] { append s "  wire $w;\n" }
    append s $body "endmodule\n"
    writefile $file $s
}

# The LVS reference: the ring's instances over the cells' hand-written schematics
# (the layout plays no part in it).  Tap and fill cells hold no devices: left out.
proc we::ring_schematic {plan file} {
    set head "* [dict get $plan gate] ring, [dict get $plan n] stages: LVS reference written by we::ring\n"
    append head "* from the ring's logical description and schematics/*.spice, not from the layout\n"
    plan_schematic $plan $file $head ".subckt [dict get $plan top] EN OUT VPWR VGND" \
        [list apply {name { return {VPWR VPWR VGND VGND VPB VPWR VNB VGND} }}]
}

# OpenROAD: the cells at their fixed places, IO pins, global and detailed route, DEF.
proc we::ring_route {plan tmp lefs} {
    set um 0.005
    set s "# written by we::ring: route a fixed placement\n"
    append s [or_head [kitdir]/libs.ref/sky130_fd_sc_hd [dict get $plan top] $tmp/ring.v $lefs \
                  [expr {[dict get $plan width] * $um}] [expr {[dict get $plan height] * $um}]]
    append s [or_place [dict get $plan place]] [or_rails]
    append s "place_pins -hor_layers met3 -ver_layers met2\n"
    append s "set_routing_layers -signal met1-met3\n"
    append s "global_route\n"
    return [or_route $tmp $s ring.def "-verbose 0"]
}

# ---------------------------------------------------------------- Magic side

proc we::ring {gate args} {
    require_env
    set plan [ring_plan $gate {*}$args]
    require_tools openroad klayout netgen
    # an interactive session gets its search path and snap back
    set oldpath [path search]
    set oldsnap [snap]
    try {
        return [build_into [dict get $plan out] "ring $gate N=[dict get $plan n]" [list ring_build $plan]]
    } finally {
        path search $oldpath
        snap $oldsnap
    }
}

proc we::ring_build {plan tmp} {
    variable root
    variable rowh
    set t0 [time_ms]
    set kit [kitdir]
    set plan [ring_place $plan]
    set top [dict get $plan top]
    path search [join [dict get $plan dirs] " "]
    snap internal

    # abstracts of the very layouts placed (drafts included): LEF from Magic
    file mkdir $tmp/lef
    set lefs {}
    dict for {c loc} [dict get $plan where] {
        load $c
        select top cell
        if {[cellname list self] ne $c} { error "could not load $c (current cell: [cellname list self])" }
        lef write $tmp/lef/$c.lef -toplayer
        lappend lefs $tmp/lef/$c.lef
    }
    ring_verilog $plan $tmp/ring.v
    ring_schematic $plan $tmp/$top.schematic.spice
    set route_viol [ring_route $plan $tmp $lefs]

    # DEF into Magic over the cells' own layouts
    lef read $kit/libs.ref/sky130_fd_sc_hd/techlef/sky130_fd_sc_hd__nom.tlef
    foreach it [dict get $plan insts] { load [lindex $it 1] }
    if {[lsearch -exact [cellname list allcells] $top] >= 0} { cellname delete $top }
    load $top
    def read $tmp/ring.def -labels
    # rail straps outside the rows, met1 only: VGND on the left joins the even
    # rails (y = 2k * 2.72), VPWR on the right the odd ones
    set w [dict get $plan width]
    set nr [llength [dict get $plan rows]]
    set h [expr {$nr * $rowh}]
    box -200 -48 -104 [expr {$h + 48}]
    paint metal1
    box -200 -48 -104 48
    label VGND FreeSans 100 0 0 0 c metal1
    port make
    box [expr {$w + 104}] -48 [expr {$w + 200}] [expr {$h + 48}]
    paint metal1
    for {set k 0} {$k <= $nr} {incr k} {
        set y [expr {$k * $rowh}]
        if {$k % 2 == 0} { box -200 [expr {$y - 48}] 0 [expr {$y + 48}] } \
        else { box $w [expr {$y - 48}] [expr {$w + 200}] [expr {$y + 48}] }
        paint metal1
        if {$k == 1} { label VPWR FreeSans 100 0 0 0 c metal1; port make }
    }
    foreach {p u} {VPWR power VGND ground} {
        port $p use $u
        port $p class bidirectional
    }
    property FIXED_BBOX "0 0 $w $h"
    select top cell
    # save by name from the folder: a path would rename the cell
    cd $tmp
    save $top
    gds write $tmp/$top.gds

    # extraction with parasitics, in the build folder
    set extract_warnings [extract_structure $top $tmp]
    # Magic drc(full) on the flattened ring
    lassign [magic_drc_count $top] drc_magic why_magic
    # LVS extraction of the flattened ring (loaded by magic_drc_count): hierarchical
    # extraction leaves each cell's substrate node a dangling port in some instances
    cd $tmp/lvs
    extract path $tmp/lvs
    extract no all
    extract all
    ext2spice lvs
    ext2spice extresist off
    ext2spice -p $tmp/lvs -o $tmp/$top.spice
    extract do all
    extract no resistance
    # drop the flattened copy: a second run in the same session starts clean
    load $top
    cellname delete ${top}_flat
    # the kit's KLayout deck
    set drcdeck $kit/libs.tech/klayout/drc/sky130A_mr.drc
    run $tmp/klayout_drc.log klayout -b -r $drcdeck -rd input=$tmp/$top.gds -rd top_cell=$top \
        -rd report=$tmp/klayout_drc.lyrdb -rd feol=1 -rd beol=1 -rd offgrid=1 -rd thr=1
    klayout_py $tmp/rdb_count.log rdb_count.py rdb=$tmp/klayout_drc.lyrdb
    set drc_kl [lindex [readfile $tmp/rdb_count.log] 0]
    # LVS against the generator's netlist
    cd $tmp
    run $tmp/netgen.log netgen -batch lvs "$tmp/$top.spice ${top}_flat" "$tmp/$top.schematic.spice $top" \
        $kit/libs.tech/netgen/sky130A_setup.tcl $tmp/lvs.report -json
    set lvs [lvs_verdict $tmp/lvs.json $tmp/lvs.report ${top}_flat]
    klayout_py $tmp/png.log png.py gds=$tmp/$top.gds cell=$top out=$tmp/$top.png

    # the plan for the simulation check (tcl/ring_check.tcl)
    set keep {}
    foreach k {gate n enable feedback input inverting side divide ff top stages outpath insts width height} {
        dict set keep $k [dict get $plan $k]
    }
    writefile $tmp/plan.tcl $keep\n

    set failed {}
    if {$route_viol != 0} { lappend failed "route_violations $route_viol" }
    if {$drc_magic != 0} { lappend failed "drc_magic $drc_magic" }
    if {$drc_kl != 0} { lappend failed "drc_klayout $drc_kl" }
    if {![dict get $lvs ok]} { lappend failed "lvs: [join [dict get $lvs why] {; }]" }
    set rep [dict create ring $top gate [dict get $plan gate] stages [dict get $plan n] \
        enable [dict get $plan enable] input [dict get $plan input] divide [dict get $plan divide] \
        flipflop [expr {[dict get $plan ff] eq "" ? "none" : [dict get $plan ff]}] \
        rows $nr width_um [format %.2f [expr {$w * 0.005}]] height_um [format %.2f [expr {$h * 0.005}]] \
        instances [llength [dict get $plan insts]] route_violations $route_viol extract_warnings $extract_warnings \
        drc_magic $drc_magic drc_klayout $drc_kl lvs [expr {[dict get $lvs ok] ? "match" : "mismatch"}] \
        build_ms [expr {[time_ms] - $t0}] result [expr {[llength $failed] ? "FAIL" : "PASS"}] failed $failed]
    set txt ""
    dict for {k v} $rep { if {$k ne "failed"} { append txt "$k $v\n" } }
    foreach f $failed { append txt "failed $f\n" }
    foreach k $why_magic { append txt "why_magic $k\n" }
    foreach k [dict get $lvs why] { append txt "why_lvs $k\n" }
    writefile $tmp/report.txt $txt
    return $rep
}
