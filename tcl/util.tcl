# Shared helpers: running tools, reading netlists and .mag files, netgen verdicts.
# Plain Tcl: usable from tclsh as well as from Magic.
package require json

# Run an external command, send its output to LOG; error (naming the tool and log) on failure.
proc we::run {log args} {
    if {[catch {exec {*}$args >& $log} msg opts]} {
        set code [dict get $opts -errorcode]
        if {[lindex $code 0] eq "CHILDSTATUS"} {
            error "[file tail [lindex $args 0]] failed (exit [lindex $code 2]); see $log"
        }
        error "[file tail [lindex $args 0]]: $msg"
    }
}

proc we::readfile {f} { set h [open $f]; set s [read $h]; close $h; return $s }

# A "key value" report (report.txt, sim_*.txt, walk.txt ...) as a dict; a missing file is an
# empty dict.  Keys named in LISTKEYS collect every line's value as a list.
proc we::readkv {f {listkeys {}}} {
    set d [dict create]
    if {![file exists $f]} { return $d }
    foreach line [split [we::readfile $f] \n] {
        if {[regexp {^(\S+)\s+(.*)$} $line -> k v]} {
            if {$k in $listkeys} { dict lappend d $k $v } else { dict set d $k $v }
        }
    }
    return $d
}
proc we::writefile {f s} { set h [open $f w]; puts -nonewline $h $s; close $h }

# FIXED_BBOX of a .mag file, in Magic internal units (0.005 um for magscale 1 2).
proc we::magbbox {magfile} {
    foreach line [split [readfile $magfile] \n] {
        if {[regexp {^string FIXED_BBOX\s+(-?\d+)\s+(-?\d+)\s+(-?\d+)\s+(-?\d+)} $line -> x0 y0 x1 y1]} {
            return [list $x0 $y0 $x1 $y1]
        }
    }
    error "$magfile has no FIXED_BBOX property"
}

# Devices of subcircuit CELL in a SPICE file: a list of {name model d g s b params}.
proc we::spice_devices {file cell} {
    set text [string map [list "\n+" " "] [readfile $file]]
    set in 0
    set devs {}
    foreach line [split $text \n] {
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "*"} continue
        set words [regexp -all -inline {\S+} $line]
        set key [string tolower [lindex $words 0]]
        if {$key eq ".subckt"} { set in [expr {[lindex $words 1] eq $cell}]; continue }
        if {$key eq ".ends"} { set in 0; continue }
        if {!$in} continue
        if {[string match {[xXmM]*} [lindex $words 0]]} {
            set model ""
            set params {}
            foreach w [lrange $words 1 end] {
                if {[string match *=* $w]} {
                    lassign [split $w =] k v
                    dict set params [string tolower $k] $v
                } elseif {[string match sky130_fd_pr__* $w]} { set model $w }
            }
            if {$model eq ""} continue
            lassign [lrange $words 1 4] d g s b
            lappend devs [list [lindex $words 0] $model $d $g $s $b $params]
        }
    }
    return $devs
}

# The faults of a count against the cell table's "count" (empty: none, or no count set)
proc we::count_faults {cell cnt} {
    set faults {}
    dict for {k want} [cellinfo $cell count] {
        set got [dict get $cnt $k]
        if {$got != $want} { lappend faults "$k $got, expected $want" }
    }
    return $faults
}
# Device count of CELL: total, per model, and how many gates sit on the clock.
# Clock nets are CLOCK and the outputs of inverters whose input is a clock net
# (so a transmission-gate flip-flop's local clkb/clk count as clock).
proc we::count_devices {file cell {clock ""}} {
    set devs [spice_devices $file $cell]
    set per {}
    foreach d $devs { dict incr per [lindex $d 1] }
    set nclocked 0
    if {$clock ne ""} {
        set clocknets [list $clock]
        set grown 1
        while {$grown} {
            set grown 0
            # an inverter: a net that is drain/source of a p and an n device whose gates are one clock net
            set drive {}
            foreach d $devs {
                lassign $d name model dn g sn b
                if {[lsearch -exact $clocknets $g] < 0} continue
                set type [expr {[string match *pfet* $model] ? "p" : "n"}]
                foreach t [list $dn $sn] { dict lappend drive $t $type$g }
            }
            dict for {net ts} $drive {
                if {[lsearch -exact $clocknets $net] >= 0} continue
                if {$net in {VPWR VGND}} continue
                set hasp 0; set hasn 0
                foreach t $ts { if {[string index $t 0] eq "p"} {set hasp 1} else {set hasn 1} }
                # the other terminal of those devices must be a rail for it to be an inverter
                set inv 1
                foreach d $devs {
                    lassign $d name model dn g sn b
                    if {[lsearch -exact $clocknets $g] < 0} continue
                    if {$dn eq $net && $sn ni {VPWR VGND}} { set inv 0 }
                    if {$sn eq $net && $dn ni {VPWR VGND}} { set inv 0 }
                }
                if {$hasp && $hasn && $inv} { lappend clocknets $net; set grown 1 }
            }
        }
        foreach d $devs {
            if {[lsearch -exact $clocknets [lindex $d 3]] >= 0} { incr nclocked }
        }
    }
    set np 0; set nn 0
    dict for {m c} $per { if {[string match *pfet* $m]} { incr np $c } else { incr nn $c } }
    return [dict create total [llength $devs] p $np n $nn clocked $nclocked per $per]
}

