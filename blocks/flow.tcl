# Place, route and sign off a block of Weldry cells (tclsh).  Used by blocks/sr/sr.tcl
# and blocks/every/every.tcl; one proc per stage:
#   blk::prepare  inputs checked, ORFS config, SDC and PRE_FLOORPLAN_TCL written
#   blk::orfs     OpenROAD-flow-scripts (sky130hd) from the structural netlist to GDS
#   blk::signoff  Magic drc(full) and the kit's KLayout deck on the flattened merged GDS,
#                 netgen LVS of the Magic extraction, OpenSTA at tt and ss
# Each stage's wall time goes into the block's report.
namespace eval we { variable root [file normalize [file join [file dirname [info script]] ..]] }
source $we::root/tcl/cells.tcl
source $we::root/tcl/util.tcl

namespace eval blk {
    variable here [file dirname [file normalize [info script]]]
    variable kitlib sky130_fd_sc_hd
    # kit cells allowed in a block besides the netlist's own: physical-only cells
    variable kitphys {^sky130_fd_sc_hd__(tapvpwrvgnd_1|fill_[0-9]+|decap_[0-9]+)$}
    variable period 20.0
    variable times {}
}

# Cores for ORFS and KLayout: NUM_CORES from the environment (make block NUM_CORES=2),
# else the machine's, at most 4.
proc blk::cores {} {
    if {[info exists ::env(NUM_CORES)] && [string is integer -strict $::env(NUM_CORES)] && $::env(NUM_CORES) > 0} {
        return $::env(NUM_CORES)
    }
    return [expr {min(4, [exec nproc])}]
}

