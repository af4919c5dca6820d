# DRC harnesses: a cell between two kit tap cells, and an abutment array of four
# rows (R0, MX, MY, R180: mirrored rows share rails) with the cell next to itself
# and next to every other Weldry cell, kit taps at the row ends and often enough
# inside the row for the latch-up rules.  Written as .mag text that uses the cells.
namespace eval we {
    variable tapcell sky130_fd_sc_hd__tapvpwrvgnd_1
    variable rowh 544
    # latch-up: every diffusion within 15 um of a tap; a tap at least every 10 um
    variable tap_every 2000
}

# Transform of an instance of width W placed at X,Y in one of four orientations.
proc we::orient_transform {orient w x y} {
    variable rowh
    switch -- $orient {
        R0   { return [list 1 0 $x 0 1 $y] }
        MX   { return [list 1 0 $x 0 -1 [expr {$y + $rowh}]] }
        MY   { return [list -1 0 [expr {$x + $w}] 0 1 $y] }
        R180 { return [list -1 0 [expr {$x + $w}] 0 -1 [expr {$y + $rowh}]] }
        default { error "bad orientation $orient" }
    }
}

# Width of CELL in internal units, looked up along the search DIRS.
proc we::cellwidth {cell dirs} {
    foreach d $dirs {
        if {[file exists $d/$cell.mag]} {
            lassign [magbbox $d/$cell.mag] x0 y0 x1 y1
            return [expr {$x1 - $x0}]
        }
    }
    error "no $cell.mag in $dirs"
}

# Write a .mag that places rows of cells.  ROWS: list of {orient cells}.
proc we::write_rows_mag {file top rows dirs {y0 0}} {
    variable rowh
    set out "magic\ntech sky130A\nmagscale 1 2\ntimestamp 0\n"
    set n 0
    set y $y0
    foreach row $rows {
        lassign $row orient cells
        set x 0
        foreach c $cells {
            set w [cellwidth $c $dirs]
            append out "use $c ${c}_[incr n]\ntimestamp 0\n"
            append out "transform [orient_transform $orient $w $x $y]\nbox 0 0 $w $rowh\n"
            incr x $w
        }
        incr y $rowh
    }
    append out "<< properties >>\nstring FIXED_BBOX 0 $y0 $x $y\n<< end >>\n"
    writefile $file $out
}

# One row of the abutment array for CELL: CELL next to itself and to every other cell.
proc we::abut_sequence {cell others dirs} {
    variable tapcell
    variable tap_every
    set seq [list $tapcell $cell $cell]
    foreach o $others { lappend seq $o $cell }
    # put taps in so that no run between taps is wider than tap_every
    set out {}
    set run 0
    foreach c $seq {
        set w [cellwidth $c $dirs]
        if {$c ne $tapcell && $run + $w > $tap_every} { lappend out $tapcell; set run 0 }
        lappend out $c
        set run [expr {$c eq $tapcell ? 0 : $run + $w}]
    }
    lappend out $tapcell
    return $out
}

# Writes DIR/CELL_taps.mag, DIR/CELL_abut.mag and DIR/CELL_harness.mag (both, for KLayout).
proc we::write_harnesses {cell dir dirs} {
    variable tapcell
    set others {}
    foreach c [cellnames] {
        if {$c ne $cell && [present $c]} { lappend others $c }
    }
    write_rows_mag $dir/${cell}_taps.mag ${cell}_taps [list [list R0 [list $tapcell $cell $tapcell]]] $dirs
    set seq [abut_sequence $cell $others $dirs]
    set rows {}
    foreach o {R0 MX MY R180} { lappend rows [list $o $seq] }
    write_rows_mag $dir/${cell}_abut.mag ${cell}_abut $rows $dirs
    # both harnesses in one top cell, the tap row three rows below the array
    set out "magic\ntech sky130A\nmagscale 1 2\ntimestamp 0\n"
    append out "use ${cell}_taps taps\ntimestamp 0\ntransform 1 0 0 0 1 -2176\nbox 0 0 1 1\n"
    append out "use ${cell}_abut abut\ntimestamp 0\ntransform 1 0 0 0 1 0\nbox 0 0 1 1\n"
    append out "<< end >>\n"
    writefile $dir/${cell}_harness.mag $out
}
