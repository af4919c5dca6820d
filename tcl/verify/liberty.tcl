# A small Liberty reader (plain Tcl): enough for the Verilog generator and the
# verify flow to take delays and constraints out of the project's own .lib.
#   we::lib::parse FILE  -> tree; a node is {group TYPE ARGS CHILDREN} or
#                            {attr NAME VALUE} (complex attributes: VALUE is the arg list)
namespace eval we::lib {}

proc we::lib::tokens {text} {
    # comments and line continuations carry no meaning
    regsub -all {/\*.*?\*/} $text " " text
    regsub -all {\\\r?\n} $text " " text
    regexp -all -inline {"(?:[^"\\]|\\.)*"|[(){}:;,]|[^\s(){}:;,"]+} $text
}

proc we::lib::parse {file} {
    set h [open $file]; set text [read $h]; close $h
    variable toks [tokens $text]
    variable pos 0
    set tree {}
    while {$pos < [llength $toks]} { lappend tree [statement] }
    return $tree
}

proc we::lib::unq {t} {
    if {[string index $t 0] eq "\""} { return [string range $t 1 end-1] }
    return $t
}

proc we::lib::statement {} {
    variable toks
    variable pos
    set name [lindex $toks $pos]; incr pos
    set t [lindex $toks $pos]
    if {$t eq ":"} {
        incr pos
        set v {}
        while {[lindex $toks $pos] ni {; \}} && $pos < [llength $toks]} { lappend v [unq [lindex $toks $pos]]; incr pos }
        if {[lindex $toks $pos] eq ";"} { incr pos }
        return [list attr $name [join $v " "]]
    }
    if {$t ne "("} { error "liberty: expected ( or : after '$name' (token $pos)" }
    incr pos
    set args {}
    while {[lindex $toks $pos] ne ")"} {
        if {$pos >= [llength $toks]} { error "liberty: unterminated ( after '$name'" }
        set a [lindex $toks $pos]; incr pos
        if {$a ne ","} { lappend args [unq $a] }
    }
    incr pos
    if {[lindex $toks $pos] eq "\{"} {
        incr pos
        set kids {}
        while {[lindex $toks $pos] ne "\}"} {
            if {$pos >= [llength $toks]} { error "liberty: unterminated group '$name'" }
            lappend kids [statement]
        }
        incr pos
        if {[lindex $toks $pos] eq ";"} { incr pos }
        return [list group $name $args $kids]
    }
    if {[lindex $toks $pos] eq ";"} { incr pos }
    return [list attr $name $args]
}

# children of NODE that are groups of TYPE (optionally with first arg NAME)
proc we::lib::groups {node type {name *}} {
    set out {}
    foreach k [lindex $node 3] {
        if {[lindex $k 0] eq "group" && [lindex $k 1] eq $type && [string match $name [lindex $k 2 0]]} {
            lappend out $k
        }
    }
    return $out
}
proc we::lib::attr {node name {default ""}} {
    foreach k [lindex $node 3] {
        if {[lindex $k 0] eq "attr" && [lindex $k 1] eq $name} { return [lindex $k 2] }
    }
    return $default
}
# numbers of a values/index attribute: "a, b", "c, d" -> {{a b} {c d}}
proc we::lib::rows {v} {
    set out {}
    foreach r $v { lappend out [regexp -all -inline {[-+0-9.eE]+} $r] }
    return $out
}

# The library group of a parsed file.
proc we::lib::library {tree} {
    foreach n $tree { if {[lindex $n 0] eq "group" && [lindex $n 1] eq "library"} { return $n } }
    error "liberty: no library group"
}

# Index vectors of a table: its own index_N if present, else the template's.
proc we::lib::table_index {lib table n} {
    set own [attr $table index_$n]
    if {$own ne ""} { return [lindex [rows $own] 0] }
    set tpl [lindex $table 2 0]
    foreach t [groups $lib lu_table_template $tpl] { return [lindex [rows [attr $t index_$n]] 0] }
    return {}
}

# The middle point of a table: row (n1-1)/2, column (n2-1)/2.
# Returns {value i1 i2 index1value index2value}.
proc we::lib::middle {lib table} {
    set vals [rows [attr $table values]]
    set i [expr {([llength $vals] - 1) / 2}]
    set row [lindex $vals $i]
    set j [expr {([llength $row] - 1) / 2}]
    set idx1 [table_index $lib $table 1]
    set idx2 [table_index $lib $table 2]
    if {[llength $vals] == 1 && [llength $idx2] == 0} {
        # a one-dimensional table is written as a single row over index_1
        return [list [lindex $row $j] $j {} [lindex $idx1 $j] {}]
    }
    set x1 [lindex $idx1 $i]
    set x2 [lindex $idx2 $j]
    return [list [lindex $row $j] $i $j $x1 $x2]
}

# Time unit of the library in ns (time_unit : "1ns" / "1ps" / "100ps").
proc we::lib::time_ns {lib} {
    set u [attr $lib time_unit 1ns]
    if {![regexp {^([0-9.]+)\s*(ns|ps|us)$} $u -> k unit]} { error "liberty: time_unit '$u' not understood" }
    expr {$k * [dict get {ps 0.001 ns 1.0 us 1000.0} $unit]}
}
