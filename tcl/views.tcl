# we::views CELL ?-magdir DIR? ?-schematic FILE? ?-out DIR? ?-quick 1?
# (-quick 1, for damaged copies: the tap harness only, no abutment array, XOR or PNG)
# From cells/CELL.mag to build/CELL/: GDS, LEF, extracted SPICE with parasitics,
# LVS netlist, harness DRC (Magic full style and the kit's KLayout deck), netgen
# LVS, device count, XOR against the kit, a PNG and report.txt.  Outputs are
# written to OUT.tmp and moved into OUT only when every check passes; a failed
# build goes to OUT.failed for diagnosis and OUT is removed, so build/ never holds
# a half-written or failed cell under its own name.
# Returns the report as a dict; raises an error when any check fails.

proc we::magic_drc_count {top} {
    # flatten: Magic checks subcell interiors only where other geometry overlaps them
    set flat ${top}_flat
    load $top
    flatten $flat
    load $flat
    select top cell
    drc style drc(full)
    drc check
    drc catchup
    set why [drc listall why]
    set n 0
    set kinds {}
    foreach {rule boxes} $why {
        incr n [llength $boxes]
        lappend kinds "$rule ([llength $boxes])"
    }
    return [list $n $kinds]
}

proc we::views {cell args} {
    variable root
    require_env
    set opts [dict merge [dict create -magdir $root/cells -schematic $root/schematics/$cell.spice \
                              -out $root/build/$cell -quick 0] $args]
    foreach k [dict keys $opts] {
        if {$k ni {-magdir -schematic -out -quick}} { error "we::views: unknown option $k (use -magdir -schematic -out -quick)" }
    }
    if {![known $cell]} { error "unknown cell '$cell'; known cells: [cellnames]" }
    set magdir [file normalize [dict get $opts -magdir]]
    set schem [file normalize [dict get $opts -schematic]]
    set out [file normalize [dict get $opts -out]]
    if {![file exists $magdir/$cell.mag]} { error "no layout $magdir/$cell.mag" }
    if {![file exists $schem]} { error "no schematic $schem" }
    require_tools klayout netgen
    return [build_into $out $cell [list views_build $cell $magdir $schem [dict get $opts -quick]]]
}

