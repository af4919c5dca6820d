# Damaged copy of the Liberty file, one per corner and cell: in a copy of
# lib/weldry__CORNER.lib one delay table of the arc that check-arcs re-simulates (the
# first input, or CLK->Q) of CELL is halved: cell_rise at tt_025C_1v80, cell_fall at
# ss_100C_1v60.  check-arcs (tcl/char/check_arcs.tcl) is run on the copy for CELL alone
# and must fail naming exactly that table.  The clean result is reused, not simulated
# again: the line of CELL in build/check_arcs/CORNER.txt (written by `make check-arcs`
# only when every arc of the committed file passed) must say "ok"; the copy's run
# simulates the same deck, so its simulated values must equal the clean ones and its
# table value must be half the clean one (to the 4 printed decimals).
# A tie cell (no arc) gets a NOTAPPLICABLE verdict; so does a cell not in the file.
#   tclsh tests/damage_liberty.tcl CORNER CELL
# Writes build/damage/liberty/CORNER/CELL/verdict.txt (one line); exits 0 when caught or
# not applicable, 1 when missed.
set root [file normalize [file join [file dirname [info script]] ..]]
source $root/tcl/char/lib.tcl
lassign $argv corner cell
set tables {tt_025C_1v80 cell_rise ss_100C_1v60 cell_fall}
if {![dict exists $tables $corner] || ![we::known $cell]} {
    puts stderr "usage: tclsh tests/damage_liberty.tcl [join [dict keys $tables] |] CELL"; exit 2
}
set table [dict get $tables $corner]
set lib $root/lib/weldry__$corner.lib
set dir $root/build/damage/liberty/$corner/$cell
file delete -force $dir
file mkdir $dir
proc verdict {v why} {
    global dir corner cell table
    set line "$v liberty $cell $corner $table $why"
    ch::writefile $dir/verdict.txt "$line\n"
    puts $line
    exit [expr {$v eq "MISSED"}]
}
if {[we::cellinfo $cell kind] eq "tie"} { verdict NOTAPPLICABLE "tie cell: no timing arc" }
set text [ch::readfile $lib]
set ci [string first "    cell (\"$cell\") \{" $text]
if {$ci < 0} { verdict NOTAPPLICABLE "not in [file tail $lib]" }
set ce [string first "\n    cell (" $text [expr {$ci + 10}]]
if {$ce < 0} { set ce [string length $text] }
set pin [expr {[we::cellinfo $cell kind] eq "seq" ? [we::cellinfo $cell clock] : [lindex [we::cellinfo $cell in] 0]}]

# the clean result of this cell and corner, from the check-arcs stage
set clean $root/build/check_arcs/$corner.txt
if {![file exists $clean]} { verdict MISSED "no clean result $clean (make check-arcs)" }
if {![regexp -line "^check-arcs $cell .*$" [ch::readfile $clean] cline]} { verdict MISSED "$cell not in $clean" }
if {![string match "* ok" $cline]} { verdict MISSED "the committed file does not pass check-arcs for $cell: $cline" }

# the timing group check-arcs reads: related pin PIN, timing_type combinational or rising_edge
set ti -1
set from $ci
while {1} {
    set t [string first "            timing () \{" $text $from]
    if {$t < 0 || $t > $ce} { verdict MISSED "no combinational/rising_edge timing group of $cell related to $pin" }
    set te [string first "\n            \}" $text $t]
    set body [string range $text $t $te]
    if {[string first "related_pin : \"$pin\";" $body] >= 0 && [regexp {timing_type : "(combinational|rising_edge)"} $body]} { set ti $t; break }
    set from $te
}
set a [string first "$table (" $text $ti]
if {$a < 0 || $a > $te} { verdict MISSED "no $table table in the timing group of $cell $pin" }
set va [string first "values(" $text $a]
set vb [string first ");" $text $va]
set vals [string range $text $va $vb]
set halved [regsub -all {[-0-9.]+(?:e-?[0-9]+)?} $vals {[ch::num [expr {0.5 * &}]]}]
set halved [subst -nobackslashes -novariables $halved]
set damaged [string replace $text $va $vb $halved]
if {$damaged eq $text} { verdict MISSED "halving changed nothing" }
set copy $dir/[file tail $lib]
ch::writefile $copy $damaged

# check-arcs on the copy, this cell only.  Its decks share build/check_arcs/CORNER/ (and its
# .spiceinit, rewritten on every run) with the other cells: one run per corner at a time.
file mkdir $root/build/check_arcs
set rc [catch {exec flock $root/build/check_arcs/$corner.lock tclsh $root/tcl/char/check_arcs.tcl $copy $corner $cell 2>@1} out]
ch::writefile $dir/check_arcs.txt "$out\n"
if {!$rc} { verdict MISSED "check-arcs passed the copy: [lindex [split $out \n] 0]" }
if {![regexp -line "^check-arcs $cell .*$" $out dline]} { verdict MISSED "check-arcs failed without a line for $cell: $out" }
if {![regexp {FAIL: (.*) off by} $dline -> fails]} { verdict MISSED "check-arcs failed but named no table: $dline" }
if {$fails ne $table} { verdict MISSED "check-arcs named $fails, not (only) $table: $dline" }
# same simulation, half the table
set re "$table table (\\S+) sim (\\S+) \\((\\S+)%\\)"
regexp $re $cline -> tc sc
regexp $re $dline -> td sd ed
foreach t {cell_rise cell_fall rise_transition fall_transition} {
    regexp "$t table \\S+ sim (\\S+)" $cline -> s1
    regexp "$t table \\S+ sim (\\S+)" $dline -> s2
    if {$s1 ne $s2} { verdict MISSED "the copy's run simulated $t $s2, the clean run $s1: not the same deck" }
}
if {abs($td - 0.5 * $tc) > 0.0001} { verdict MISSED "table value $td in the copy, $tc in the committed file: not halved" }
verdict CAUGHT "$pin: table $tc -> $td ns, sim $sd ns ($ed%): check-arcs fails naming $table"
