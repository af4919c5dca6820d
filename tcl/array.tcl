# we::array ?-cells {CELL ...}? ?-rows R? ?-cols C? ?-magdir DIRS? ?-schdir DIRS? ?-out DIR?
# An addressable array of DUT sites to build/array/ (default 8x8, default cells: the
# x1 gates and whichever flip-flops are present and not held, see array_default).
#
# Logic (all Weldry cells):
#   row select   RA2..0 -> we_inv_1 (complements) -> we_nand3_1 per row -> we_inv_2: rsel_R,
#                and we_buf_2: rseln_R (active low, drives the row's input gates; both
#                drivers in the row's logic rows)
#   col select   CA2..0 -> the same -> csel_C;  data DINk -> we_buf_2 -> dinb_k
#   column data  we_nand2_1 (csel_C, dinb_k) -> cinn_C_k, one per column and input
#   site R,C     one we_nor2_1 per DUT input k: (rseln_R, cinn_C_k) -> DUT input =
#                rsel & csel & DINk, so an unselected DUT sees all inputs 0;
#                we_nand3_1 (rsel_R, csel_C, DUT out) -> z, low only for the selected DUT
#   sense        per row a nand2/nor2 tree ORs the z's, a second tree ORs the rows:
#                SENSE = output of the selected DUT
# Supplies: decoders and selection logic on VPWR; the DUTs sit in row pairs of their own
# whose shared rail and n-well are a separate net VPWR_DUT, brought in on met4, so the
# DUT leakage is read on VPWR_DUT alone.  Row pairs share a VPWR/VPWR_DUT rail and
# meet the next pair on a VGND rail, so the two supplies never share an n-well.
#
# Layout: rows of Weldry cells, kit taps (sky130_fd_sc_hd__tapvpwrvgnd_1) at the row ends
# and at most every 10 um, kit fill; each DUT sits under its site's logic.  Signals are
# routed by a lean OpenROAD run (fixed placement, global + detailed route, met1-met4),
# the DEF read back into Magic over the cells' own layouts; supplies are drawn here:
# VGND met1 strap on the left, VPWR met2 strap and VPWR_DUT met4 strap on the right.
# Sign-off: Magic drc(full) on the flattened array, the kit's KLayout deck (feol beol
# offgrid), netgen LVS against a netlist written here from the array's logical
# description with the cells expanded from schematics/*.spice.  Outputs go to OUT.tmp
# and move to OUT only when every check passes (else OUT.failed); argument errors are
# raised before anything is written.  tcl/array_check.tcl runs the ngspice proofs.

namespace eval we {
    # default DUT mix: x1 gates, then the flip-flops (used when present)
    variable array_default {we_nand2_1 we_nor2_1 we_aoi21_1 we_oai21_1 we_aoi22_1 we_oai22_1
        we_nand3_1 we_nor3_1 we_aoi211_1 we_oai211_1 we_inv_1 we_buf_1 we_tspcff_1 we_tgff_1}
    variable array_ffs {we_tspcff_1 we_tgff_1}
    # the decoders are 3-to-8
    variable array_max 8
    variable array_logic {we_inv_1 we_inv_2 we_nand2_1 we_nor2_1 we_nor2_2 we_nand3_1 we_buf_2}
    # the input gate of a site (row select low, gated column data low): its A pin takes
    # the row-wide rseln, run along the row in met1, so A must offer the router an
    # mcon on a met1 track (we_nor2_2's A does; we_nor2_1's A, 0.17 um tall at y 1.16,
    # does not, and rseln's jogs onto it left same-net met1 notches the router never
    # cleared, see README "DUT array")
    variable array_ingate we_nor2_2
    # sites of fill after each logic cell (pin access room for the router)
    variable array_gap 2
}

# ---------------------------------------------------------------- the plan (plain Tcl)

