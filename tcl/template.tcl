# The hd template, checked on a cell's .mag text (units: 0.005 um, magscale 1 2).
# See docs/template.md.  Returns a list of faults (empty when the cell obeys it).
namespace eval we {
    variable template {
        height 544 site 92
        nwell {-38 261 +38 582}
        metal1_rails {{0 -48 0 48} {0 496 0 592}}
        hints {MASKHINTS_NSDM {0 -38 0 203} MASKHINTS_PSDM {0 271 0 582}
               MASKHINTS_HVTP {0 250 0 544} MASKHINTS_NPC {0 195 0 269}}
        props {LEFclass CORE LEFsite unithd LEFsymmetry {X Y R90}}
        ports {VPWR metal1 VGND metal1 VPB nwell VNB pwell}
    }
}

proc we::template_faults {magfile} {
    variable template
    set text [readfile $magfile]
    set faults {}
    lassign [magbbox $magfile] x0 y0 w h
    if {$x0 != 0 || $y0 != 0} { lappend faults "FIXED_BBOX does not start at 0 0" }
    if {$h != [dict get $template height]} { lappend faults "height [expr {$h*0.005}] um, not 2.72" }
    if {$w % [dict get $template site]} { lappend faults "width [expr {$w*0.005}] um is not a multiple of the 0.46 um site" }
    # paint by layer
    set layer ""
    set rects {}
    set labels {}
    foreach line [split $text \n] {
        if {[regexp {^<< (\S+) >>} $line -> layer]} continue
        if {[regexp {^rect (-?\d+) (-?\d+) (-?\d+) (-?\d+)} $line -> a b c d]} { dict lappend rects $layer [list $a $b $c $d] }
        if {[regexp {^flabel (\S+) \S+ (-?\d+) (-?\d+) (-?\d+) (-?\d+) .* (\S+)$} $line -> l a b c d name]} { lappend labels $name $l }
        if {[regexp {^string (\S+) (.*)$} $line -> k v]} { set prop($k) [string trim $v] }
    }
    # template coordinates with +N meaning "cell width + N" and 0 in x meaning the cell edge
    set fix {{v w} { if {[string index $v 0] eq "+"} { expr {$w + [string range $v 1 end]} } else { set v } }}
    lassign [dict get $template nwell] a b c d
    set want [list $a $b [apply $fix $c $w] $d]
    if {[lsearch -exact [dict get $rects nwell] $want] < 0 && ![covers [dict get $rects nwell] $want]} {
        lappend faults "no nwell rectangle $want (x -0.19 past each edge, y 1.305..2.91)"
    }
    foreach r [dict get $template metal1_rails] {
        lassign $r a b c d
        set want [list 0 $b $w $d]
        # Magic saves a rail split around its mcons (viali is metal1 there too)
        set m1 {}
        foreach l {metal1 viali} { if {[dict exists $rects $l]} { lappend m1 {*}[dict get $rects $l] } }
        if {![covers $m1 $want]} {
            lappend faults "met1 rail $want is not drawn over the full width"
        }
    }
    dict for {k v} [dict get $template hints] {
        lassign $v a b c d
        set want [list 0 $b $w $d]
        if {![info exists prop($k)] || $prop($k) ne $want} { lappend faults "$k is not '$want'" }
    }
    dict for {k v} [dict get $template props] {
        if {![info exists prop($k)] || $prop($k) ne $v} { lappend faults "property $k is not '$v'" }
    }
    dict for {p l} [dict get $template ports] {
        if {![dict exists $labels $p] || [dict get $labels $p] ne $l} { lappend faults "no $p port label on $l" }
    }
    # no nwell outside the template band, no device fets outside the sc types
    foreach r [expr {[dict exists $rects nwell] ? [dict get $rects nwell] : {}}] {
        lassign $r a b c d
        if {$b < 261 || $d > 582} { lappend faults "nwell $r outside the band y 261..582" }
    }
    foreach t {nmos pmos pmoshvt nfet pfet} {
        if {[dict exists $rects $t]} { lappend faults "device type $t: use the standard-cell types scnmos/scpmoshvt" }
    }
    if {[dict exists $rects scpmos]} { lappend faults "scpmos (pfet_01v8): pull-ups must be scpmoshvt" }
    return $faults
}

# True when the union of RECTS covers rectangle WANT (x-slab sweep, small cells only).
proc we::covers {rects want} {
    lassign $want x0 y0 x1 y1
    set xs [list $x0 $x1]
    foreach r $rects { lassign $r a b c d; if {$a > $x0 && $a < $x1} {lappend xs $a}; if {$c > $x0 && $c < $x1} {lappend xs $c} }
    set xs [lsort -integer -unique $xs]
    foreach xa [lrange $xs 0 end-1] xb [lrange $xs 1 end] {
        set ivs {}
        foreach r $rects { lassign $r a b c d; if {$a <= $xa && $c >= $xb} { lappend ivs [list $b $d] } }
        set y $y0
        foreach iv [lsort -integer -index 0 $ivs] {
            lassign $iv b d
            if {$b > $y} break
            if {$d > $y} { set y $d }
        }
        if {$y < $y1} { return 0 }
    }
    return 1
}
