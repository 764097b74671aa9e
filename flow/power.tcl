# ------------------------------------------------------------------------------
# power.tcl  logic power at typical on the routed netlist
# ------------------------------------------------------------------------------
read_liberty $::env(TYPICAL_LIB)
read_verilog $::env(RESULTS)/6_final.v
link_design venrank_logic
read_sdc $::env(RESULTS)/6_final.sdc
set_propagated_clock [all_clocks]
read_spef $::env(RESULTS)/6_final.spef

read_vcd -scope workload_tb/dut $::env(WORKLOAD_VCD)
report_activity_annotation
report_power -digits 6
