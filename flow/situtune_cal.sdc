current_design situtune_cal

# CLOCKS

create_clock -name clk -period 50.0 [get_ports clk]

# The counter is timed at 160 MHz, the rate at which its 10 bits saturate in a window and
# seven times the fastest oscillation (23 MHz), so every count short of saturation is timed.
create_clock -name osc -period 6.25 [get_ports osc]

set_clock_uncertainty -setup 0.2 [all_clocks]
set_clock_uncertainty -hold 0.05 [all_clocks]

# DERATES

set_timing_derate -early -cell_delay 0.95
set_timing_derate -early -net_delay 0.95
set_timing_derate -late -cell_delay 1.05
set_timing_derate -late -net_delay 1.05

# PORTS

set host_inputs [get_ports {rst_n en warm code_in[*]}]
set clocked_outputs [get_ports {code[*] done err cal kick}]

# The outputs drive kit-cell buffers beside the analog (buf_2, with inv_2 on cal), taken
# as 10 fF with their wires.
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X [all_inputs]
set_load 0.01 [all_outputs]

set_input_delay -max 10.0 -clock clk $host_inputs
set_input_delay -min 1.0 -clock clk $host_inputs
set_output_delay -max 10.0 -clock clk $clocked_outputs
set_output_delay -min 0.0 -clock clk $clocked_outputs

# CROSSINGS

# count_open and the asynchronous clear (count_clear or rst_n) reach the osc domain without
# a synchroniser. Each is bounded to half a clk period, so it lands before the sequencer's
# next edge.
set_max_delay 25.0 -ignore_clock_latency -from [get_clocks clk] -to [get_clocks osc]
set_false_path -hold -from [get_clocks clk] -to [get_clocks osc]

# The count is frozen for the 8 cycles of HANDOVER and read at its last edge without a
# handshake, a quasi-static bus. A bound of one clk period leaves the rest for the
# window's last osc edges.
set_max_delay 50.0 -ignore_clock_latency -from [get_clocks osc] -to [get_clocks clk]
set_false_path -hold -from [get_clocks osc] -to [get_clocks clk]

# win is watched, never sampled, and follows osc through the edge multiplexer. It must
# settle within half a period of the counter's timed rate after each edge of osc at the pin.
set_max_delay 3.0 -from [get_clocks osc] -to [get_ports win]