# Validates the arguments; returns the logical description.  Nothing is written.
proc we::array_plan {args} {
    variable root
    variable array_default; variable array_max; variable array_logic; variable array_ingate
    set opts [dict create -cells "" -rows 8 -cols 8 -out "" \
                  -magdir [list $root/cells] -schdir [list $root/schematics]]
    set keys [dict keys $opts]
    if {[llength $args] % 2} {
        set last [lindex $args end]
        if {$last in $keys} { error "we::array: option $last needs a value" }
        error "we::array: arguments come as -option value pairs (got '$last' alone); options: [join $keys { }]"
    }
    foreach {k v} $args {
        if {$k ni $keys} { error "we::array: unknown option '$k' (use [join $keys { }])" }
        if {$k in {-cells -out} && ![llength $v]} { error "we::array: option $k needs a value" }
        dict set opts $k $v
    }
    set magdirs [dict get $opts -magdir]
    set schdirs [dict get $opts -schdir]
    foreach k {-rows -cols} {
        set v [dict get $opts $k]
        if {$v eq ""} { error "we::array: $k needs a value (1..$array_max)" }
        if {![string is integer -strict $v]} { error "we::array: $k '$v' is not an integer (1..$array_max)" }
        if {$v < 1 || $v > $array_max} {
            error "we::array: $k $v is outside 1..$array_max (the [expr {$k eq "-rows" ? "row" : "column"}] decoder is 3-to-8)"
        }
    }
    set nr [dict get $opts -rows]
    set nc [dict get $opts -cols]
    set cells [dict get $opts -cells]
    set defaulted 0
    set absent {}
    set held {}
    if {![llength $cells]} {
        set defaulted 1
        # a held cell (tcl/cells.tcl "held") stays out of the default mix, as out of the
        # Liberty and the blocks; named in the report (default_held) and on the console
        foreach c $array_default {
            if {![known $c] || [locate_cell $c $magdirs $schdirs] eq ""} { lappend absent $c; continue }
            if {[cellinfo $c held] ne ""} { lappend held $c; puts "weldry: array: $c held back from the default mix: [cellinfo $c held]"; continue }
            lappend cells $c
        }
        if {![llength $cells]} { error "we::array: none of the default cells is present ($array_default)" }
    }
    set where [dict create]
    foreach c $cells {
        if {![known $c]} { error "we::array: unknown cell '$c'; known cells: [cellnames]" }
        set kind [cellinfo $c kind]
        if {$kind ni {comb seq}} { error "we::array: '$c' is a $kind cell: a DUT needs inputs (give gates or flip-flops)" }
        set loc [locate_cell $c $magdirs $schdirs]
        if {$loc eq ""} { error "we::array: cell '$c' is not present (no $c.mag in $magdirs or no $c.spice in $schdirs)" }
        dict set where $c $loc
    }
    foreach c $array_logic {
        set loc [locate_cell $c $magdirs $schdirs]
        if {$loc eq ""} { error "we::array: the selection logic needs $c, which is not present" }
        dict set where $c $loc
    }
    set k 0
    foreach c $cells { set k [expr {max($k, [llength [cellinfo $c in]])}] }

    # instances: {name cell pins group ?column?}; groups dec0 dec1 G0 G1 L<r>a L<r>b D<r>
    set insts {}
    foreach {pre grp n} [list R dec0 $nr C dec1 $nc] {
        set lo [string tolower $pre]
        for {set b 0} {$b < 3} {incr b} {
            lappend insts [list ${lo}inv$b we_inv_1 [dict create A ${pre}A$b Y ${lo}an_$b] $grp]
        }
        for {set i 0} {$i < $n} {incr i} {
            set pins {}
            foreach b {0 1 2} p {A B C} {
                dict set pins $p [expr {($i >> $b) & 1 ? "${pre}A$b" : "${lo}an_$b"}]
            }
            dict set pins Y ${lo}dn_$i
            lappend insts [list ${lo}dec$i we_nand3_1 $pins $grp]
            # a row's drivers sit in the row's own logic rows; its active-low select drives
            # every input gate of the row: a buffer
            if {$pre eq "R"} {
                lappend insts [list rdrv$i we_inv_2 [dict create A rdn_$i Y rsel_$i] L${i}b]
                lappend insts [list rbuf$i we_buf_2 [dict create A rdn_$i Y rseln_$i] L${i}a]
            } else {
                lappend insts [list cdrv$i we_inv_2 [dict create A cdn_$i Y csel_$i] $grp]
            }
        }
    }
    for {set i 0} {$i < $k} {incr i} {
        lappend insts [list dbuf$i we_buf_2 [dict create A DIN$i Y dinb_$i] dec0]
    }
    # the data gated by column, active low: cinn_C_k = ~(csel_C & DINk), one per column and input
    for {set c 0} {$c < $nc} {incr c} {
        for {set i 0} {$i < $k} {incr i} {
            lappend insts [list cg${c}_$i we_nand2_1 [dict create A csel_$c B dinb_$i Y cinn_${c}_$i] G[expr {$i % 2}] $c]
        }
    }
    set sites {}
    set rowout {}
    for {set r 0} {$r < $nr} {incr r} {
        set zs {}
        for {set c 0} {$c < $nc} {incr c} {
            set cell [lindex $cells [expr {($r * $nc + $c) % [llength $cells]}]]
            set ins [cellinfo $cell in]
            set dpins [dict create [cellinfo $cell out] y_${r}_$c]
            set i 0
            foreach p $ins {
                lappend insts [list s${r}_${c}_in$i $array_ingate [dict create A rseln_$r B cinn_${c}_$i Y in_${r}_${c}_$i] \
                    [expr {$i < 2 ? "L${r}a" : "L${r}b"}] $c]
                dict set dpins $p in_${r}_${c}_$i
                incr i
            }
            lappend insts [list s${r}_${c}_out we_nand3_1 [dict create A rsel_$r B csel_$c C y_${r}_$c Y z_${r}_$c] L${r}b $c]
            lappend insts [list dut_${r}_$c $cell $dpins D$r $c]
            lappend zs z_${r}_$c
            dict set sites $r,$c [dict create cell $cell inst dut_${r}_$c out y_${r}_$c \
                pins [lmap p $ins {list $p DIN[lsearch -exact $ins $p]}]]
        }
        lassign [array_tree t$r $zs low L${r}a] net pol tins
        lappend insts {*}$tins
        lappend rowout $net
    }
    lassign [array_tree tt $rowout $pol G1] net pol tins
    lappend insts {*}$tins
    lappend insts [list sense_drv [expr {$pol eq "low" ? "we_inv_2" : "we_buf_2"}] [dict create A $net Y SENSE] G1]

    set out [dict get $opts -out]
    if {$out eq ""} { set out $root/build/array }
    set ports {}
    foreach b {0 1 2} { lappend ports RA$b }
    foreach b {0 1 2} { lappend ports CA$b }
    for {set i 0} {$i < $k} {incr i} { lappend ports DIN$i }
    lappend ports SENSE
    return [dict create rows $nr cols $nc cells $cells defaulted $defaulted absent $absent held $held \
        ninputs $k top dut_array_${nr}x$nc out [file normalize $out] insts $insts sites $sites \
        ports $ports where $where magdirs $magdirs schdirs $schdirs]
}

