# OpenSTA reads the Liberty files with no warning or error at all (any fails), and
# finds every cell that the files define.
#   tclsh tcl/char/sta_check.tcl LIB...
source [file join [file dirname [info script]] lib.tcl]
if {[llength $argv] == 0} { ch::die "usage: tclsh tcl/char/sta_check.tcl LIB..." 2 }
if {[auto_execok sta] eq ""} { ch::die "sta (OpenSTA) is not on PATH" 2 }
set dir $we::root/build/sta_check
file mkdir $dir
set script "# make sta-check\n"
set want 0
foreach lib $argv {
    set lib [file normalize $lib]
    if {![file exists $lib]} { ch::die "no Liberty file $lib" 2 }
    set n [llength [regexp -all -inline {\n    cell \("} [ch::readfile $lib]]]
    incr want $n
    set name [lindex [regexp -inline {library \("([^"]+)"\)} [ch::readfile $lib]] 1]
    append script "read_liberty $lib\nputs \"sta-check: $name: \[llength \[get_lib_cells $name/*\]\] cells (file has $n)\"\n"
}
ch::writefile $dir/read.tcl $script
catch {exec sta -no_init -no_splash -exit $dir/read.tcl 2>@1} log
ch::writefile $dir/sta.log $log
puts $log
set bad 0
foreach line [split $log \n] {
    if {[regexp -nocase {warning|error} $line]} { incr bad; puts "sta-check: FAIL: $line" }
    if {[regexp {cells \(file has} $line] && ![regexp {: (\d+) cells \(file has \1\)} $line]} { incr bad; puts "sta-check: FAIL: cell count: $line" }
}
if {[llength [regexp -all -inline {sta-check: \S+: \d+ cells} $log]] != [llength $argv]} { incr bad; puts "sta-check: FAIL: sta did not report every library" }
puts "sta-check: [llength $argv] Liberty file(s), $want cells, [expr {$bad ? "FAIL ($bad)" : "no warning or error"}]"
exit [expr {$bad > 0}]
