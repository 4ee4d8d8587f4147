# ----------------------------------------------------------------------
# rostank_band_select.sdc  clock, port budgets and derates
# ----------------------------------------------------------------------

# 48 MHz, a usual bus clock of a wireless MCU, whose registers drive the
# channel and the offsets
set clk_period 20.8
create_clock -name clk -period $clk_period [get_ports clk]
set_clock_uncertainty -setup 0.25 [get_clocks clk]
set_clock_uncertainty -hold  0.05 [get_clocks clk]

# drivers and loads
set inputs [delete_from_list [all_inputs] [get_ports clk]]
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_4 -pin X [all_inputs]
set_load 0.01 [all_outputs]

# on-chip variation, cells and nets
set_timing_derate -early 0.95
set_timing_derate -late  1.05

# Port budgets count from the mean clock arrival at the registers, so
# that the tree's latency is not charged to the MCU's side. The flow
# sources this file again once the tree is built.
source /opt/signoff/sdc.tcl
set outside [at_mean_arrival clk]
set_input_delay  {*}$outside -max 8.0 $inputs
set_input_delay  {*}$outside -min 1.0 $inputs
set_output_delay {*}$outside -max 8.0 [all_outputs]
set_output_delay {*}$outside -min 0.0 [all_outputs]
