# Damaged copies of clean cells, made at test time, each of which the flow must catch.
#   tclsh tests/damage.tcl KIND CELL
# KIND:
#   spacing  a met1 sliver 0.07 um from the VGND rail (met1.2 needs 0.14): both DRCs must fail
#   contact  the only poly contact of an input's gate removed: LVS must fail
#   lefpin   a signal pin's LEF rectangle moved off its shape: the LEF pin check must fail
#   kitcopy  the cell's nearest kit cell, its own GDS from the kit: the XOR against the kit
#            (klayout/xor_kit.py, as make cell runs it) must find it equal to a kit cell
#   template the layout with its nwell's lower edge raised 0.05 um (off the template's
#            1.305 um, where the kit's tap and fill cells abut it): the template check must fail
# Writes build/damage/KIND/CELL/verdict.txt and prints "CAUGHT|MISSED KIND CELL why";
# exits 0 only when the damage was caught.
set here [file dirname [file normalize [info script]]]
namespace eval we { variable root [file normalize [file join [file dirname [info script]] ..]] }
source $we::root/tcl/cells.tcl
source $we::root/tcl/util.tcl
source $we::root/tcl/template.tcl

lassign $argv kind cell
set kinds {spacing contact lefpin kitcopy template}
if {$kind ni $kinds || ![we::known $cell]} {
    puts stderr "usage: tclsh tests/damage.tcl [join $kinds |] CELL (known: [we::cellnames])"
    exit 2
}
set dir $we::root/build/damage/$kind/$cell
file delete -force $dir
file mkdir $dir/mag
set src $we::root/cells/$cell.mag
set text [we::readfile $src]
lassign [we::magbbox $src] x0 y0 w h

# rectangles of one layer section in .mag text
proc layer_rects {text layer} {
    set out {}
    set cur ""
    foreach line [split $text \n] {
        if {[regexp {^<< (\S+) >>} $line -> cur]} continue
        if {$cur eq $layer && [regexp {^rect (-?\d+) (-?\d+) (-?\d+) (-?\d+)} $line -> a b c d]} {
            lappend out [list $a $b $c $d]
        }
    }
    return $out
}
proc touch {r s} {
    lassign $r a b c d; lassign $s e f g k
    expr {$a <= $g && $e <= $c && $b <= $k && $f <= $d}
}
# The connected poly pieces (poly, poly contacts and channels) as groups of rect indices.
proc poly_groups {text} {
    set rects {}
    foreach l {poly polycont scnmos scpmoshvt} {
        foreach r [layer_rects $text $l] { lappend rects [list $l $r] }
    }
    set n [llength $rects]
    for {set i 0} {$i < $n} {incr i} { set p($i) $i }
    proc find {arr i} { upvar $arr p; while {$p($i) != $i} { set i $p($i) }; return $i }
    for {set i 0} {$i < $n} {incr i} {
        for {set j [expr {$i + 1}]} {$j < $n} {incr j} {
            set li [lindex $rects $i 0]; set lj [lindex $rects $j 0]
            # two channels do not join through diffusion; everything else joins by touching
            if {$li ne "poly" && $li ne "polycont" && $lj ne "poly" && $lj ne "polycont"} continue
            if {[touch [lindex $rects $i 1] [lindex $rects $j 1]]} { set p([find p $i]) [find p $j] }
        }
    }
    set groups {}
    for {set i 0} {$i < $n} {incr i} { dict lappend groups [find p $i] [lindex $rects $i] }
    return [dict values $groups]
}