# OR of NETS (all of polarity POL: low = asserted at 0) as a nand2/nor2 tree in GROUP:
# a pair of active-low nets through a nand2 is an active-high OR, a pair of active-high
# nets through a nor2 an active-low OR; an odd net out goes through an inverter so the
# level keeps one polarity.  Returns {net polarity instances}.
proc we::array_tree {prefix nets pol group} {
    set insts {}
    set lvl 0
    while {[llength $nets] > 1} {
        set next {}
        set j 0
        foreach {a b} $nets {
            set y ${prefix}_${lvl}_$j
            if {$b eq ""} {
                lappend insts [list ${prefix}_i${lvl}_$j we_inv_1 [dict create A $a Y $y] $group]
            } else {
                set g [expr {$pol eq "low" ? "we_nand2_1" : "we_nor2_1"}]
                lappend insts [list ${prefix}_g${lvl}_$j $g [dict create A $a B $b Y $y] $group]
            }
            lappend next $y
            incr j
        }
        set nets $next
        set pol [expr {$pol eq "low" ? "high" : "low"}]
        incr lvl
    }
    return [list [lindex $nets 0] $pol $insts]
}

# Rows, bottom up, in mirrored pairs (R0 then MX) that share their middle rail:
#   pair 0: dec0, dec1 (VPWR); pair 1: G0, G1 the column data gates (VPWR), at their
#   columns; then per two array rows r, r+1 two logic pairs
#   L(r)a, L(r)b and L(r+1)a, L(r+1)b (VPWR: each site's logic over two rows, which
#   leaves the router room) and a DUT pair D(r), D(r+1) (VPWR_DUT; D(r+1) empty when
#   the array has no row r+1).  Each row: a tap at both ends and
# at most tap_every apart, cells in order, DUTs centred under their site's logic,
# fill to the common width.  Adds rows, place, width, height, pairs, dirs, insts (with
# taps and fill) to the plan.
proc we::array_place {plan} {
    variable tapcell; variable rowh; variable tap_every
    set dirs {}
    dict for {c loc} [dict get $plan where] { lappend dirs [file dirname [lindex $loc 0]] }
    lappend dirs [kitdir]/libs.ref/sky130_fd_sc_hd/mag
    set dirs [lsort -unique $dirs]
    dict set plan dirs $dirs
    set nr [dict get $plan rows]
    set groups {dec0 dec1 G0 G1}
    set supplies {VPWR VPWR}
    for {set k 0} {2 * $k < $nr} {incr k} {
        set r0 [expr {2 * $k}]; set r1 [expr {2 * $k + 1}]
        lappend groups L${r0}a L${r0}b
        lappend supplies VPWR
        if {$r1 < $nr} { lappend groups L${r1}a L${r1}b; lappend supplies VPWR }
        lappend groups D$r0 D$r1
        lappend supplies VPWR_DUT
    }
    set bygroup [dict create]
    foreach g $groups { dict set bygroup $g {} }
    foreach it [dict get $plan insts] {
        set g [lindex $it 3]
        if {[dict exists $bygroup $g]} { dict lappend bygroup $g $it }
    }
    # logic and decoder rows packed tight; the centre of each site's logic group
    set packed [dict create]
    set centre [dict create]
    foreach g $groups {
        if {[string index $g 0] in {D G}} continue
        set items {}
        foreach it [dict get $bygroup $g] { lappend items [list {*}[lrange $it 0 2] ""] }
        set row [array_pack $g $items $dirs]
        dict set packed $g $row
        foreach p $row {
            lassign $p name cell pins x
            set src [lsearch -inline -index 0 [dict get $bygroup $g] $name]
            if {[llength $src] > 4} {
                set c [lindex $src 4]
                set w [cellwidth $cell $dirs]
                dict lappend centre $g,$c [expr {$x + $w / 2.0}]
            }
        }
    }
    # DUT rows under their sites; the column data gates under their columns
    set colxs [dict create]
    dict for {key xs} $centre { dict lappend colxs [lindex [split $key ,] 1] {*}$xs }
    foreach g $groups {
        if {[string index $g 0] ni {D G}} continue
        set r [string range $g 1 end]
        set items {}
        foreach it [dict get $bygroup $g] {
            set c [lindex $it 4]
            if {$c eq ""} { lappend items [list {*}[lrange $it 0 2] ""]; continue }
            if {[string index $g 0] eq "G"} {
                set xs [dict get $colxs $c]
            } else {
                set xs [concat [dict get $centre L${r}a,$c] [dict get $centre L${r}b,$c]]
            }
            set mid [expr {([tcl::mathfunc::min {*}$xs] + [tcl::mathfunc::max {*}$xs]) / 2.0}]
            lappend items [list {*}[lrange $it 0 2] $mid]
        }
        dict set packed $g [array_pack $g $items $dirs]
    }
    set tapw [cellwidth $tapcell $dirs]
    set width 0
    dict for {g row} $packed {
        lassign [lindex $row end] name cell pins x
        set width [expr {max($width, $x + [cellwidth $cell $dirs] + $tapw + 92)}]
    }
    set insts {}
    set place {}
    set rows {}
    set i 0
    foreach g $groups {
        set row [array_pad $g [dict get $packed $g] $width $dirs]
        set orient [expr {$i % 2 ? "MX" : "R0"}]
        foreach p $row {
            lassign $p name cell pins x
            dict set place $name [list $x [expr {$i * $rowh}] $orient]
            lappend insts [list $name $cell $pins]
        }
        lappend rows [list $g $orient [lindex $supplies [expr {$i / 2}]]]
        incr i
    }
    dict set plan insts $insts
    dict set plan place $place
    dict set plan rowlist $rows
    dict set plan width $width
    dict set plan height [expr {[llength $rows] * $rowh}]
    return $plan
}

