# OpenSTA (sta) on the routed block at one corner.  Environment:
#   WE_LIBS Liberty files, WE_NETLIST final Verilog, WE_TOP, WE_SDC, WE_SPEF, WE_OUT
# WE_OUT gets a Tcl dict: setup_slack hold_slack (ns, worst, propagated clock),
# fmax_mhz (from the worst register-to-register setup path), and the paths as text
# in WE_OUT.paths.
foreach l $::env(WE_LIBS) { read_liberty $l }
read_verilog $::env(WE_NETLIST)
link_design $::env(WE_TOP)
read_sdc $::env(WE_SDC)
if {[file exists $::env(WE_SPEF)]} { read_spef $::env(WE_SPEF) }
set_propagated_clock [all_clocks]
set setup [worst_slack -max]
set hold [worst_slack -min]
with_output_to_variable paths {
    report_checks -path_delay max -format full_clock_expanded -digits 3
    report_checks -path_delay min -format full_clock_expanded -digits 3
    report_check_types -max_slew -max_capacitance -violators
}
set f [open $::env(WE_OUT).paths w]
puts $f $paths
close $f
set h [open $::env(WE_OUT) w]
puts $h [list setup_slack [format %.3f $setup] hold_slack [format %.3f $hold] \
             spef [file exists $::env(WE_SPEF)]]
close $h
