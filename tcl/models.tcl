# Writes the model deck of one kit corner as a flat list of .include lines, taken from
# the section of the kit's combined sky130.lib.spice at build time (not hand-copied):
# ngspice then loads the models in about 0.2 s instead of 4.7 s for `.lib ... tt`.
#   tclsh tcl/models.tcl CORNER OUT      (CORNER: tt ss ff sf fs)
lassign $argv corner out
if {$out eq ""} { puts stderr "usage: tclsh tcl/models.tcl CORNER OUT"; exit 2 }
if {![info exists env(PDK_ROOT)]} { puts stderr "models.tcl: PDK_ROOT is not set"; exit 2 }
set dir $env(PDK_ROOT)/sky130A/libs.tech/combined
set f [open $dir/sky130.lib.spice]
set in 0
set body "* sky130A models, corner $corner, from $dir/sky130.lib.spice\n"
set found 0
while {[gets $f line] >= 0} {
    if {[regexp -nocase "^\\.lib\\s+$corner\\s*$" $line]} { set in 1; set found 1; continue }
    if {$in && [regexp -nocase {^\.endl} $line]} { set in 0; continue }
    if {!$in} continue
    if {[regexp -nocase {^\.include\s+(\S+)} $line -> path]} {
        append body ".include $dir/[string trim $path {"}]\n"
    } else {
        append body "$line\n"
    }
}
close $f
if {!$found} { puts stderr "models.tcl: no section '$corner' in $dir/sky130.lib.spice"; exit 2 }
file mkdir [file dirname $out]
set tmp $out.tmp
set h [open $tmp w]; puts -nonewline $h $body; close $h
file rename -force $tmp $out
file copy -force $dir/spinit [file dirname $out]/spinit
