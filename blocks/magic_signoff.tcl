# Magic side of a block's sign-off (batch Magic, sky130A tech).  Environment:
#   WE_GDS merged GDS, WE_TOP top cell, WE_OUT folder, WE_STEPS any of: lvs drc pex
# lvs: extraction for netgen (hierarchical; `extract no all` first: 183 s -> 2.5 s)
# drc: drc(full) of the flattened block (Magic checks subcell interiors only where
#      other geometry overlaps them, so a hierarchical check would miss cell errors)
# pex: flattened extraction with parasitics (R and C) for ngspice
# Writes WE_OUT/magic.txt, a Tcl dict of the figures.
set gds $::env(WE_GDS)
set top $::env(WE_TOP)
set out $::env(WE_OUT)
set steps $::env(WE_STEPS)
set r [dict create]
proc ms {script} { set t [lindex [time {uplevel 1 $script}] 0]; return [expr {$t / 1.0e6}] }

file mkdir $out
cd $out
gds read $gds
load $top

if {"lvs" in $steps} {
    file mkdir $out/ext
    dict set r t_extract [ms {
        select top cell
        # (extract path is not honoured for cells read from GDS: work in the folder)
        cd $out/ext
        extract no all
        extract do local
        extract all
        ext2spice lvs
        ext2spice -o $out/$top.ext.spice
        cd $out
    }]
}

if {"drc" in $steps || "pex" in $steps} {
    load $top
    flatten ${top}_flat
    load ${top}_flat
    select top cell
}

if {"drc" in $steps} {
    dict set r t_drc [ms {
        drc style drc(full)
        drc check
        drc catchup
        set why [drc listall why]
    }]
    set n 0
    set kinds {}
    foreach {rule boxes} $why {
        incr n [llength $boxes]
        lappend kinds "[llength $boxes] $rule"
        # where: the first box of each rule, in um
        set b [lindex $boxes 0]
        lappend kinds "  first at [lmap x $b {format %.3f [expr {$x * 0.005}]}]"
    }
    dict set r drc_count $n
    dict set r drc_why $kinds
}

if {"pex" in $steps} {
    file mkdir $out/pex
    dict set r t_pex [ms {
        cd $out/pex
        extract do all
        extract do resistance
        extract all
        ext2spice lvs
        ext2spice cthresh 0
        ext2spice extresist on
        ext2spice -o $out/$top.pex.spice
        cd $out
    }]
}

set h [open $out/magic.txt w]
puts $h $r
close $h
quit -noprompt