# One row: ITEMS {name cell pins wantx} in order (wantx "" = next free place, else the
# centre wanted), a tap first and whenever the run since the last tap would pass
# tap_every, fill in gaps.  Returns {name cell pins x} ... (no closing tap yet).
# Every tap gets a site of fill on each side (array_tap), so the run left for cells
# keeps one site in hand for the fill before the next tap.
proc we::array_pack {g items dirs} {
    variable tap_every; variable array_gap
    set gapsites $array_gap
    set site 92
    set nt 0; set nf 0
    set out {}; set x 0; set run 0
    array_tap out $g nt nf x run $dirs
    foreach it $items {
        lassign $it name cell pins want
        set w [cellwidth $cell $dirs]
        if {$want ne ""} {
            set target [expr {max($x, $site * round(($want - $w / 2.0) / $site))}]
            # a tap needed in this gap goes in its middle: a tap right beside a cell can
            # leave the router no access to a pin near that cell's edge
            set gap [expr {($target - $x) / $site}]
            while {$gap > 0} {
                if {$run + $gap * $site + $w + $site <= $tap_every} {
                    array_fill out $g nf x $gap
                    incr run [expr {$gap * $site}]
                    break
                }
                # fill, the tap with its two fill sites, the rest of the gap (a gap too
                # short for all three moves the cell right)
                set before [expr {max(0, min(($gap - 3) / 2, ($tap_every - $run) / $site))}]
                array_fill out $g nf x $before
                incr run [expr {$before * $site}]
                set x0 $x
                array_tap out $g nt nf x run $dirs
                incr gap [expr {-($x - $x0) / $site}]
            }
        }
        if {$run + $w + $site > $tap_every} {
            array_tap out $g nt nf x run $dirs
        }
        lappend out [list $name $cell $pins $x]
        incr x $w; incr run $w
        # packed rows: sites of fill after each cell leave the router room for pin access
        if {$want eq "" && $gapsites > 0} {
            if {$run + $gapsites * $site > $tap_every} {
                array_tap out $g nt nf x run $dirs
            } else {
                array_fill out $g nf x $gapsites
                incr run [expr {$gapsites * $site}]
            }
        }
    }
    return $out
}
# A tap with a site of kit fill on each side, appended to the caller's OUT (no fill
# before it when OUT is empty or already ends in fill); X advances, RUN (the length since
# the tap) becomes the one site after it.
# Why never a cell beside a tap: Magic writes the GDS hierarchically and, where cells
# interact, puts the difference between the flattened implant (the cifoutput rule
# baseNSDM, bridge 380, grow/shrink 185 of sky130A.tech) and what each cell writes itself
# into the top cell.  Magic derives the tap's p+ implant from its psubdiff (from 0.195 um
# above the VGND rail), while the tap's own GDS (the kit's) has it from 0.19 um; so when a
# cell beside the tap and a cell diagonally across the rail bridge their nsdm under the
# tap's corner, a 0.005 um nsdm sliver lands in the top cell at the tap's foot: nsdm.1 in
# the kit's KLayout deck (the 8x8 array of 2026-12-16: we_inv_1 | tap over we_nor2_2).
# Kit cells do it too (kit o211ai_1 | tap over kit inv_1, measured in a harness of every
# pair); with one site of fill between the tap and any cell no pair of Weldry cells did.
proc we::array_tap {outv g ntv nfv xv runv dirs} {
    variable tapcell
    upvar $outv out $ntv nt $nfv nf $xv x $runv run
    if {[llength $out] && ![string match *__fill_* [lindex $out end 1]]} {
        array_fill out $g nf x 1
    }
    lappend out [list ${g}_tap[incr nt] $tapcell {} $x]
    incr x [cellwidth $tapcell $dirs]
    array_fill out $g nf x 1
    set run 92
}
# Fill of N sites at X in kit fill pieces, appended to the caller's OUT; X advances.
proc we::array_fill {outv g nfv xv n} {
    upvar $outv out $nfv nf $xv x
    while {$n > 0} {
        set f [array_fillpiece $n]
        lappend out [list ${g}_fill[incr nf] sky130_fd_sc_hd__fill_$f {} $x]
        incr x [expr {$f * 92}]
        incr n -$f
    }
}
proc we::array_fillpiece {sites} {
    foreach s {8 4 2 1} { if {$sites >= $s} { return $s } }
    return 1
}

