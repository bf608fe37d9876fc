current_design chopseq
source /opt/signoff/sdc.tcl

set clock_period 31.25
set soc_share 0.3

create_clock -name clk -period $clock_period [get_ports clk]
set_clock_uncertainty -setup 0.25 [get_clocks clk]

# the derate of the timing report, so that repair works to the same figure
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# ports
set inputs [delete_from_list [all_inputs] [get_ports clk]]
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X $inputs
set_load 0.01 [all_outputs]

# the SoC's registers on clk sit at the same tree depth as these, so the budgets count from the mean
# clock arrival at this block's registers. timed from the ideal edge, every input missed hold by the
# tree's insertion delay and the flow ran out of hold buffers
set outside [at_mean_arrival clk]
set_input_delay {*}$outside -max [expr {$soc_share * $clock_period}] $inputs
set_input_delay {*}$outside -min 0 $inputs
set_output_delay {*}$outside -max [expr {$soc_share * $clock_period}] [all_outputs]
set_output_delay {*}$outside -min 0 [all_outputs]

# rst_n is asynchronous. its release comes from the SoC's reset synchroniser and must reach every
# register within the cycle, and it has no hold check
set_max_delay -ignore_clock_latency $clock_period -from [get_ports rst_n]
set_false_path -hold -from [get_ports rst_n]
