* vicinal-quad power-down bench: en low with the clock stopped, then en high, the logic on transistors

* includes
.include ../spice/vicinal_quad.spice
.include ../build/logic/cal_fsm.spice
.include ../spice/quad_core.spice
.include ../spice/dly_tune.spice
.include ../spice/pi_quad.spice
.include ../spice/pd.spice
.include ../build/sch/inbuf.spice
.include ../build/sch/keeper.spice
.include ../build/sch/dly_stage.spice
.include ../build/sch/tap_mux.spice
.include ../build/sch/dly_fine.spice
.include ../build/sch/pi.spice
.include ../build/sch/saff.spice
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice

* options
.options klu

* parameters
.param t_enable=40n
.param t_stop=90n
.csparam t_stop={t_stop}

* supplies
vavdd avdd 0 {vdd}
vdvdd dvdd 0 {vdd}
vload vload 0 {vdd}

* input clock stopped at clk_level, 200 ohm and 30 fF at each pin
vclkp clk_p_src 0 {clk_level*vdd}
vclkn clk_n_src 0 {(1-clk_level)*vdd}
rclkp clk_p_src clk_p 200
rclkn clk_n_src clk_n 200
cclkp clk_p 0 30f
cclkn clk_n 0 30f

* calibration clock through 100 ohm, running throughout; reset and enable
vcal cal_clk_src 0 pulse(0 {vdd} 2.5n 100p 100p 2.4n 5n)
rcal cal_clk_src cal_clk 100
vrst rst_n 0 pwl(0 0 5n 0 5.1n {vdd})
ven en 0 pwl(0 0 {t_enable} 0 {t_enable+100p} {vdd})

* DUT: recalibration and override inputs held low, read-back pins open
xvq clk_p clk_n en cal_clk rst_n 0 0 0 0 0 0 0 0 0 0 ck0 ck90 ck180 ck270 cal_done cal_err
+ cal_tap1 cal_tap0 cal_code5 cal_code4 cal_code3 cal_code2 cal_code1 cal_code0 avdd 0 dvdd 0 vicinal_quad

* loads on their own supply: the four flip-flops as one instance with m = 4, as in the top bench
.subckt ck_load ck vload
xf ck 0 0 0 vload vload q sky130_fd_sc_hd__dfxtp_1 m=4
cw ck 0 20f
.ends ck_load
xl0 ck0 vload ck_load
xl90 ck90 vload ck_load
xl180 ck180 vload ck_load
xl270 ck270 vload ck_load

* measures (vq.measure reads pwrdn.txt)
.save v(avdd) v(en) i(vavdd) i(vdvdd) v(xvq.early) v(xvq.late)

* control
.control
set num_threads=1
tran 10p $&t_stop 0 500p
set wr_singlescale
set wr_vecnames
let isupply = i(vavdd) + i(vdvdd)
wrdata pwrdn.txt v(avdd) v(en) isupply
shell sh $ROOT/tools/cpu_seconds.sh
.endc
.end