# Verdict from netgen's JSON and text report.  netgen exits 0 on failure, and a
# "match uniquely" line can follow pin or property failures, so all evidence is read.
# Returns {ok 0|1 why {...}}.
proc we::lvs_verdict {jsonfile reportfile cell} {
    set why {}
    set data [json::json2dict [readfile $jsonfile]]
    set top ""
    foreach c $data {
        if {[dict exists $c name] && [lindex [dict get $c name] 0] eq $cell} { set top $c }
    }
    if {$top eq ""} { return [dict create ok 0 why [list "no comparison of $cell in netgen output"]] }
    foreach c $data {
        if {![dict exists $c name]} continue
        set n [dict get $c name]
        if {[dict exists $c devices]} {
            lassign [dict get $c devices] d1 d2
            if {[lsort $d1] ne [lsort $d2]} { lappend why "[lindex $n 0]: device counts differ: $d1 / $d2" }
        }
        if {[dict exists $c nets]} {
            lassign [dict get $c nets] a b
            if {$a != $b} { lappend why "[lindex $n 0]: net counts differ: $a / $b" }
        }
        foreach k {badnets badelements} {
            if {[dict exists $c $k] && [llength [join [dict get $c $k]]] > 0} {
                lappend why "[lindex $n 0]: $k present"
            }
        }
        if {[dict exists $c properties] && [llength [dict get $c properties]] > 0} {
            lappend why "[lindex $n 0]: property errors"
        }
        if {[dict exists $c pins]} {
            lassign [dict get $c pins] p1 p2
            if {[lsort $p1] ne [lsort $p2]} { lappend why "[lindex $n 0]: pins differ: $p1 / $p2" }
            if {[string match "*no matching pin*" "$p1 $p2"]} { lappend why "[lindex $n 0]: unmatched pin" }
        }
    }
    set text [readfile $reportfile]
    foreach bad {"Netlists do not match" "failed pin matching" "Property errors were found" "Top level cell failed pin matching" "disconnected"} {
        if {[string first $bad $text] >= 0} { lappend why "report says: $bad" }
    }
    if {![regexp {Final result: Circuits match uniquely} $text]} { lappend why "no unique match in final result" }
    return [dict create ok [expr {[llength $why] == 0}] why $why]
}

# Magic 8.3's `lef write` sometimes leaves out its 4-line header (VERSION, NOWIREEXTENSIONATPIN,
# DIVIDERCHAR, BUSBITCHARS): seen on 5 of 27 cells, different ones from run to run.  Write the
# header once, always, so the abstract is the same on every build and check-lef can compare.
proc we::canonical_lef {path} {
    set header "VERSION 5.7 ;\n  NOWIREEXTENSIONATPIN ON ;\n  DIVIDERCHAR \"/\" ;\n  BUSBITCHARS \"\[\]\" ;\n"
    set body [we::readfile $path]
    if {[string first $header $body] == 0} { set body [string range $body [string length $header] end] }
    if {![string match "MACRO *" $body]} { error "lef write $path: unexpected start: [string range $body 0 40]" }
    set h [open $path w]; puts -nonewline $h $header$body; close $h
}

