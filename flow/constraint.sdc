# ==============================================================================
# constraint.sdc  Clocks, crossings and ports of empyx_logic
# ==============================================================================

# ------------------------------------------------------------------------------
# Clocks
# ------------------------------------------------------------------------------
create_clock -name CK250   -period 4.0 [get_ports ck250]
create_clock -name CLK_REF -period 8.0 [get_ports clk_ref]

# ------------------------------------------------------------------------------
# Crossings
# ------------------------------------------------------------------------------
# CK250 and CLK_REF are unrelated. Every path between them ends in a
# synchronizer or carries a value that is held under request and acknowledge,
# and the acknowledge passes two flops of the receiving clock, so each path is
# bounded by one period of the receiving clock without latency and has no hold
# check.
set_max_delay 8.0 -ignore_clock_latency -from [get_clocks CK250]   -to [get_clocks CLK_REF]
set_max_delay 4.0 -ignore_clock_latency -from [get_clocks CLK_REF] -to [get_clocks CK250]
set_false_path -hold -from [get_clocks CK250]   -to [get_clocks CLK_REF]
set_false_path -hold -from [get_clocks CLK_REF] -to [get_clocks CK250]

# ------------------------------------------------------------------------------
# Lane data
# ------------------------------------------------------------------------------
# D[23:0] leaves the demux4 output latches 0.12 to 0.37 ns after the CK4 rise
# on the demux bench, and is sampled at the CK250 fall. The maximum adds
# 0.13 ns for the wires from the demuxes. The minimum is an assumed hold
# bound and not the lane's timing. At the lane's pins D can begin to change
# as early as the CK250 rise, which the hold slack of D covers.
set_input_delay -clock CK250 -max 0.50 [get_ports {d[*]}]
set_input_delay -clock CK250 -min 0.10 [get_ports {d[*]}]

# ------------------------------------------------------------------------------
# Bus, reset and lane controls
# ------------------------------------------------------------------------------
set ref_inputs  [get_ports {rst_n bus_addr[*] bus_write bus_wdata[*]}]
set ref_outputs [all_outputs]

set_input_delay  -clock CLK_REF -max 2.0 $ref_inputs
set_input_delay  -clock CLK_REF -min 0.0 $ref_inputs
set_output_delay -clock CLK_REF -max 2.0 $ref_outputs
set_output_delay -clock CLK_REF -min 0.0 $ref_outputs

set_load 0.02 [all_outputs]

# ------------------------------------------------------------------------------
# Derate
# ------------------------------------------------------------------------------
set_timing_derate -early 0.95 -cell_delay -net_delay
set_timing_derate -late  1.05 -cell_delay -net_delay