proc run_flow {cell dir} {
    set ::env(WE_CMD) "views $cell -magdir $dir/mag -out $dir/out -quick 1"
    set rc [catch {exec magic -dnull -noconsole -rcfile $::env(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc \
        $we::root/tcl/batch.tcl >& $dir/flow.log}]
    set rep ""
    if {[file exists $dir/out.failed/report.txt]} { set rep [we::readfile $dir/out.failed/report.txt] }
    return [list $rc $rep]
}

proc verdict {caught why} {
    global kind cell dir
    set line "[expr {$caught ? {CAUGHT} : {MISSED}}] $kind $cell $why"
    we::writefile $dir/verdict.txt "$line\n"
    puts $line
    exit [expr {$caught ? 0 : 1}]
}

switch -- $kind {
    spacing {
        # a sliver of met1 0.14 um tall, 0.07 um above the VGND rail (y 0.24): met1.2 is 0.14
        set sliver "rect 0 62 [expr {min($w, 92)}] 90"
        set text [regsub {(<< metal1 >>\n)} $text "\\1$sliver\n"]
        we::writefile $dir/mag/$cell.mag $text
        lassign [run_flow $cell $dir] rc rep
        set m [regexp -line {^drc_magic_taps (\d+)} $rep -> nm]
        set k [regexp -line {^drc_klayout (\d+)} $rep -> nk]
        if {$rc != 0 && $m && $k && $nm > 0 && $nk > 0} { verdict 1 "magic $nm klayout $nk" }
        verdict 0 "rc $rc magic [expr {$m ? $nm : {?}}] klayout [expr {$k ? $nk : {?}}]"
    }
    contact {
        # the first poly contact that is the only one on its connected poly
        set target ""
        foreach g [poly_groups $text] {
            set cs {}
            foreach e $g { if {[lindex $e 0] eq "polycont"} { lappend cs [lindex $e 1] } }
            if {[llength $cs] == 1} { set target [lindex $cs 0]; break }
        }
        if {$target eq ""} {
            # said in the report, not hidden: the kind does not fit this cell
            set line "NOTAPPLICABLE contact $cell every gate has two or more contacts"
            we::writefile $dir/verdict.txt "$line\n"; puts $line; exit 0
        }
        set lines {}
        set cur ""
        set removed 0
        foreach line [split $text \n] {
            regexp {^<< (\S+) >>} $line -> cur
            if {!$removed && $cur eq "polycont" && $line eq "rect [join $target { }]"} { set removed 1; continue }
            lappend lines $line
        }
        we::writefile $dir/mag/$cell.mag [join $lines \n]
        lassign [run_flow $cell $dir] rc rep
        if {$rc != 0 && [regexp -line {^lvs mismatch} $rep]} { verdict 1 "polycont $target removed: lvs mismatch" }
        verdict 0 "polycont $target removed: rc $rc, lvs [expr {[regexp -line {^lvs (\S+)} $rep -> v] ? $v : {?}}]"
    }
    lefpin {
        set built $we::root/build/$cell
        if {![file exists $built/$cell.lef]} { puts stderr "damage lefpin: build $cell first (make cell C=$cell)"; exit 2 }
        set lef [we::readfile $built/$cell.lef]
        set ins [we::cellinfo $cell in]
        set pin [expr {[llength $ins] ? [lindex $ins 0] : [we::cellinfo $cell out]}]
        # move the pin's first rectangle up by its own height plus 0.1 um: off its footprint
        set re "(PIN $pin\\n.*?RECT )(\[-0-9.\]+) (\[-0-9.\]+) (\[-0-9.\]+) (\[-0-9.\]+)( ;)"
        if {![regexp $re $lef all pre a b c d post]} { verdict 0 "no rectangle for pin $pin in the LEF" }
        set dy [expr {$d - $b + 0.1}]
        set moved [format "%s%.3f %.3f %.3f %.3f%s" $pre $a [expr {$b + $dy}] $c [expr {$d + $dy}] $post]
        set lef [string map [list $all $moved] $lef]
        we::writefile $dir/$cell.lef $lef
        catch {we::klayout_py $dir/lef_check.log lef_check.py gds=$built/$cell.gds cell=$cell lef=$dir/$cell.lef}
        set n [lindex [we::readfile $dir/lef_check.log] 1]
        if {[string is integer -strict $n] && $n > 0} { verdict 1 "pin $pin moved by [format %.3f $dy] um: $n pin(s) off" }
        verdict 0 "pin $pin moved by [format %.3f $dy] um: lef_check says [we::readfile $dir/lef_check.log]"
    }
    kitcopy {
        set kit [we::kitcell $cell]
        set kitgds $::env(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/gds/sky130_fd_sc_hd.gds
        catch {we::klayout_py $dir/xor.log xor_kit.py gds=$kitgds cell=$kit kitgds=$kitgds}
        set x [we::readfile $dir/xor.log]
        if {[regexp -line {^equal (\d+) compared (\d+)} $x -> eq cmp] && $eq > 0} {
            verdict 1 "$kit's own layout: equal to $eq of $cmp kit cells of its width"
        }
        verdict 0 "$kit's own layout: xor_kit.py says [string trim $x]"
    }
    template {
        # the template's nwell rectangle (y 261..582, .mag units) with its lower edge at 271
        set re {(<< nwell >>\nrect -?\d+ )261( -?\d+ 582)}
        if {![regsub $re $text {\1271\2} damaged]} { verdict 0 "no template nwell rectangle to move" }
        we::writefile $dir/mag/$cell.mag $damaged
        set faults [we::template_faults $dir/mag/$cell.mag]
        if {[llength $faults]} { verdict 1 "nwell lower edge at 1.355 um: [join $faults {; }]" }
        verdict 0 "nwell lower edge at 1.355 um: the template check found nothing"
    }
}
