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