# Fill ROW up to WIDTH (taps kept within tap_every) and close it with a tap.
proc we::array_pad {g row width dirs} {
    variable tapcell; variable tap_every
    set site 92
    set tapw [cellwidth $tapcell $dirs]
    lassign [lindex $row end] name cell pins x
    set x [expr {$x + [cellwidth $cell $dirs]}]
    # run since the last tap
    set run 0
    foreach p $row {
        lassign $p n c - px
        if {$c eq $tapcell} { set run [expr {$x - $px - $tapw}] }
    }
    set nf 1000; set nt 1000
    # a site of fill after the last cell, so no tap abuts it (see array_tap)
    if {![string match *fill* $cell] && $cell ne $tapcell && $x < $width - $tapw} {
        array_fill row $g nf x 1
        incr run $site
    }
    while {$x < $width - $tapw} {
        set f [array_fillpiece [expr {($width - $tapw - $x) / $site}]]
        set fw [expr {$f * $site}]
        if {$run + $fw > $tap_every && $width - $tapw - $x >= $tapw + $site} {
            lappend row [list ${g}_tap[incr nt] $tapcell {} $x]
            incr x $tapw; set run 0
            continue
        }
        lappend row [list ${g}_fill[incr nf] sky130_fd_sc_hd__fill_$f {} $x]
        incr x $fw; incr run $fw
    }
    lappend row [list ${g}_tapend $tapcell {} $x]
    return $row
}

# Structural Verilog for OpenROAD (signal pins only; rails by abutment and straps).
proc we::array_verilog {plan file} {
    set top [dict get $plan top]
    set ports [dict get $plan ports]
    set wires {}
    set body ""
    foreach it [dict get $plan insts] {
        lassign $it name cell pins
        set conns {}
        dict for {p net} $pins {
            lappend conns ".$p\($net\)"
            if {$net ni $ports} { dict set wires $net 1 }
        }
        append body "  $cell $name ([join $conns {, }]);\n"
    }
    set s "// DUT array [dict get $plan rows]x[dict get $plan cols]: written by we::array\nmodule $top ([join $ports {, }]);\n"
    foreach p $ports { append s "  [expr {$p eq "SENSE" ? "output" : "input"}] $p;\n" }
    foreach w [lsort -dictionary [dict keys $wires]] { append s "  wire $w;\n" }
    append s $body "endmodule\n"
    writefile $file $s
}

