# The test suite: every stage is a make target, run in order, each parallel inside
# with make -j.  Prints PASS/FAIL per stage with its wall time, writes
# build/test_timing.md, and ends with the line "N passed, N failed".
#   tclsh tests/run.tcl ?STAGE ...?      (default: every stage)
set root [file normalize [file join [file dirname [info script]] ..]]
# stage name, make target(s), what it proves
set stages {
    tools        {tools}         "the tools and PDK_ROOT are there"
    bad-input    {bad-input}     "bad input to every target exits non-zero with a message, build/ untouched"
    cells        {cells}         "every cell: Magic full DRC + KLayout deck in both harnesses, LVS, count, XOR, LEF pins, template"
    check-lef    {check-lef}     "committed lef/ equal to the regenerated abstracts"
    damage       {damage}        "every damaged copy caught (spacing, contact, LEF pin, a kit cell's own layout, the template's nwell edge) on every cell it fits"
}
set extra [file join $root tests stages.tcl]
if {[file exists $extra]} { source $extra }
set jobs [expr {[info exists env(JOBS)] ? $env(JOBS) : [exec nproc]}]
set want $argv
set pass 0; set fail 0
set timing "# Test stage timings\n\nMade by `make test` (tclsh tests/run.tcl) with make -j$jobs on [exec nproc] cores.\n\n| stage | result | seconds | what it proves |\n|---|---|---|---|\n"
set total0 [clock milliseconds]
foreach {name targets what} $stages {
    if {[llength $want] && $name ni $want} continue
    set t0 [clock milliseconds]
    set rc [catch {exec make -C $root --no-print-directory -j$jobs {*}$targets >@ stdout 2>@ stderr}]
    set s [format %.1f [expr {([clock milliseconds] - $t0) / 1000.0}]]
    if {$rc} { incr fail; set r FAIL } else { incr pass; set r PASS }
    puts "$r $name ($s s)"
    append timing "| $name | $r | $s | $what |\n"
    flush stdout
}
append timing "\nTotal: [format %.1f [expr {([clock milliseconds] - $total0) / 1000.0}]] s\n"
file mkdir $root/build
set h [open $root/build/test_timing.md w]; puts -nonewline $h $timing; close $h
puts "$pass passed, $fail failed"
exit [expr {$fail > 0}]