# Magic's ext2spice writes the parasitic R and C elements in an order that changes from run
# to run (same elements, same values: hash-table order).  The order reaches ngspice's matrix
# and moved Liberty numbers in the 5th digit, so check-lib could not compare exactly.  Sort
# each subcircuit's R and C lines by their text (name aside) and renumber them.
proc we::canonical_spice {path} {
    set out {}; set rs {}; set cs {}
    foreach line [split [we::readfile $path] \n] {
        if {[regexp {^R\d+ (.*)$} $line -> rest]} { lappend rs $rest; continue }
        if {[regexp {^C\d+ (.*)$} $line -> rest]} { lappend cs $rest; continue }
        if {[string match ".ends*" $line]} {
            set i 0; foreach r [lsort $rs] { lappend out "R$i $r"; incr i }
            set i 0; foreach c [lsort $cs] { lappend out "C$i $c"; incr i }
            set rs {}; set cs {}
        }
        lappend out $line
    }
    if {[llength $rs] || [llength $cs]} { error "canonical_spice $path: R/C lines outside a subcircuit" }
    set h [open $path w]; puts -nonewline $h [join $out \n]; close $h
}

# ---------------------------------------------------------------- OpenROAD on a fixed placement
# Shared by the ring (tcl/ring.tcl), the DUT array (tcl/array.tcl) and tests/pin_access.tcl:
# the script's head (KIT is libs.ref/sky130_fd_sc_hd: its tech LEF and cell LEF, then LEFS,
# the netlist, a die of w x h um, the hd platform's routing tracks), the met1 follow-pin rails, and the run that names what failed.
proc we::or_head {kit top verilog lefs w h} {
    set s "read_lef $kit/techlef/sky130_fd_sc_hd__nom.tlef\nread_lef $kit/lef/sky130_fd_sc_hd.lef\n"
    foreach l $lefs { append s "read_lef $l\n" }
    append s "read_verilog $verilog\nlink_design $top\n"
    append s "initialize_floorplan -die_area {0 0 $w $h} -core_area {0 0 $w $h} -site unithd\n"
    foreach {layer off pitch} {li1 0.23 0.46 met1 0.17 0.34 met2 0.23 0.46 met3 0.34 0.68 met4 0.46 0.92 met5 1.70 3.40} {
        # li1's y tracks follow met1's
        set yo [expr {$layer eq "li1" ? 0.17 : $off}]
        set yp [expr {$layer eq "li1" ? 0.34 : $pitch}]
        append s "make_tracks $layer -x_offset $off -x_pitch $pitch -y_offset $yo -y_pitch $yp\n"
    }
    return $s
}

# place_inst lines for a plan's {inst {x y orient}} dict (x, y in Magic units of 0.005 um)
proc we::or_place {place} {
    set s ""
    dict for {inst p} $place {
        lassign $p x y o
        append s "place_inst -name $inst -location {[expr {$x * 0.005}] [expr {$y * 0.005}]} -orientation $o -status FIRM\n"
    }
    return $s
}

# one VPWR/VGND domain whose met1 follow-pin rails are special nets, so the router keeps
# off the cells' rails
proc we::or_rails {} {
    set s "add_global_connection -net VPWR -pin_pattern {^VPWR\$} -power\n"
    append s "add_global_connection -net VGND -pin_pattern {^VGND\$} -ground\n"
    append s "add_global_connection -net VPWR -pin_pattern {^VPB\$}\n"
    append s "add_global_connection -net VGND -pin_pattern {^VNB\$}\n"
    append s "global_connect\nset_voltage_domain -power VPWR -ground VGND\n"
    append s "define_pdn_grid -name rails\nadd_pdn_stripe -layer met1 -width 0.48 -followpins\npdngen\n"
    return $s
}

# Write tmp/route.tcl (script + detailed route + DEF), run it; return the router's
# violation count.  No DEF: the error names the pins the router could not reach (a cell
# layout finding: make pin-access) or its first ERROR line.
proc we::or_route {tmp script def droute_opts} {
    append script "detailed_route -output_drc $tmp/route_drc.rpt $droute_opts\nwrite_def $tmp/$def\n"
    writefile $tmp/route.tcl $script
    file delete -force $tmp/$def
    catch {run $tmp/route.log openroad -no_init -exit $tmp/route.tcl}
    if {![file exists $tmp/$def]} {
        set log [readfile $tmp/route.log]
        set cps {}
        foreach {- p c} [regexp -all -inline {No access point for \S+/(\S+) \((\S+)\)} $log] { lappend cps $c/$p }
        foreach {- c} [regexp -all -inline {No valid pattern for unique instance \S+, master is (\S+)\.} $log] { lappend cps "$c (no joint access pattern)" }
        if {[llength $cps]} { error "the router found no access to [join [lsort -unique $cps] {, }] (cell layout: see make pin-access); see $tmp/route.log" }
        set first [lindex [regexp -all -line -inline {^\[ERROR [^\]]*\].*$} $log] 0]
        error "OpenROAD wrote no DEF[expr {$first ne "" ? ": $first" : ""}]; see $tmp/route.log"
    }
    set nv 0
    if {[file exists $tmp/route_drc.rpt]} {
        set nv [regexp -all -line {^\s*violation type} [readfile $tmp/route_drc.rpt]]
    }
    return $nv
}

