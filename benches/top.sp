* vicinal-quad top bench: calibration then eight measured periods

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

* parameters
.param period={1/fclk}
.param edge=100p
.param t_release=5n
.param t_stop={t_release + 32*5n + 10*period + 1n}
.param t_after={10*period + 1n}
.csparam t_stop={t_stop}
.csparam t_after={t_after}
.csparam half={vdd/2}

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

* calibration clock, reset and enable
vcal cal_clk 0 pulse(0 {vdd} 2.5n 100p 100p 2.4n 5n)
vrst rst_n 0 pwl(0 0 {t_release} 0 {t_release+100p} {vdd})
ven en 0 {vdd}

* DUT: recalibration and override inputs held low, read-back pins open
xvq clk_p clk_n en cal_clk rst_n 0 0 0 0 0 0 0 0 0 0 ck0 ck90 ck180 ck270 cal_done cal_err
+ cal_tap1 cal_tap0 cal_code5 cal_code4 cal_code3 cal_code2 cal_code1 cal_code0 avdd 0 dvdd 0 vicinal_quad

* loads: four flip-flop clock pins on their own supply and 20 fF per output. The four
* flip-flops are one instance with m = 4, which is cheaper to simulate; loads need no mismatch.
.subckt ck_load ck vload
xf ck 0 0 0 vload vload q sky130_fd_sc_hd__dfxtp_1 m=4
cw ck 0 20f
.ends ck_load
xl0 ck0 vload ck_load
xl90 ck90 vload ck_load
xl180 ck180 vload ck_load
xl270 ck270 vload ck_load

* measures (vq.measure reads top.txt); the mix nodes and the detector's outputs are saved for
* reading contention and the search's decisions. pi_quad comes from its flat extraction, where
* the mix net of instance xck0 is named xck0_mix.
.save v(xvq.xcore.xpi.xck0_mix) v(xvq.xcore.xpi.xck90_mix) v(xvq.xcore.xpi.xck180_mix)
+ v(xvq.xcore.xpi.xck270_mix) v(xvq.early) v(xvq.late) v(xvq.pd_en)
.save v(clk_p) v(rst_n) v(cal_done) v(cal_err) v(ck0) v(ck90) v(ck180) v(ck270) v(avdd)
+ v(xvq.xcore.a) v(xvq.xcore.b) v(xvq.xcore.c) v(xvq.xcore.d) v(xvq.xcore.n0) i(vavdd) i(vdvdd)
+ v(xvq.tap4) v(xvq.tap3) v(xvq.tap2) v(xvq.tap1) v(xvq.cap5) v(xvq.cap4) v(xvq.cap3) v(xvq.cap2) v(xvq.cap1) v(xvq.cap0)

* control
.control
set num_threads=1
* ngspice cuts trtol to 1 for the whole circuit when an XSPICE device is present; this restores 7
set xtrtol=7

* stop at lock plus two settling and eight measured periods; without a lock the run goes on to
* t_stop, the last moment at which a search of 32 clocks could still end
stop when v(cal_done) > $&half
tran 2p $&t_stop 0 10p
let t_halt = time[length(time) - 1]
if t_halt lt t_stop - t_after
  delete all
  let t_end = t_halt + t_after
  stop when time > $&t_end
  resume
end
set wr_singlescale
set wr_vecnames
let a = v(xvq.xcore.a)
let b = v(xvq.xcore.b)
let d = v(xvq.xcore.d)
let n0 = v(xvq.xcore.n0)
let isupply = i(vavdd) + i(vdvdd)
let code_bus = (v(xvq.cap5) gt half)*32 + (v(xvq.cap4) gt half)*16 + (v(xvq.cap3) gt half)*8 + (v(xvq.cap2) gt half)*4 + (v(xvq.cap1) gt half)*2 + (v(xvq.cap0) gt half)
let tap_bus = (v(xvq.tap4) gt half)*4 + (v(xvq.tap3) gt half)*3 + (v(xvq.tap2) gt half)*2 + (v(xvq.tap1) gt half)
let mix0 = v(xvq.xcore.xpi.xck0_mix)
let mix90 = v(xvq.xcore.xpi.xck90_mix)
let mix180 = v(xvq.xcore.xpi.xck180_mix)
let mix270 = v(xvq.xcore.xpi.xck270_mix)
let early = v(xvq.early)
let late = v(xvq.late)
let pd_en = v(xvq.pd_en)
wrdata top.txt v(clk_p) v(rst_n) v(cal_done) v(cal_err) v(ck0) v(ck90) v(ck180) v(ck270) v(avdd) a b v(xvq.xcore.c) d n0 isupply mix0 mix90 mix180 mix270 early late pd_en code_bus tap_bus
let last = length(v(ck0)) - 1
let code = code_bus[last]
let tap = tap_bus[last]
echo "lock_code = $&code"
echo "lock_tap = $&tap"
shell sh $ROOT/tools/cpu_seconds.sh
.endc
.end
