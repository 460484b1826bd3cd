* vicinal_quad: quadrature clock generator, top level
*
* The calibration logic's outputs reach the analog core through transistor-level
* sky130_fd_sc_hd buffers on dvdd. The read-back pins leave from the logic itself: they drive no
* analog block.

.subckt vicinal_quad clk_p clk_n en cal_clk rst_n cal_recal cal_ovr cal_ovr_tap1 cal_ovr_tap0
+ cal_ovr_code5 cal_ovr_code4 cal_ovr_code3 cal_ovr_code2 cal_ovr_code1 cal_ovr_code0
+ ck0 ck90 ck180 ck270 cal_done cal_err cal_tap1 cal_tap0
+ cal_code5 cal_code4 cal_code3 cal_code2 cal_code1 cal_code0 avdd avss dvdd dvss

xcore clk_p clk_n en pd_en tap4 tap3 tap2 tap1 cap5 cap4 cap3 cap2 cap1 cap0
+ ck0 ck90 ck180 ck270 early late ref_div avdd avss dvdd dvss quad_core

* calibration logic: the deck includes either spice/cal_fsm_cosim.spice (the RTL in Icarus) or
* build/logic/cal_fsm.spice (the RTL synthesised onto the kit's cells, on transistors)
xlogic cal_clk rst_n en cal_recal cal_ovr cal_ovr_tap1 cal_ovr_tap0 cal_ovr_code5 cal_ovr_code4
+ cal_ovr_code3 cal_ovr_code2 cal_ovr_code1 cal_ovr_code0 early late ref_div
+ l_tap4 l_tap3 l_tap2 l_tap1 l_cap5 l_cap4 l_cap3 l_cap2 l_cap1 l_cap0 l_pd_en l_done l_err
+ cal_tap1 cal_tap0 cal_code5 cal_code4 cal_code3 cal_code2 cal_code1 cal_code0 dvdd dvss cal_fsm

* code and flag buffers
xbt4 l_tap4 dvss dvss dvdd dvdd tap4 sky130_fd_sc_hd__buf_2
xbt3 l_tap3 dvss dvss dvdd dvdd tap3 sky130_fd_sc_hd__buf_2
xbt2 l_tap2 dvss dvss dvdd dvdd tap2 sky130_fd_sc_hd__buf_2
xbt1 l_tap1 dvss dvss dvdd dvdd tap1 sky130_fd_sc_hd__buf_2
xbc5 l_cap5 dvss dvss dvdd dvdd cap5 sky130_fd_sc_hd__buf_2
xbc4 l_cap4 dvss dvss dvdd dvdd cap4 sky130_fd_sc_hd__buf_2
xbc3 l_cap3 dvss dvss dvdd dvdd cap3 sky130_fd_sc_hd__buf_2
xbc2 l_cap2 dvss dvss dvdd dvdd cap2 sky130_fd_sc_hd__buf_2
xbc1 l_cap1 dvss dvss dvdd dvdd cap1 sky130_fd_sc_hd__buf_2
xbc0 l_cap0 dvss dvss dvdd dvdd cap0 sky130_fd_sc_hd__buf_2
xbpd l_pd_en dvss dvss dvdd dvdd pd_en sky130_fd_sc_hd__buf_2
xbdone l_done dvss dvss dvdd dvdd cal_done sky130_fd_sc_hd__buf_2
xberr l_err dvss dvss dvdd dvdd cal_err sky130_fd_sc_hd__buf_2

* code bus wiring to both elements
cw_tap4 tap4 dvss 8f
cw_tap3 tap3 dvss 8f
cw_tap2 tap2 dvss 8f
cw_tap1 tap1 dvss 8f
cw_cap5 cap5 dvss 8f
cw_cap4 cap4 dvss 8f
cw_cap3 cap3 dvss 8f
cw_cap2 cap2 dvss 8f
cw_cap1 cap1 dvss 8f
cw_cap0 cap0 dvss 8f
cw_pd_en pd_en dvss 6f

.ends vicinal_quad
