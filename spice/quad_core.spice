* quad_core: the analog signal path and detector, with the clock monitor's divider
*
* Wire loads are estimates for a floorplan of about 90 x 70 um (inbuf at the clock pins, the
* delay line in one row, pi_quad beside the outputs): routed length x 0.12 fF/um for met2 over
* field with its fringe, rounded up. They are parasitic estimates, not design capacitors.

.subckt quad_core clk_p clk_n en pd_en tap4 tap3 tap2 tap1 cap5 cap4 cap3 cap2 cap1 cap0
+ ck0 ck90 ck180 ck270 early late ref_div avdd avss dvdd dvss

* input buffer
xinbuf clk_p clk_n en p0 n0 avdd avss inbuf

* delay line: DT1, DF1, DT2 and the replica fine delay DF2
xdt1 p0 n0 en a ab tap4 tap3 tap2 tap1 cap5 cap4 cap3 cap2 cap1 cap0 avdd avss dly_tune
xdf1 a ab en bb b avdd avss dly_fine
xdt2 b bb en c cb tap4 tap3 tap2 tap1 cap5 cap4 cap3 cap2 cap1 cap0 avdd avss dly_tune
xdf2 c cb en db d avdd avss dly_fine

* interpolators
xpi a ab b bb c cb n0 p0 en ck0 ck90 ck180 ck270 avdd avss pi_quad

* phase detector
xpd d db n0 p0 pd_en early late avdd avss pd

* dummy loads: B carries the detector's input gate, D carries DT2's and the interpolators' inputs.
* The dummy interpolators take D on their b input, the branch that stays on, like B's and N0's.
xload_b b pd_en avss avss avdd avdd load_b_n sky130_fd_sc_hd__nand2_4
xload_b_inv load_b_n avss avss avdd avdd load_b_g sky130_fd_sc_hd__inv_8
xload_bb bb pd_en avss avss avdd avdd load_bb_n sky130_fd_sc_hd__nand2_4
xload_bb_inv load_bb_n avss avss avdd avdd load_bb_g sky130_fd_sc_hd__inv_8
xstage_dummy_p d stage_dummy_p avss avss avss avss avss avss avdd avdd avss dly_stage
xstage_dummy_n db stage_dummy_n avss avss avss avss avss avss avdd avdd avss dly_stage
xpi_dummy_p avss d avss pi_dummy_p avdd avss pi
xpi_dummy_n avss db avss pi_dummy_n avdd avss pi

* wire loads
cw_p0 p0 avss 6f
cw_n0 n0 avss 6f
cw_a a avss 4f
cw_ab ab avss 4f
cw_b b avss 4f
cw_bb bb avss 4f
cw_c c avss 4f
cw_cb cb avss 4f
cw_d d avss 3f
cw_db db avss 3f
cw_early early avss 2f
cw_late late avss 2f

* input clock activity: P0 divided by eight while the search runs (pd_en), N0 loaded alike
xdiv1 p0 div1_n pd_en dvss dvss dvdd dvdd div1 div1_n sky130_fd_sc_hd__dfrbp_1
xdiv2 div1_n div2_n pd_en dvss dvss dvdd dvdd div2 div2_n sky130_fd_sc_hd__dfrbp_1
xdiv3 div2_n div3_n pd_en dvss dvss dvdd dvdd ref_div div3_n sky130_fd_sc_hd__dfrbp_1
xdiv_dummy n0 dvss dvss dvss dvss dvdd dvdd div_dummy div_dummy_n sky130_fd_sc_hd__dfrbp_1

.ends quad_core
