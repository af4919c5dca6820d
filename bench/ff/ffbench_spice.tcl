# ngspice plumbing for the flip-flop bench (bench/ff/ffbench.tcl): deck writing and
# one pipe-mode session per cell and corner, so the models load once per session.
namespace eval ffs {
    variable sp ""
    variable log ""
}

proc ffs::readfile {f} { set h [open $f]; set s [read $h]; close $h; return $s }
proc ffs::writefile {f s} { set h [open $f w]; puts -nonewline $h $s; close $h }

# The .subckt block of NAME from a SPICE library file (text, with its .ends).
proc ffs::subckt_text {file name} {
    set out ""
    set in 0
    foreach line [split [readfile $file] \n] {
        if {!$in && [regexp -nocase "^\\.subckt\\s+$name\\s" $line]} { set in 1 }
        if {$in} { append out $line \n }
        if {$in && [regexp -nocase {^\.ends} $line]} { return $out }
    }
    error "no subckt $name in $file"
}

# Port list of subckt NAME in FILE (continuation lines joined).
proc ffs::subckt_ports {file name} {
    set text [string map [list "\n+" " "] [readfile $file]]
    foreach line [split $text \n] {
        set w [regexp -all -inline {\S+} $line]
        if {[string tolower [lindex $w 0]] eq ".subckt" && [lindex $w 1] eq $name} {
            set ports {}
            foreach p [lrange $w 2 end] { if {![string match *=* $p]} { lappend ports $p } }
            return $ports
        }
    }
    error "no subckt $name in $file"
}

# Deck: DUT (pins mapped by name) fed by kit buf_1 drivers, Q loaded by a kit inv_1.
# Each driven input has a twin driver without load on its own supply, so the cost of
# driving the pin is (loaded - unloaded) driver power.  Sources are PWL vectors the
# session rewrites with `alter`.
proc ffs::write_deck {dir cell netlist kitlib modeldeck temp vdd} {
    file mkdir $dir
    set map [dict create D d CLK clk Q q VPWR vdut VPB vdut VGND 0 VNB 0]
    set nodes {}
    foreach p [subckt_ports $netlist $cell] {
        if {![dict exists $map $p]} { error "$cell: unexpected pin $p (bench knows D CLK Q VPWR VGND VPB VNB)" }
        lappend nodes [dict get $map $p]
    }
    set d "* flip-flop bench: $cell\n"
    append d ".include $modeldeck\n.include $netlist\n.include $kitlib\n"
    append d ".temp $temp\n.option method=gear abstol=1e-15\n"
    foreach v {vdut vcl vcu vdl vdu vql} { append d "V$v $v 0 $vdd\n" }
    append d "Vclkin clkin 0 pwl(0 0 1 0)\nVdin din 0 pwl(0 0 1 0)\n"
    append d "XBC clkin 0 0 vcl vcl clk sky130_fd_sc_hd__buf_1\n"
    append d "XBCU clkin 0 0 vcu vcu clku sky130_fd_sc_hd__buf_1\n"
    append d "XBD din 0 0 vdl vdl d sky130_fd_sc_hd__buf_1\n"
    append d "XBDU din 0 0 vdu vdu du sky130_fd_sc_hd__buf_1\n"
    append d "XDUT [join $nodes] $cell\n"
    append d "XQL q 0 0 vql vql ql sky130_fd_sc_hd__inv_1\n"
    append d ".end\n"
    writefile $dir/bench.cir $d
    return $dir/bench.cir
}

# ---------------------------------------------------------------- session
proc ffs::start {deck} {
    variable sp
    variable log
    set here [pwd]
    cd [file dirname $deck]
    set ::env(OMP_NUM_THREADS) 1
    set sp [::open "|ngspice -p [file tail $deck] 2>@1" r+]
    cd $here
    fconfigure $sp -buffering line
    set log [::open [file rootname $deck].log w]
    cmd "set numdgt=10"
}
# ngspice echoes commands in pipe mode: the answer ends at a line that is the marker alone.
proc ffs::cmd {text} {
    variable sp
    variable log
    puts $sp $text
    puts $sp "echo @@END@@"
    set out {}
    while {1} {
        if {[gets $sp line] < 0} { error "ngspice ended; last output:\n[join [lrange $out end-20 end] \n]" }
        if {$line eq "@@END@@"} break
        lappend out $line
    }
    puts $log "> $text"
    foreach l $out { puts $log $l }
    return $out
}
proc ffs::stop {} {
    variable sp
    variable log
    catch { puts $sp quit; flush $sp }
    catch { ::close $sp }
    catch { ::close $log }
    set sp ""
}
# Values of named measurements; a failed measurement is missing from the dict.
proc ffs::values {names} {
    set res [dict create]
    foreach n $names {
        foreach line [cmd "print $n"] {
            if {[regexp -nocase "^$n\\s+=\\s+(\\S+)" $line -> v]} { dict set res $n $v }
        }
    }
    return $res
}
proc ffs::set_pwl {src pts} { cmd "alter @$src\[pwl\] = \[ [join $pts] \]" }
# Transient to TSTOP (print step TSTEP, largest step TMAX), then the measurements MEAS (each
# {name spec...}).  Old plots are destroyed first, so a failed meas leaves no value.
proc ffs::tran {tstep tstop tmax meas} {
    cmd "destroy all"
    set out [cmd "tran $tstep $tstop 0 $tmax"]
    # an aborted transient still leaves a (short) plot: refuse to measure on it
    if {[string match "*aborted*" $out] || [string match "*too small*" $out]} {
        error "transient aborted: [lsearch -inline -glob $out {*too small*}]"
    }
    foreach m $meas { cmd "meas tran [join $m]" }
    return [values [lmap m $meas {lindex $m 0}]]
}
