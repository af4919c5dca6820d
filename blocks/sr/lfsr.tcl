# Test patterns for the shift register, from a 16-bit LFSR (x^16+x^14+x^13+x^11+1,
# seed 0xACE1), at a given data activity (share of clock cycles in which D toggles).
#   tclsh blocks/sr/lfsr.tcl ACT OUT      ACT: 0 | 12.5 | 100 ; writes 4 streams of NBITS
#     0     D constant, its value from the LFSR
#     12.5  one toggle in every 8 cycles, its place from 3 LFSR bits (none in the
#           first 8 when that place is 0); the measured activity is reported
#     100   D toggles every cycle, the first value from the LFSR
namespace eval lfsr {
    variable state 0xACE1
    variable nbits 96
    variable nstreams 4
}
proc lfsr::bit {} {
    variable state
    set b [expr {(($state >> 0) ^ ($state >> 2) ^ ($state >> 3) ^ ($state >> 5)) & 1}]
    set state [expr {($state >> 1) | ($b << 15)}]
    return $b
}
proc lfsr::stream {act n} {
    set v [bit]
    set out {}
    for {set i 0} {$i < $n} {incr i} {
        switch -- $act {
            0 { }
            100 { if {$i > 0} { set v [expr {1 - $v}] } }
            12.5 {
                if {$i % 8 == 0} { set at [expr {[bit] | ([bit] << 1) | ([bit] << 2)}] }
                if {$i > 0 && $i % 8 == $at} { set v [expr {1 - $v}] }
            }
            default { error "activity must be 0, 12.5 or 100 (got '$act')" }
        }
        append out $v
    }
    return $out
}
proc lfsr::toggles {s} {
    set t 0
    for {set i 1} {$i < [string length $s]} {incr i} {
        if {[string index $s $i] ne [string index $s [expr {$i-1}]]} { incr t }
    }
    return $t
}
if {[info exists argv0] && [file tail $argv0] eq "lfsr.tcl"} {
    lassign $argv act out
    if {$out eq ""} { puts stderr "usage: tclsh blocks/sr/lfsr.tcl ACT OUT"; exit 2 }
    if {$act ni {0 12.5 100}} { puts stderr "lfsr: activity must be 0, 12.5 or 100 (got '$act')"; exit 2 }
    set txt "# shift-register pattern, data activity $act %: written by blocks/sr/lfsr.tcl (16-bit LFSR, seed 0xACE1)\n"
    append txt "# one stream per line, bit i is D during clock cycle i; 1x32 uses stream 0, 4x8 streams 0..3\n"
    for {set k 0} {$k < $lfsr::nstreams} {incr k} {
        set s [lfsr::stream $act $lfsr::nbits]
        append txt "stream$k $s\n"
    }
    set h [open $out w]; puts -nonewline $h $txt; close $h
}
