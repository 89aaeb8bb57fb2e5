current_design cal_sar

# 4 mhz bench clock
set period 250.0
create_clock -name clk -period $period [get_ports clk]
set_clock_uncertainty -setup 0.5 [get_clocks clk]
set_clock_uncertainty -hold 0.1 [get_clocks clk]

# the bench's 2 ns linear edges are 1.2 ns between the liberty's 20 and 80% thresholds
set_input_transition 1.2 [all_inputs]

# cmp leaves the comparator's sr latch a few ns after the rising edge that
# starts its decision, so the minimum delay counts none of that
set_input_delay -max [expr 0.5 * $period] -clock clk [get_ports cmp]
set_input_delay -min 0.0 -clock clk [get_ports cmp]

# ref_ok passes two flip-flops, which take it at any moment, so its delay
# only times the path into the first one, as for cmp
set_input_delay -max [expr 0.5 * $period] -clock clk [get_ports ref_ok]
set_input_delay -min 0.0 -clock clk [get_ports ref_ok]

# The reset is timed as a synchronous release, 150 ns after a rising edge as in the
# benches. The search has no synchroniser, so a release at any moment can go metastable.
set_input_delay -max 150.0 -clock clk [get_ports rst_n]
set_input_delay -min 0.0 -clock clk [get_ports rst_n]

# code and cal_done drive the kit buffers ahead of the dac switches
set_output_delay -max [expr 0.2 * $period] -clock clk [all_outputs]
set_output_delay -min 0.0 -clock clk [all_outputs]
set_load 0.01 [all_outputs]

# 5% derate, early and late, on cells and nets
set_timing_derate -early 0.95 -cell_delay
set_timing_derate -late 1.05 -cell_delay
set_timing_derate -early 0.95 -net_delay
set_timing_derate -late 1.05 -net_delay