proc we::views_build {cell magdir schem quick tmp} {
    variable root
    set kit [kitdir]
    set kitmag $kit/libs.ref/sky130_fd_sc_hd/mag
    set dirs [list $magdir $root/cells $kitmag]
    path search [join [list $tmp/harness {*}$dirs] " "]
    set t0 [time_ms]
    # extraction writes .ext/.res.ext beside the working folder: keep them in build/
    cd $tmp

    # --- views of the cell itself
    load $cell
    select top cell
    if {[cellname list self] ne $cell} { error "loaded [cellname list self], not $cell" }
    gds write $tmp/$cell.gds
    lef write $tmp/$cell.lef -toplayer
    canonical_lef $tmp/$cell.lef
    file mkdir $tmp/pex $tmp/lvs
    extract path $tmp/pex
    extract do resistance
    extract all
    ext2spice lvs
    ext2spice cthresh 0
    ext2spice extresist on
    ext2spice -p $tmp/pex -o $tmp/$cell.pex.spice
    canonical_spice $tmp/$cell.pex.spice
    extract path $tmp/lvs
    extract no all
    extract all
    ext2spice lvs
    ext2spice extresist off
    ext2spice -p $tmp/lvs -o $tmp/$cell.spice
    extract do all
    extract no resistance

    # --- harness DRC in Magic
    file mkdir $tmp/harness
    write_harnesses $cell $tmp/harness $dirs
    lassign [magic_drc_count ${cell}_taps] drc_taps why_taps
    if {$quick} {
        set drc_abut 0; set why_abut {}
        set htop ${cell}_taps
    } else {
        lassign [magic_drc_count ${cell}_abut] drc_abut why_abut
        set htop ${cell}_harness
    }
    load $htop
    select top cell
    gds write $tmp/harness.gds

    # --- the kit's KLayout deck on both harnesses
    set drcdeck $kit/libs.tech/klayout/drc/sky130A_mr.drc
    run $tmp/klayout_drc.log klayout -b -r $drcdeck -rd input=$tmp/harness.gds -rd top_cell=$htop \
        -rd report=$tmp/klayout_drc.lyrdb -rd feol=1 -rd beol=1 -rd offgrid=1 -rd thr=1
    klayout_py $tmp/rdb_count.log rdb_count.py rdb=$tmp/klayout_drc.lyrdb
    set drc_kl [lindex [readfile $tmp/rdb_count.log] 0]

    # --- LVS against the hand-written schematic
    cd $tmp
    run $tmp/netgen.log netgen -batch lvs "$tmp/$cell.spice $cell" "$schem $cell" \
        $kit/libs.tech/netgen/sky130A_setup.tcl $tmp/lvs.report -json
    set lvs [lvs_verdict $tmp/lvs.json $tmp/lvs.report $cell]

    # --- device count (clock closure for sequential cells)
    set cnt [count_devices $tmp/$cell.spice $cell [cellinfo $cell clock]]

    # --- XOR of the front layers against every kit cell of the same width
    set kit_equal 0; set kit_compared 0
    if {!$quick} {
    klayout_py $tmp/xor.log xor_kit.py gds=$tmp/$cell.gds cell=$cell \
        kitgds=$kit/libs.ref/sky130_fd_sc_hd/gds/sky130_fd_sc_hd.gds
    lassign [readfile $tmp/xor.log] - kit_equal - kit_compared
    }

    # --- LEF pins on their shapes
    klayout_py $tmp/lef_check.log lef_check.py gds=$tmp/$cell.gds cell=$cell lef=$tmp/$cell.lef
    set lef_bad [lindex [readfile $tmp/lef_check.log] 1]

    # --- picture
    if {!$quick} { klayout_py $tmp/png.log png.py gds=$tmp/$cell.gds cell=$cell out=$tmp/$cell.png }

    # --- figures
    lassign [magbbox $magdir/$cell.mag] x0 y0 x1 y1
    set w [expr {($x1 - $x0) * 0.005}]
    set h [expr {($y1 - $y0) * 0.005}]
    set failed {}
    if {$drc_taps != 0} { lappend failed "drc_magic_taps $drc_taps" }
    if {$drc_abut != 0} { lappend failed "drc_magic_abut $drc_abut" }
    if {$drc_kl != 0} { lappend failed "drc_klayout $drc_kl" }
    if {![dict get $lvs ok]} { lappend failed "lvs: [join [dict get $lvs why] {; }]" }
    if {$kit_equal != 0} { lappend failed "equal to $kit_equal kit cell(s)" }
    if {$lef_bad != 0} { lappend failed "lef pins off their shapes: $lef_bad" }
    foreach f [count_faults $cell $cnt] { lappend failed "device count: $f" }
    set tfaults [template_faults $magdir/$cell.mag]
    foreach f $tfaults { lappend failed "template: $f" }

    set rep [dict create cell $cell \
        drc_magic_taps $drc_taps drc_magic_abut $drc_abut drc_klayout $drc_kl \
        lvs [expr {[dict get $lvs ok] ? "match" : "mismatch"}] \
        devices [dict get $cnt total] devices_p [dict get $cnt p] devices_n [dict get $cnt n] \
        devices_clocked [dict get $cnt clocked] \
        kit_equal $kit_equal kit_compared $kit_compared lef_pins_off $lef_bad \
        template_faults [llength $tfaults] \
        width_um [format %.2f $w] sites [expr {round($w / 0.46)}] area_um2 [format %.4f [expr {$w * $h}]] \
        build_ms [expr {[time_ms] - $t0}] \
        result [expr {[llength $failed] ? "FAIL" : "PASS"}] failed $failed]
    set txt ""
    dict for {k v} $rep {
        if {$k eq "failed"} continue
        append txt "$k $v\n"
    }
    foreach f $failed { append txt "failed $f\n" }
    foreach k $why_taps { append txt "why_taps $k\n" }
    foreach k $why_abut { append txt "why_abut $k\n" }
    foreach k [dict get $lvs why] { append txt "why_lvs $k\n" }
    writefile $tmp/report.txt $txt
    return $rep
}

# Magic's Tcl has no clock command: wall time from the shell.
proc we::time_ms {} {
    if {[info commands ::tcl::clock::milliseconds] ne ""} { return [::tcl::clock::milliseconds] }
    return [expr {[exec date +%s%N] / 1000000}]
}

# Hierarchical extraction of TOP with parasitics into TMP/TOP.pex.spice, from TMP/pex
# (extresist writes .res.ext to the working dir; the caller cds back).  Returns the
# extractor's feedback count: abutted rows that share a rail make it report nwell/pwell
# overlaps (the same on the cell harness with kit cells only): counted, reported.
proc we::extract_structure {top tmp} {
    file mkdir $tmp/pex $tmp/lvs
    cd $tmp/pex
    load $top
    select top cell
    extract path $tmp/pex
    extract all
    extract do resistance
    extract all
    set warnings [feedback count]
    ext2spice lvs
    ext2spice cthresh 0
    ext2spice extresist on
    ext2spice -p $tmp/pex -o $tmp/$top.pex.spice
    return $warnings
}