proc blk::kit {} { return $::env(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd }

# Liberty of one corner: lib/weldry__CORNER.lib (WE_LIBDIR may point elsewhere, for
# testing the flow before the committed Liberty exists).  No Liberty: a clear error.
proc blk::weldry_lib {corner} {
    set dir $we::root/lib
    if {[info exists ::env(WE_LIBDIR)] && $::env(WE_LIBDIR) ne ""} { set dir $::env(WE_LIBDIR) }
    set f [file normalize $dir/weldry__$corner.lib]
    if {![file exists $f]} {
        error "no Weldry Liberty $f: the block flow needs the characterised library (lib/weldry__$corner.lib)"
    }
    return $f
}

# Committed LEF, else the one built by make cell.
proc blk::cell_lef {cell} {
    foreach f [list $we::root/lef/$cell.lef $we::root/build/$cell/$cell.lef] {
        if {[file exists $f]} { return $f }
    }
    error "no LEF for $cell (lef/$cell.lef or build/$cell/$cell.lef: run make cell C=$cell)"
}
proc blk::cell_gds {cell} {
    set f $we::root/build/$cell/$cell.gds
    if {![file exists $f]} { error "no GDS for $cell ($f: run make cell C=$cell)" }
    return $f
}

proc blk::stamp {name script} {
    variable times
    set t0 [clock milliseconds]
    uplevel 1 $script
    dict set times $name [expr {([clock milliseconds] - $t0) / 1000.0}]
}

# Every Liberty cell name of a library file (to mark the kit's logic cells dont_use).
proc blk::lib_cells {lib} {
    set names {}
    foreach {- n} [regexp -all -inline {cell \(\"?([A-Za-z0-9_]+)\"?\)} [we::readfile $lib]] { lappend names $n }
    return $names
}

# cfg: dict with name, netlist, cells (Weldry cells used), kitcells (kit logic cells
# allowed, the dfxtp comparison only), work, clock (port), die and core (um, from
# blk::floorplan), density (global placement), cores (for ORFS and KLayout).
proc blk::prepare {cfg} {
    set work [dict get $cfg work]
    set name [dict get $cfg name]
    file mkdir $work/orfs
    set lefs {}; set gds {}
    foreach c [dict get $cfg cells] {
        lappend lefs [cell_lef $c]
        lappend gds [cell_gds $c]
    }
    set libs [list [weldry_lib tt_025C_1v80]]
    # every Weldry cell of the block must be characterised at both corners: a cell the
    # Liberty lacks (or names as NOT CHARACTERISED) stops the flow here, by name
    foreach corner {tt_025C_1v80 ss_100C_1v60} {
        set f [weldry_lib $corner]
        set have [lib_cells $f]
        set missing [lmap c [dict get $cfg cells] { expr {$c in $have ? [continue] : $c} }]
        if {[llength $missing]} {
            error "[file tail $f] has no Liberty cell for: $missing (rerun make lib when the cell characterises)"
        }
    }
    set clk [dict get $cfg clock]
    variable period
    set sdc "# $name: written by blocks/flow.tcl\n"
    if {[regexp "input\\s+$clk;" [we::readfile [dict get $cfg netlist]]]} {
        append sdc "create_clock -name clk -period $period \[get_ports $clk\]\n"
        append sdc "set_input_delay 2.0 -clock clk \[delete_from_list \[all_inputs\] \[get_ports $clk\]\]\n"
    } else {
        # no sequential cell: a virtual clock times the input-to-output path
        append sdc "create_clock -name clk -period $period\n"
        append sdc "set_input_delay 2.0 -clock clk \[all_inputs\]\n"
    }
    append sdc "set_output_delay 2.0 -clock clk \[all_outputs\]\n"
    append sdc "set_load 0.005 \[all_outputs\]\n"
    we::writefile $work/orfs/constraint.sdc $sdc
    # nothing in the netlist may be resized, buffered or removed: the placed block is the
    # generator's netlist (the clock buffers above all)
    set pre "# written by blocks/flow.tcl: keep every instance and net as generated\n"
    append pre "set_dont_touch \[get_cells *\]\nset_dont_touch \[get_nets *\]\n"
    append pre "puts \"weldry: dont_touch on \[llength \[get_cells *\]\] instances, \[llength \[get_nets *\]\] nets\"\n"
    we::writefile $work/orfs/pre_floorplan.tcl $pre
    # global_connect skips dont_touch instances: their supply pins would stay unconnected
    # in the database (and in write_verilog), so lift it around the PDN step only
    we::writefile $work/orfs/pre_pdn.tcl "unset_dont_touch \[get_cells *\]\n"
    we::writefile $work/orfs/post_pdn.tcl "set_dont_touch \[get_cells *\]\n"
    # the clock tree is the generator's buffers: CTS would rebuild it (it fails on
    # dont_touch buffers, and crashes characterising buffers when none is usable), so
    # the CTS stage runs with clock_tree_synthesis replaced by a note in its log
    we::writefile $work/orfs/pre_cts.tcl "proc clock_tree_synthesis {args} { puts \"weldry: no CTS: the clock buffers are the netlist's (dont_touch)\" }\n"
    # no kit logic cell may be inserted anywhere (resizer, CTS)
    # (the resizer refuses to start without a buffer: with no Weldry buffer in the block,
    # kit buf_1 stays usable; dont_touch keeps it out and cells_allowed checks that)
    set keep {decap}
    if {![llength [lsearch -all -regexp [dict get $cfg cells] {^we_buf_}]]} { lappend keep {^sky130_fd_sc_hd__buf_1$} }
    set dontuse [lib_cells $::env(FLOW_HOME)/platforms/sky130hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib]
    foreach k $keep { set dontuse [lsearch -all -inline -not -regexp $dontuse $k] }
    set mk "# $name: written by blocks/flow.tcl\n"
    append mk "export DESIGN_NAME = $name\nexport PLATFORM = sky130hd\n"
    append mk "export SYNTH_NETLIST_FILES = [file normalize [dict get $cfg netlist]]\n"
    append mk "export SDC_FILE = $work/orfs/constraint.sdc\n"
    append mk "export ADDITIONAL_LEFS = [join $lefs]\nexport ADDITIONAL_LIBS = [join $libs]\nexport ADDITIONAL_GDS = [join $gds]\n"
    append mk "export PRE_FLOORPLAN_TCL = $work/orfs/pre_floorplan.tcl\n"
    append mk "export PRE_PDN_TCL = $work/orfs/pre_pdn.tcl\nexport POST_PDN_TCL = $work/orfs/post_pdn.tcl\n"
    append mk "export PRE_CTS_TCL = $work/orfs/pre_cts.tcl\n"
    append mk "export DIE_AREA = [dict get $cfg die]\nexport CORE_AREA = [dict get $cfg core]\n"
    append mk "export PLACE_DENSITY = [dict get $cfg density]\n"
    # one free site beside every cell: Weldry pins close to a cell edge otherwise leave
    # the router no combination of pin vias in a row of abutted cells (DRT-0085)
    append mk "export CELL_PAD_IN_SITES_GLOBAL_PLACEMENT = 2\nexport CELL_PAD_IN_SITES_DETAIL_PLACEMENT = 1\n"
    append mk "export DONT_BUFFER_PORTS = 1\nexport SKIP_REPAIR_TIE_FANOUT = 1\nexport SKIP_CTS_REPAIR_TIMING = 1\n"
    append mk "export SKIP_INCREMENTAL_REPAIR = 1\nexport SKIP_LAST_GASP = 1\nexport GPL_TIMING_DRIVEN = 0\n"
    # small blocks: routability-driven placement only adds passes (routing has room)
    append mk "export GPL_ROUTABILITY_DRIVEN = 0\n"
    append mk "export TNS_END_PERCENT = 0\nexport REMOVE_ABC_BUFFERS = 0\n"
    append mk "export DONT_USE_CELLS = [join $dontuse]\n"
    we::writefile $work/orfs/config.mk $mk
    return [dict create lefs $lefs gds $gds libs $libs]
}

# ORFS from the netlist to 6_final.gds.  The merge reads the kit's own hd GDS (not
# ORFS's platform copy, whose buf_16, a2111oi_0 and clkdlybuf4s1x cells carry licon.8a
# errors) and the Weldry cells' GDS.
proc blk::orfs {cfg files} {
    set work [dict get $cfg work]
    set gdsfiles [concat [list [kit]/gds/sky130_fd_sc_hd.gds] [dict get $files gds]]
    set log $work/orfs.log
    set cmd [list make -f $::env(FLOW_HOME)/Makefile DESIGN_CONFIG=$work/orfs/config.mk \
                 WORK_HOME=$work/orfs NUM_CORES=[dict get $cfg cores] "GDS_FILES=[join $gdsfiles]" finish]
    # ORFS's Makefile is not safe in parallel (2_1_floorplan.sdc is a side product of another
    # rule): keep the jobserver of a surrounding `make -j` (tests/run.tcl) out of it
    foreach v {MAKEFLAGS MFLAGS MAKELEVEL MAKEOVERRIDES} { catch {unset ::env($v)} }
    if {[catch {exec {*}$cmd >& $log} msg]} {
        error "ORFS failed for [dict get $cfg name]; see $log:\n[exec tail -15 $log]"
    }
    set res [results $cfg]
    foreach f {6_final.gds 6_final.odb 6_final.v} {
        if {![file exists $res/$f]} { error "ORFS left no $res/$f; see $log" }
    }
}

proc blk::results {cfg} {
    return [dict get $cfg work]/orfs/results/sky130hd/[dict get $cfg name]/base
}

# Runs an OpenROAD script with arguments in the environment; returns its output.
proc blk::openroad {script log env} {
    foreach {k v} $env { set ::env($k) $v }
    if {[catch {exec openroad -no_init -no_splash -exit $script >& $log} msg]} {
        error "openroad $script failed; see $log:\n[exec tail -8 $log]"
    }
    return [we::readfile $log]
}

proc blk::sta {script log env} {
    foreach {k v} $env { set ::env($k) $v }
    if {[catch {exec sta -no_init -no_splash -exit $script >& $log} msg]} {
        error "sta $script failed; see $log:\n[exec tail -8 $log]"
    }
}

proc blk::magic {script log env} {
    foreach {k v} $env { set ::env($k) $v }
    set rc $::env(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
    if {[catch {exec magic -dnull -noconsole -rcfile $rc $script >& $log} msg]} {
        error "magic $script failed; see $log:\n[exec tail -8 $log]"
    }
    return [we::readfile $log]
}

# Sign-off of the routed block; returns a dict of figures.  Nothing here is waived:
# every count goes into the report, and the caller fails on any non-zero.
proc blk::signoff {cfg files} {
    variable here
    set work [dict get $cfg work]
    set name [dict get $cfg name]
    set res [results $cfg]
    set so $work/signoff
    file delete -force $so
    file mkdir $so
    set r [dict create]

    # --- the block's own netlist: only Weldry cells, the allowed kit cells, kit physical cells
    set ok [cells_allowed $cfg $res/6_final.v]
    dict set r foreign_cells $ok

    # --- Magic: DRC of the flattened merged GDS, extraction for LVS
    stamp magic {
        magic $here/magic_signoff.tcl $so/magic.log [list WE_GDS $res/6_final.gds WE_TOP $name WE_OUT $so WE_STEPS "drc lvs"]
    }
    set m [we::readfile $so/magic.txt]
    dict set r drc_magic [dict get $m drc_count]
    dict set r drc_magic_why [dict get $m drc_why]

    # --- the kit's KLayout deck, front end, back end and off-grid on
    stamp klayout_drc {
        set deck $::env(PDK_ROOT)/sky130A/libs.tech/klayout/drc/sky130A_mr.drc
        we::run $so/klayout_drc.log klayout -b -r $deck -rd input=$res/6_final.gds -rd top_cell=$name \
            -rd report=$so/klayout_drc.lyrdb -rd feol=1 -rd beol=1 -rd offgrid=1 -rd thr=[dict get $cfg cores]
        we::klayout_py $so/rdb_count.log rdb_count.py rdb=$so/klayout_drc.lyrdb
    }
    set kl [split [string trim [we::readfile $so/rdb_count.log]] \n]
    dict set r drc_klayout [lindex $kl 0]
    dict set r drc_klayout_why [lrange $kl 1 end]

    # --- LVS: Magic's extraction against the final netlist with power, cells from schematics/
    stamp lvs {
        openroad $here/write_pwr_verilog.tcl $so/write_verilog.log [list WE_ODB $res/6_final.odb \
            WE_OUT $so/$name.pwr.v WE_LIBS [join [concat [dict get $files libs]]] WE_LEFS ""]
        set r [dict merge $r [lvs $cfg $so]]
    }

    # --- OpenSTA at tt and ss
    stamp sta {
        foreach corner {tt_025C_1v80 ss_100C_1v60} {
            set libs [list [weldry_lib $corner]]
            lassign [split $corner _] c t v
            foreach k [dict get $cfg kitcells] { lappend libs [kit]/lib/sky130_fd_sc_hd__$corner.lib; break }
            sta $here/sta.tcl $so/sta_$corner.log [list WE_LIBS [join $libs] WE_NETLIST $res/6_final.v \
                WE_TOP $name WE_SDC $work/orfs/constraint.sdc WE_SPEF $res/6_final.spef WE_OUT $so/sta_$corner.txt]
            foreach {k v} [we::readfile $so/sta_$corner.txt] { dict set r ${k}_$c $v }
        }
    }
    return $r
}

# Instances of the final netlist: masters outside the allowed set are reported.
proc blk::cells_allowed {cfg v} {
    variable kitphys
    set allowed [concat [dict get $cfg cells] [dict get $cfg kitcells]]
    set bad {}
    foreach {- m} [regexp -all -line -inline {^\s*(\w+)\s+[\\\w]\S*\s*\(} [we::readfile $v]] {
        if {$m in {module input output wire inout assign}} continue
        if {$m in $allowed || [regexp $kitphys $m]} continue
        dict incr bad $m
    }
    return $bad
}

# netgen: layout = Magic extraction (ports from the GDS labels); schematic = the final
# Verilog with power pins, cells from schematics/CELL.spice and the kit's spice for the
# kit cells.  The verdict comes from the JSON and the report (netgen exits 0 on failure).
proc blk::lvs {cfg so} {
    set name [dict get $cfg name]
    set lib $so/cells.spice
    set s "* cells of $name for LVS: Weldry schematics (hand-written) and the kit's spice\n"
    foreach c [dict get $cfg cells] { append s ".include $we::root/schematics/$c.spice\n" }
    we::writefile $lib $s
    set tcl "set c1 \[readnet spice $so/$name.ext.spice\]\n"
    append tcl "set c2 \[readnet spice [kit]/spice/sky130_fd_sc_hd.spice\]\n"
    append tcl "readnet spice $lib \$c2\nreadnet verilog $so/$name.pwr.v \$c2\n"
    append tcl "lvs \"\$c1 $name\" \"\$c2 $name\" $::env(PDK_ROOT)/sky130A/libs.tech/netgen/sky130A_setup.tcl $so/lvs.report -json\n"
    we::writefile $so/lvs.tcl $tcl
    we::run $so/netgen.log netgen -batch source $so/lvs.tcl
    set v [we::lvs_verdict $so/lvs.json $so/lvs.report $name]
    # the last "contains N devices" line is the top-level (flattened) comparison
    set n [lindex [regexp -all -inline {Number of devices: (\d+)} [we::readfile $so/lvs.report]] end]
    return [dict create lvs [expr {[dict get $v ok] ? "match" : "mismatch"}] lvs_why [dict get $v why] lvs_devices $n]
}

# report.txt of the block: one "key value" a line, the failures last.
proc blk::report {cfg r} {
    variable times
    set out ""
    set failed {}
    dict for {k v} $r {
        if {[string match *_why $k]} { foreach w $v { append out "$k $w\n" }; continue }
        append out "$k $v\n"
    }
    dict for {k v} $times { append out "time_$k [format %.1f $v]\n" }
    # the conditions of the times: cores given to ORFS and KLayout, the machine's load
    append out "cores [dict get $cfg cores]\n"
    variable load0
    if {[info exists load0]} { append out "loadavg_start $load0\n" }
    if {![catch {we::readfile /proc/loadavg} l]} { append out "loadavg_end [lindex $l 0]\n" }
    if {[dict get $r drc_magic] != 0} { lappend failed "drc_magic [dict get $r drc_magic]" }
    if {[dict get $r drc_klayout] != 0} { lappend failed "drc_klayout [dict get $r drc_klayout]" }
    if {[dict get $r lvs] ne "match"} { lappend failed "lvs" }
    if {[dict size [dict get $r foreign_cells]]} { lappend failed "cells outside the library: [dict get $r foreign_cells]" }
    foreach c {tt ss} {
        foreach k {setup hold} {
            if {[dict exists $r ${k}_slack_$c] && [dict get $r ${k}_slack_$c] < 0} { lappend failed "$k slack $c [dict get $r ${k}_slack_$c]" }
        }
    }
    append out "result [expr {[llength $failed] ? "FAIL" : "PASS"}]\n"
    foreach f $failed { append out "failed $f\n" }
    we::writefile [dict get $cfg work]/report.txt $out
    return $failed
}

# Die and core from the cells' LEF area: core at UTIL utilisation, square, on the
# row/site grid, at least MIN um a side (the platform's met4/met5 straps need room).
proc blk::floorplan {netlist cells util {min 40.0}} {
    set area 0.0
    set text [we::readfile $netlist]
    foreach c $cells {
        set n [llength [regexp -all -line -inline "^\\s*$c\\s" $text]]
        if {[string match sky130_fd_sc_hd__* $c]} {
            set lef [we::readfile [kit]/lef/sky130_fd_sc_hd.lef]
            regexp -start [string first "MACRO $c\n" $lef] {SIZE (\S+) BY (\S+)} $lef -> w h
        } else {
            regexp {SIZE (\S+) BY (\S+)} [we::readfile [cell_lef $c]] -> w h
        }
        set area [expr {$area + $n * $w * $h}]
    }
    set side [expr {max($min, sqrt($area / ($util / 100.0)))}]
    # whole rows (2.72) and sites (0.46), 5.52 um margin (2 rows) around the core
    set rows [expr {int(ceil($side / 2.72))}]
    set sites [expr {int(ceil($side / 0.46))}]
    set cw [expr {$sites * 0.46}]; set ch [expr {$rows * 2.72}]
    set m 5.52
    return [list [format "0 0 %.2f %.2f" [expr {$cw + 2*$m}] [expr {$ch + 2*$m}]] \
                 [format "%.2f %.2f %.2f %.2f" $m $m [expr {$m + $cw}] [expr {$m + $ch}]] $area]
}

# PNG of the routed block in the work folder.
proc blk::picture {cfg} {
    variable here
    set work [dict get $cfg work]
    we::run $work/png.log klayout -zz -r $here/png.py -rd gds=[results $cfg]/6_final.gds \
        -rd cell=[dict get $cfg name] -rd out=$work/[dict get $cfg name].png
}

# The whole flow for one block; exits non-zero on any failure.
proc blk::run {cfg} {
    variable times
    variable load0
    if {![catch {we::readfile /proc/loadavg} l]} { set load0 [lindex $l 0] }
    set t0 [clock milliseconds]
    set files [prepare $cfg]
    # WE_REUSE=1 (development): keep an existing routed result, redo the sign-off only
    if {!([info exists ::env(WE_REUSE)] && $::env(WE_REUSE) && [file exists [results $cfg]/6_final.gds])} {
        if {[catch {stamp orfs { orfs $cfg $files }} msg]} {
            # the report names the tool's errors (e.g. a pin the router cannot reach)
            set errs [lsearch -all -inline -regexp [split [we::readfile [dict get $cfg work]/orfs.log] \n] {\[ERROR }]
            set txt "time_orfs_until_failure [format %.1f [expr {([clock milliseconds] - $t0) / 1000.0}]]\n"
            append txt "result FAIL\nfailed ORFS (see [dict get $cfg work]/orfs.log)\n"
            foreach e [lsort -unique $errs] { append txt "orfs_error $e\n" }
            we::writefile [dict get $cfg work]/report.txt $txt
            error $msg
        }
    }
    set r [signoff $cfg $files]
    dict set times total [expr {([clock milliseconds] - $t0) / 1000.0}]
    set failed [report $cfg $r]
    puts [we::readfile [dict get $cfg work]/report.txt]
    return $failed
}
