# OpenROAD: the final netlist with power pins, for LVS (6_final.v has none).
#   WE_ODB final .odb, WE_OUT output Verilog
read_db $::env(WE_ODB)
write_verilog -include_pwr_gnd $::env(WE_OUT)