# The LVS reference: the array's instances over the cells' hand-written schematics
# (the layout plays no part in it).  DUT rails go to VPWR_DUT, the rest to VPWR.
proc we::array_schematic {plan file} {
    set head "* DUT array [dict get $plan rows]x[dict get $plan cols]: LVS reference written by we::array\n"
    append head "* from the array's logical description and schematics/*.spice, not from the layout\n"
    plan_schematic $plan $file $head ".subckt [dict get $plan top] [join [dict get $plan ports]] VPWR VPWR_DUT VGND" \
        [list apply {name {
            set vp [expr {[string match dut_* $name] ? "VPWR_DUT" : "VPWR"}]
            return [list VPWR $vp VPB $vp VGND VGND VNB VGND]
        }}]
}

# OpenROAD: the cells at their fixed places, IO pins on the top and bottom edges
# (the supply straps take the sides), global and detailed route on met1-met4, DEF.
proc we::array_route {plan tmp lefs} {
    set um 0.005
    set s "# written by we::array: route a fixed placement\n"
    append s "set_thread_count 4\n"
    append s [or_head [kitdir]/libs.ref/sky130_fd_sc_hd [dict get $plan top] $tmp/array.v $lefs \
                  [expr {[dict get $plan width] * $um}] [expr {[dict get $plan height] * $um}]]
    append s [or_place [dict get $plan place]]
    # the supplies as nets, so the router keeps off the rails (unconnected power pins
    # are not obstacles to it); their wiring is drawn in Magic
    append s "add_global_connection -net VPWR_DUT -inst_pattern {dut_.*} -pin_pattern {^VPWR\$|^VPB\$} -power\n"
    append s "add_global_connection -net VPWR -inst_pattern {^(?!dut_).*} -pin_pattern {^VPWR\$|^VPB\$} -power\n"
    append s "add_global_connection -net VGND -pin_pattern {^VGND\$|^VNB\$} -ground\n"
    append s "global_connect\n"
    append s "place_pins -hor_layers met3 -ver_layers met2 -exclude left:* -exclude right:*\n"
    # Signals on met1-met4 (the VPWR_DUT strap and its met3/met4 stubs lie right of the
    # die, clear of the router).  The global router is told to keep met1 for pin access
    # (60% of its tracks withheld) and met2 half free, so the long row and column nets
    # go to met3/met4: with met1-met3 and no adjustment the guides put the row select
    # trunks on met1 through the logic rows and detailed routing stalled at 100+
    # met1 spacing/short violations (README "DUT array").
    append s "set_routing_layers -signal met1-met4\n"
    append s "set_global_routing_layer_adjustment met1 0.6\n"
    append s "set_global_routing_layer_adjustment met2 0.55\n"
    append s "set_global_routing_layer_adjustment met3 0.2\n"
    append s "set_global_routing_layer_adjustment met4 0.0\n"
    append s "global_route\n"
    # at most 20 detailed-route iterations: the 8x8 default mix came to 4 violations by
    # the 15th and no further in the next (DUT pins, README "DUT array"); an unbounded
    # run only burns CI time before the same verdict
    return [or_route $tmp $s array.def "-verbose 1 -droute_end_iter 20"]
}

# ---------------------------------------------------------------- Magic side

proc we::array {args} {
    require_env
    set plan [array_plan {*}$args]
    require_tools openroad klayout netgen
    return [build_into [dict get $plan out] "array [dict get $plan rows]x[dict get $plan cols]" [list array_build $plan]]
}

