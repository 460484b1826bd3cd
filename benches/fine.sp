* vicinal-quad fine-delay bench: DF1 and DF2 in place at tap 3, code 2, detector gated off

* includes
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
* The line needs three periods to reach its periodic state. vq.fine pairs the edges of A and C
* from then on up to half a period before the stop, two rising and at least one falling edge
* each at tt, ss and ff.
.param period={1/fclk}
.param edge=100p
.param t_stop={4*period + 2n}
.csparam t_stop={t_stop}
.csparam fclk={fclk}

* supplies
vavdd avdd 0 {vdd}
vdvdd dvdd 0 {vdd}
vload vload 0 {vdd}

* input clock: 50 % duty, 100 ps edges, 200 ohm and 30 fF at each pin
vclkp clk_p_src 0 pwl(0 0 {edge} {vdd} {period/2} {vdd} {period/2+edge} 0 {period} 0) r=0
vclkn clk_n_src 0 pwl(0 {vdd} {edge} 0 {period/2} 0 {period/2+edge} {vdd} {period} {vdd}) r=0
rclkp clk_p_src clk_p 200
rclkn clk_n_src clk_n 200
cclkp clk_p 0 30f
cclkn clk_n 0 30f

* enable, detector gated off, tap 3 and code 2 (the top bench's lock at tt, 0.8 GHz)
ven en 0 {vdd}
vpd pd_en 0 0
vtap4 tap4 0 0
vtap3 tap3 0 {vdd}
vtap2 tap2 0 0
vtap1 tap1 0 0
vcap5 cap5 0 0
vcap4 cap4 0 0
vcap3 cap3 0 0
vcap2 cap2 0 0
vcap1 cap1 0 {vdd}
vcap0 cap0 0 0

* DUT
xcore clk_p clk_n en pd_en tap4 tap3 tap2 tap1 cap5 cap4 cap3 cap2 cap1 cap0
+ ck0 ck90 ck180 ck270 early late ref_div avdd 0 dvdd 0 quad_core

* loads: four flip-flop clock pins as one instance (m = 4) and 20 fF per output
.subckt ck_load ck vload
xf ck 0 0 0 vload vload q sky130_fd_sc_hd__dfxtp_1 m=4
cw ck 0 20f
.ends ck_load
xl0 ck0 vload ck_load
xl90 ck90 vload ck_load
xl180 ck180 vload ck_load
xl270 ck270 vload ck_load

* measures (vq.fine reads fine.txt, and the clock from the log)
.save v(xcore.a) v(xcore.b) v(xcore.c) v(xcore.d)

* control
.control
set num_threads=1
echo "fine_fclk_hz = $&fclk"
tran 2p $&t_stop 0 10p
set wr_singlescale
set wr_vecnames
wrdata fine.txt v(xcore.a) v(xcore.b) v(xcore.c) v(xcore.d)
shell sh $ROOT/tools/cpu_seconds.sh
.endc
.end
