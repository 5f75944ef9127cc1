set period 952.0

create_clock -name clk -period $period [get_ports clk]
set_clock_uncertainty -setup 0.2 [get_clocks clk]
set_clock_uncertainty -hold 0.05 [get_clocks clk]

# on-chip variation
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# drive and load
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_4 -pin X [all_inputs]
# gate-driver inputs and the wiring to the analog blocks, estimated
set_load 0.05 [all_outputs]

# comparator decision
# the latch gets half a cycle after cmp_clk. The minimum counts from the clock pin, which makes the hold check
# on q pessimistic by the latency of the tree.
set_input_delay -clock clk -max [expr {0.5 * $period}] [get_ports q]
set_input_delay -clock clk -min 0 [get_ports q]

# switch levels and trim code
set_output_delay -clock clk -max [expr {0.8 * $period}] [all_outputs]
set_output_delay -clock clk -min 0 [all_outputs]

# asynchronous inputs
# frame enters a synchroniser. rst_n is released without one, because in the first cycle after the release every
# register keeps its reset value, counts or samples frame, so a register that leaves reset one cycle late only
# shifts the settle count by one. Both get a bound instead of a hold check.
set_input_delay -clock clk 0 [get_ports {frame rst_n}]
set_max_delay 10 -ignore_clock_latency -from [get_ports {frame rst_n}]
set_false_path -hold -from [get_ports {frame rst_n}]
