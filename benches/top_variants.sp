* vicinal-quad top bench variants: start-up and control sequences around the calibration

* includes
.include ../spice/vicinal_quad.spice
.include ../spice/cal_fsm_cosim.spice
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

* parameters: variant 1 input clock starting late, 2 reset released while en is low,
* 3 en pulsed low mid-search, 4 recalibration request after done, 5 input clock stopped after
* lock with en pulled low, restarted at 0.5 GHz, then en high again; 6 input duty cycle 51 %,
* 7 clk_n 10 ps late (the input clock's requirements)
.param period={1/fclk}
.param edge=100p
.param t_release=5n
.param t_search={32*5n}
.param t_clk_on={variant == 1 ? 40n : 0}
.param t_clk_off={variant == 5 ? 140*period : 1}
.param t_clk_back={variant == 5 ? t_clk_off + 15n : 1}
.param period_back=2n
.param duty={variant == 6 ? 0.51 : 0.5}
.param skew={variant == 7 ? 10p : 0}
.param en_first={variant == 2 ? 0 : vdd}
.param t_en_off={variant == 2 ? 1n : variant == 3 ? 60n : variant == 5 ? t_clk_off + 5n : 1}
.param t_en_on={variant == 2 ? 40n : variant == 3 ? 70n : variant == 5 ? t_clk_off + 25n : 2}
.param t_recal={variant == 4 ? 175n : 1}
.param t_event={variant == 1 ? t_clk_on : variant == 4 ? t_recal : variant >= 6 ? t_release : t_en_on}
.param t_stop={t_event + t_search + 10*(variant == 5 ? period_back : period) + 1n}
.csparam t_stop={t_stop}
.csparam t_event={t_event}
.csparam half={vdd/2}

* supplies
vavdd avdd 0 {vdd}
vdvdd dvdd 0 {vdd}
vload vload 0 {vdd}

* input clock: 100 ps edges, 200 ohm and 30 fF at each pin; a trapezoid of the time since the
* clock (re)started, with clk_p parked low and clk_n high while it is stopped
bclkp clk_p_src 0 v={vdd}*( time >= {t_clk_back}
+ ? min(1, max(0, min((time-{t_clk_back})/{edge} - floor((time-{t_clk_back})/{period_back})*{period_back}/{edge},
+   ({0.5*period_back+edge} - (time-{t_clk_back}) + floor((time-{t_clk_back})/{period_back})*{period_back})/{edge})))
+ : (time >= {t_clk_on} && time < {t_clk_off})
+ ? min(1, max(0, min((time-{t_clk_on})/{edge} - floor((time-{t_clk_on})/{period})*{period}/{edge},
+   ({duty*period+edge} - (time-{t_clk_on}) + floor((time-{t_clk_on})/{period})*{period})/{edge})))
+ : 0)
bclkn clk_n_src 0 v={vdd}*(1 - ( (time-{skew}) >= {t_clk_back}
+ ? min(1, max(0, min(((time-{skew})-{t_clk_back})/{edge} - floor(((time-{skew})-{t_clk_back})/{period_back})*{period_back}/{edge},
+   ({0.5*period_back+edge} - ((time-{skew})-{t_clk_back}) + floor(((time-{skew})-{t_clk_back})/{period_back})*{period_back})/{edge})))
+ : ((time-{skew}) >= {t_clk_on} && (time-{skew}) < {t_clk_off})
+ ? min(1, max(0, min(((time-{skew})-{t_clk_on})/{edge} - floor(((time-{skew})-{t_clk_on})/{period})*{period}/{edge},
+   ({duty*period+edge} - ((time-{skew})-{t_clk_on}) + floor(((time-{skew})-{t_clk_on})/{period})*{period})/{edge})))
+ : 0))
rclkp clk_p_src clk_p 200
rclkn clk_n_src clk_n 200
cclkp clk_p 0 30f
cclkn clk_n 0 30f

* calibration clock, reset, enable and recalibration request
vcal cal_clk 0 pulse(0 {vdd} 2.5n 100p 100p 2.4n 5n)
vrst rst_n 0 pwl(0 0 {t_release} 0 {t_release+100p} {vdd})
ven en 0 pwl(0 {en_first} {t_en_off} {en_first} {t_en_off+100p} 0 {t_en_on} 0 {t_en_on+100p} {vdd})
vrecal recal 0 pwl(0 0 {t_recal} 0 {t_recal+100p} {vdd} {t_recal+10n} {vdd} {t_recal+10n+100p} 0)

* DUT: override inputs held low, read-back pins open
xvq clk_p clk_n en cal_clk rst_n recal 0 0 0 0 0 0 0 0 0 ck0 ck90 ck180 ck270 cal_done cal_err
+ cal_tap1 cal_tap0 cal_code5 cal_code4 cal_code3 cal_code2 cal_code1 cal_code0 avdd 0 dvdd 0 vicinal_quad

* loads: four flip-flop clock pins as one instance (m = 4) and 20 fF per output
.subckt ck_load ck vload
xf ck 0 0 0 vload vload q sky130_fd_sc_hd__dfxtp_1 m=4
cw ck 0 20f
.ends ck_load
xl0 ck0 vload ck_load
xl90 ck90 vload ck_load
xl180 ck180 vload ck_load
xl270 ck270 vload ck_load

* measures (vq.measure variant reads variant.txt)
.save v(clk_p) v(en) v(recal) v(rst_n) v(cal_done) v(cal_err) v(ck0) v(ck90) v(ck180) v(ck270) v(avdd)
+ v(xvq.tap4) v(xvq.tap3) v(xvq.tap2) v(xvq.tap1) v(xvq.cap5) v(xvq.cap4) v(xvq.cap3) v(xvq.cap2) v(xvq.cap1) v(xvq.cap0)

* control
.control
set num_threads=1
* ngspice cuts trtol to 1 for the whole circuit when an XSPICE device is present; this restores 7
set xtrtol=7
tran 2p $&t_stop 0 10p
set wr_singlescale
set wr_vecnames
let code_bus = (v(xvq.cap5) gt half)*32 + (v(xvq.cap4) gt half)*16 + (v(xvq.cap3) gt half)*8 + (v(xvq.cap2) gt half)*4 + (v(xvq.cap1) gt half)*2 + (v(xvq.cap0) gt half)
let tap_bus = (v(xvq.tap4) gt half)*4 + (v(xvq.tap3) gt half)*3 + (v(xvq.tap2) gt half)*2 + (v(xvq.tap1) gt half)
let event = t_event + 0 * time
wrdata variant.txt v(clk_p) v(en) v(recal) v(rst_n) v(cal_done) v(cal_err) v(ck0) v(ck90) v(ck180) v(ck270) v(avdd) tap_bus code_bus event
.endc
.end
