# cal_fsm at 200 MHz, 5 % derate
current_design cal_fsm

set period 5.0
create_clock -name cal_clk -period $period [get_ports clk]
set_clock_uncertainty 0.1 [get_clocks cal_clk]
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# ports
set asynchronous [get_ports {rst_n en recal ovr_load early late ref_div}]
set override [get_ports {ovr_tap* ovr_code*}]
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_4 [all_inputs]
set_load 0.01 [all_outputs]
set_input_delay [expr 0.2 * $period] -clock cal_clk [concat $asynchronous $override]
set_output_delay [expr 0.2 * $period] -clock cal_clk [all_outputs]

# Asynchronous inputs land on synchronisers, and ovr_tap and ovr_code are steady whenever the
# synchronised ovr_load samples them, so none has a hold check against cal_clk.
set_false_path -hold -from [concat $asynchronous $override]
