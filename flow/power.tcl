# Controller power at the typical corner with the activity of one conversion
read_liberty $::env(TYP_LIB)
read_verilog $::env(CTRL_RESULTS)/6_final.v
link_design ctrl
read_spef $::env(CTRL_RESULTS)/6_final.spef

set ::clock_tree_built 1
source $::env(CTRL_SDC)

read_vcd -scope ctrl_power_tb/dut $::env(CTRL_VCD)
report_activity_annotation
report_power -digits 6