# Supply straps outside the rows.  Rail k sits at y = k * rowh: even k VGND, odd k the
# middle rail of pair (k-1)/2 (VPWR or VPWR_DUT).  VGND: met1 strap on the left.
# VPWR: met1 stubs right to a met2 strap (via1).  VPWR_DUT: longer met1 stubs under
# that strap, via1 -> met2 -> via2 -> met3 -> via3 to a met4 strap, its pin.
proc we::array_straps {plan} {
    variable rowh
    set w [dict get $plan width]
    set rows [dict get $plan rowlist]
    set h [expr {[llength $rows] * $rowh}]
    box -200 -48 -104 [expr {$h + 48}]
    paint metal1
    box -200 -48 -104 48
    label VGND FreeSans 100 0 0 0 c metal1
    port make
    set vp {}; set vd {}
    for {set k 0} {$k <= [llength $rows]} {incr k} {
        set y [expr {$k * $rowh}]
        if {$k % 2 == 0} {
            box -200 [expr {$y - 48}] 0 [expr {$y + 48}]
            paint metal1
            continue
        }
        set sup [lindex $rows [expr {$k - 1}] 2]
        if {$sup eq "VPWR"} {
            box $w [expr {$y - 48}] [expr {$w + 204}] [expr {$y + 48}]
            paint metal1
            lappend vp $y
        } else {
            # via1 -> met2 -> via2 -> met3 -> via3, each cut 0.32 um and enclosed >= 0.08 um
            box $w [expr {$y - 48}] [expr {$w + 400}] [expr {$y + 48}]
            paint metal1
            box [expr {$w + 290}] [expr {$y - 48}] [expr {$w + 500}] [expr {$y + 48}]
            paint metal2
            box [expr {$w + 310}] [expr {$y - 32}] [expr {$w + 374}] [expr {$y + 32}]
            paint via1
            box [expr {$w + 390}] [expr {$y - 48}] [expr {$w + 640}] [expr {$y + 48}]
            paint metal3
            box [expr {$w + 410}] [expr {$y - 32}] [expr {$w + 474}] [expr {$y + 32}]
            paint via2
            lappend vd $y
        }
    }
    # VPWR met2 strap
    set y0 [tcl::mathfunc::min {*}$vp]; set y1 [tcl::mathfunc::max {*}$vp]
    box [expr {$w + 104}] [expr {$y0 - 48}] [expr {$w + 204}] [expr {$y1 + 48}]
    paint metal2
    foreach y $vp {
        box [expr {$w + 122}] [expr {$y - 32}] [expr {$w + 186}] [expr {$y + 32}]
        paint via1
    }
    box [expr {$w + 104}] [expr {$y0 - 40}] [expr {$w + 204}] [expr {$y0 + 40}]
    label VPWR FreeSans 100 0 0 0 c metal2
    port make
    # VPWR_DUT met4 strap
    set y0 [tcl::mathfunc::min {*}$vd]; set y1 [tcl::mathfunc::max {*}$vd]
    box [expr {$w + 520}] [expr {$y0 - 48}] [expr {$w + 700}] [expr {$y1 + 48}]
    paint metal4
    foreach y $vd {
        box [expr {$w + 540}] [expr {$y - 32}] [expr {$w + 604}] [expr {$y + 32}]
        paint via3
    }
    box [expr {$w + 520}] [expr {$y0 - 40}] [expr {$w + 700}] [expr {$y0 + 40}]
    label VPWR_DUT FreeSans 100 0 0 0 c metal4
    port make
    foreach {p u} {VPWR power VPWR_DUT power VGND ground} {
        port $p use $u
        port $p class bidirectional
    }
}