# ---------------------------------------------------------------- build into a folder
# Run BUILD (a command prefix; the work folder OUT.tmp is appended) and leave its outputs in
# OUT when its report dict says result PASS, else in OUT.failed, never half in OUT.  An
# error in BUILD comes back naming the partial outputs.  WHAT names the product in errors.
proc we::build_into {out what build} {
    set tmp $out.tmp
    file delete -force $tmp $out.failed
    file mkdir $tmp
    set here [pwd]
    set failed [catch {uplevel 1 [list {*}$build $tmp]} rep opts]
    cd $here
    file delete -force $out
    if {$failed} {
        file rename $tmp $out.failed
        return -options $opts "$rep (partial outputs in $out.failed)"
    }
    if {[dict get $rep result] eq "PASS"} {
        file rename $tmp $out
        return $rep
    }
    file rename $tmp $out.failed
    error "$what failed: [join [dict get $rep failed] {, }] (see $out.failed/report.txt)"
}

# ---------------------------------------------------------------- LVS references of structures
# The port list of .subckt CELL in a SPICE file (continuation lines joined).
proc we::subckt_ports {file cell} {
    foreach line [split [string map [list "\n+" " "] [readfile $file]] \n] {
        set w [regexp -all -inline {\S+} $line]
        if {[string tolower [lindex $w 0]] eq ".subckt" && [lindex $w 1] eq $cell} { return [lrange $w 2 end] }
    }
    error "$file has no .subckt $cell"
}

# A structure's LVS reference from its plan (insts: {name cell pins}; where: cell ->
# {mag schematic}) over the cells' hand-written schematics, never from the layout.
# HEAD: comment lines; SUBCKT: the top's .subckt line; RAILS: a command prefix that,
# given an instance name, returns its supply pins as a dict pin -> net.  Instances of
# cells without a schematic (kit tap and fill cells: no devices) are left out.
proc we::plan_schematic {plan file head subckt rails} {
    set s $head
    set used {}
    set body ""
    foreach it [dict get $plan insts] {
        lassign $it name cell pins
        if {![dict exists [dict get $plan where] $cell]} continue
        set sch [lindex [dict get $plan where $cell] 1]
        dict set used $cell $sch
        set r [{*}$rails $name]
        set nets {}
        foreach p [subckt_ports $sch $cell] {
            if {[dict exists $pins $p]} { lappend nets [dict get $pins $p] } \
            elseif {[dict exists $r $p]} { lappend nets [dict get $r $p] } \
            else { error "$cell: schematic port $p of $name has no connection" }
        }
        append body "X$name [join $nets] $cell\n"
    }
    dict for {cell sch} $used { append s "\n" [string trimright [readfile $sch]] "\n" }
    append s "\n$subckt\n" $body ".ends\n"
    writefile $file $s
}

# Where CELL's layout and schematic are: first of the search dirs holding each; {} when
# either is missing.
proc we::locate_cell {cell magdirs schdirs} {
    set mag ""; set sch ""
    foreach d $magdirs { if {[file exists $d/$cell.mag]} { set mag [file normalize $d/$cell.mag]; break } }
    foreach d $schdirs { if {[file exists $d/$cell.spice]} { set sch [file normalize $d/$cell.spice]; break } }
    if {$mag eq "" || $sch eq ""} { return {} }
    return [list $mag $sch]
}

# Run one of klayout/*.py (reading layouts, report databases, drawing PNGs) under python3 with
# the klayout module: NAME=VALUE arguments, output to LOG.  The klayout application costs 4 s
# of start-up per call (measured: an empty script 4.4 s, the same work in python3 0.6 s); the
# DRC deck itself still runs in the application.
proc we::klayout_py {log script args} {
    variable root
    run $log python3 $root/klayout/$script {*}$args
}
