# ------------------------------------------------------------------------------
# constraint.sdc  timing constraints of venrank_logic
# ------------------------------------------------------------------------------
current_design venrank_logic

# clock
set period 5.0
create_clock -name clk -period $period [get_ports clk]

# on-chip variation
set_timing_derate -early 0.95
set_timing_derate -late  1.05

# Q from the SR latches
# Q settles 1.85 ns after a CLK rise (150 ps to the strobe, 1.5 ns decision,
# 0.2 ns latch) and holds until 0.35 ns after the next rise. The 64 flops on
# the CLK fall therefore get 0.65 ns, with no multicycle path.
set q_ports [get_ports {q[*]}]
set_input_delay -clock clk -max 1.85 $q_ports
set_input_delay -clock clk -min 0.35 $q_ports
set_driving_cell -lib_cell sky130_fd_sc_hd__inv_2 -pin Y $q_ports

# control inputs
set control_ports [get_ports {rst_n test}]
set_input_delay -clock clk [expr 0.2 * $period] $control_ports
set_driving_cell -lib_cell sky130_fd_sc_hd__inv_2 -pin Y $control_ports

# outputs to the array, decoder and host
set_output_delay -clock clk [expr 0.2 * $period] [all_outputs]
set_load 0.01 [all_outputs]
