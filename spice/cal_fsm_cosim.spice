* cal_fsm as its RTL in Icarus through d_cosim, with the ports of its transistor netlist
*
* Bridge delays: 10 ps into the logic, 50 ps through it, 100 ps edges out of it (a standard
* cell's), all set here. d_cosim (Icarus) puts the output vector on the port list in
* declaration order, MSB first: tap[3] (tap 4) lands on d_tap4, checked with a walking-one
* counter in place of cal_fsm. The bridges take their levels from the global vdd, so vdd and vss
* carry no current here.

.subckt cal_fsm clk rst_n en recal ovr_load ovr_tap1 ovr_tap0 ovr_code5 ovr_code4 ovr_code3
+ ovr_code2 ovr_code1 ovr_code0 early late ref_div tap3 tap2 tap1 tap0 cap5 cap4 cap3 cap2 cap1
+ cap0 pd_en done err rb_tap1 rb_tap0 rb_code5 rb_code4 rb_code3 rb_code2 rb_code1 rb_code0 vdd vss

aadc [clk rst_n en recal ovr_load ovr_tap1 ovr_tap0 ovr_code5 ovr_code4 ovr_code3 ovr_code2
+ ovr_code1 ovr_code0 early late ref_div]
+ [d_clk d_rst_n d_en d_recal d_ovr_load d_ovr_tap1 d_ovr_tap0 d_ovr_code5 d_ovr_code4
+ d_ovr_code3 d_ovr_code2 d_ovr_code1 d_ovr_code0 d_early d_late d_ref] adc_logic
.model adc_logic adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=10p fall_delay=10p

afsm [d_clk d_rst_n d_en d_recal d_ovr_load d_ovr_tap1 d_ovr_tap0 d_ovr_code5 d_ovr_code4
+ d_ovr_code3 d_ovr_code2 d_ovr_code1 d_ovr_code0 d_early d_late d_ref]
+ [d_tap4 d_tap3 d_tap2 d_tap1 d_cap5 d_cap4 d_cap3 d_cap2 d_cap1 d_cap0 d_pd_en d_done d_err
+ d_rb_tap1 d_rb_tap0 d_rb_code5 d_rb_code4 d_rb_code3 d_rb_code2 d_rb_code1 d_rb_code0] cal_fsm_cosim
.model cal_fsm_cosim d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/cal_fsm.vvp"] delay=50p

adac [d_tap4 d_tap3 d_tap2 d_tap1 d_cap5 d_cap4 d_cap3 d_cap2 d_cap1 d_cap0 d_pd_en d_done d_err
+ d_rb_tap1 d_rb_tap0 d_rb_code5 d_rb_code4 d_rb_code3 d_rb_code2 d_rb_code1 d_rb_code0]
+ [tap3 tap2 tap1 tap0 cap5 cap4 cap3 cap2 cap1 cap0 pd_en done err
+ rb_tap1 rb_tap0 rb_code5 rb_code4 rb_code3 rb_code2 rb_code1 rb_code0] dac_logic
.model dac_logic dac_bridge out_low=0 out_high={vdd} t_rise=100p t_fall=100p input_load=1e-15

.ends cal_fsm