proc we::array_build {plan tmp} {
    variable root
    variable rowh
    set t0 [time_ms]
    set kit [kitdir]
    set plan0 $plan
    set plan [array_place $plan0]
    set top [dict get $plan top]
    path search [join [dict get $plan dirs] " "]
    snap internal

    # abstracts of the very layouts placed: LEF from Magic
    file mkdir $tmp/lef
    set lefs {}
    dict for {c loc} [dict get $plan where] {
        load $c
        lef write $tmp/lef/$c.lef -toplayer
        lappend lefs $tmp/lef/$c.lef
    }
    set tr [time_ms]
    array_verilog $plan $tmp/array.v
    set route_viol [array_route $plan $tmp $lefs]
    array_schematic $plan $tmp/$top.schematic.spice
    set route_ms [expr {[time_ms] - $tr}]

    # DEF into Magic over the cells' own layouts
    lef read $kit/libs.ref/sky130_fd_sc_hd/techlef/sky130_fd_sc_hd__nom.tlef
    foreach it [dict get $plan insts] { load [lindex $it 1] }
    if {[lsearch -exact [cellname list allcells] $top] >= 0} { cellname delete $top }
    load $top
    def read $tmp/array.def -labels
    array_straps $plan
    set w [dict get $plan width]
    set h [dict get $plan height]
    property FIXED_BBOX "0 0 $w $h"
    select top cell
    cd $tmp
    save $top
    gds write $tmp/$top.gds

    # extraction with parasitics, hierarchical, in the build folder
    set te [time_ms]
    set extract_warnings [extract_structure $top $tmp]
    # the same extraction without the parasitic resistors, for DC leakage: the R
    # network (down to 0.5 ohm) leaves ngspice's supply current a fraction of a pA
    # off, as large as one DUT's leakage (measured on a 2x2 array of we_inv_1)
    ext2spice extresist off
    ext2spice -p $tmp/pex -o $tmp/$top.c.spice
    set pex_ms [expr {[time_ms] - $te}]
    # Magic drc(full) on the flattened array
    set td [time_ms]
    lassign [magic_drc_count $top] drc_magic why_magic
    set drc_ms [expr {[time_ms] - $td}]
    # LVS extraction of the array flattened with only the top cell's labels (every
    # DUT's rail is labelled VPWR inside the cell; the net is VPWR_DUT)
    load $top
    flatten -dotoplabels ${top}_lvs
    load ${top}_lvs
    select top cell
    cd $tmp/lvs
    extract path $tmp/lvs
    extract no all
    extract all
    ext2spice lvs
    ext2spice extresist off
    ext2spice -p $tmp/lvs -o $tmp/$top.spice
    extract do all
    extract no resistance
    # the kit's KLayout deck
    set tk [time_ms]
    set drcdeck $kit/libs.tech/klayout/drc/sky130A_mr.drc
    run $tmp/klayout_drc.log klayout -b -r $drcdeck -rd input=$tmp/$top.gds -rd top_cell=$top \
        -rd report=$tmp/klayout_drc.lyrdb -rd feol=1 -rd beol=1 -rd offgrid=1 -rd thr=2
    run $tmp/rdb_count.log klayout -b -r $root/klayout/rdb_count.py -rd rdb=$tmp/klayout_drc.lyrdb
    set drc_kl [lindex [readfile $tmp/rdb_count.log] 0]
    set kl_ms [expr {[time_ms] - $tk}]
    # LVS against the generator's netlist
    cd $tmp
    run $tmp/netgen.log netgen -batch lvs "$tmp/$top.spice ${top}_lvs" "$tmp/$top.schematic.spice $top" \
        $kit/libs.tech/netgen/sky130A_setup.tcl $tmp/lvs.report -json
    set lvs [lvs_verdict $tmp/lvs.json $tmp/lvs.report ${top}_lvs]
    run $tmp/png.log klayout -b -r $root/klayout/png.py -rd gds=$tmp/$top.gds -rd cell=$top -rd out=$tmp/$top.png

    # the plan for the simulation proofs (tcl/array_check.tcl)
    set keep {}
    foreach k {rows cols cells ninputs top sites ports width height rowlist} { dict set keep $k [dict get $plan $k] }
    writefile $tmp/plan.tcl $keep\n

    set ndut 0; set ncell 0; set ntap 0; set nfill 0
    foreach it [dict get $plan insts] {
        set c [lindex $it 1]
        if {[string match dut_* [lindex $it 0]]} { incr ndut } \
        elseif {[string match *tapvpwrvgnd* $c]} { incr ntap } \
        elseif {[string match *fill* $c]} { incr nfill } \
        else { incr ncell }
    }
    set failed {}
    if {$route_viol != 0} { lappend failed "route_violations $route_viol" }
    if {$drc_magic != 0} { lappend failed "drc_magic $drc_magic" }
    if {$drc_kl != 0} { lappend failed "drc_klayout $drc_kl" }
    if {![dict get $lvs ok]} { lappend failed "lvs: [join [dict get $lvs why] {; }]" }
    set rep [dict create array $top rows_x_cols "[dict get $plan rows]x[dict get $plan cols]" \
        cells [join [dict get $plan cells] ,] \
        default_absent [expr {[llength [dict get $plan absent]] ? [join [dict get $plan absent] ,] : "none"}] \
        default_held [expr {[llength [dict get $plan held]] ? [join [dict get $plan held] ,] : "none"}] \
        dut_inputs [dict get $plan ninputs] duts $ndut logic_cells $ncell taps $ntap fills $nfill \
        layout_rows [llength [dict get $plan rowlist]] \
        width_um [format %.2f [expr {$w * 0.005}]] height_um [format %.2f [expr {$h * 0.005}]] \
        route_violations $route_viol extract_warnings $extract_warnings \
        drc_magic $drc_magic drc_klayout $drc_kl lvs [expr {[dict get $lvs ok] ? "match" : "mismatch"}] \
        route_ms $route_ms pex_ms $pex_ms drc_magic_ms $drc_ms drc_klayout_ms $kl_ms \
        build_ms [expr {[time_ms] - $t0}] result [expr {[llength $failed] ? "FAIL" : "PASS"}] failed $failed]
    set txt ""
    dict for {k v} $rep { if {$k ne "failed"} { append txt "$k $v\n" } }
    foreach f $failed { append txt "failed $f\n" }
    foreach k $why_magic { append txt "why_magic $k\n" }
    foreach k [dict get $lvs why] { append txt "why_lvs $k\n" }
    writefile $tmp/report.txt $txt
    return $rep
}
