# Controller constraints, 1.05 MHz
source /opt/signoff/sdc.tcl

set clk_period 952.38
set half_period [expr {$clk_period / 2}]
create_clock -name clk -period $clk_period [get_ports clk]

# Derates
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# Drivers and loads
# Each core output drives one ctrlbuf, about 2 fF of gate, plus its wire to the core.
set_driving_cell -lib_cell sg13g2_buf_4 -pin X [get_ports clk]
set_driving_cell -lib_cell sg13g2_buf_1 -pin X [get_ports {rst_n speed slicing bit}]
set_load 0.010 [all_outputs]

set outside [at_mean_arrival clk]

# Comparator decision
# BIT changes after phi1 falls, that is after the falling clock edge, and holds until the next
# phi1 ends. The rising edge therefore samples it half a period from either change.
set_input_delay {*}$outside -clock_fall -max 40 [get_ports bit]
set_input_delay {*}$outside -clock_fall -min 0 [get_ports bit]

# Modes and reset from the recorder
set_input_delay {*}$outside -max [expr {0.2 * $clk_period}] [get_ports {rst_n speed slicing}]
set_input_delay {*}$outside -min 0 [get_ports {rst_n speed slicing}]

# Core controls
# The core acts on reset, nulling and the enables from the next phi2, which starts after the
# falling clock edge. They must settle through ctrlbuf (1.5 ns at slow_cold) before that edge.
set core_outputs [get_ports {int_reset null_en slice_en[*]}]
set_output_delay {*}$outside -clock_fall -max 10 $core_outputs
set_output_delay {*}$outside -clock_fall -min 0 $core_outputs

# Result to the recorder, sampled at the next rising edge
set result_outputs [get_ports {dout[*] drdy}]
set_output_delay {*}$outside -max [expr {0.2 * $clk_period}] $result_outputs
set_output_delay {*}$outside -min 0 $result_outputs
