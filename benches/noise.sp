* vicinal-quad phase-noise floor: an estimate from .noise (ngspice has no periodic noise analysis)
*
* Each stage of the longer (Q) path is biased at its trip point in a noise copy, and the slew
* rates come from the running circuit. vq.noise makes two estimates from these figures: the
* output noise integrated over the whole band, and the noise current of the devices that drive
* each node integrated over that node's transition only (the spectra written below). The keepers
* are disabled in the noise copies (a keeper biased at its own trip point is bistable), so the
* keepers' own noise is left out.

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
* KLU for the transient and the operating points; .noise needs Sparse, set before it below
.options klu

* parameters
.param period={1/fclk} edge=100p
* the measured edges all fall in the fifth period
.param t_stop={6*period}
.csparam t_stop={t_stop}
.csparam fclk={fclk}
.csparam low={0.4*vdd}
.csparam high={0.6*vdd}
.csparam half={0.5*vdd}
* the interpolator's sweep from 0.4 to 0.6 of the supply (its trip lies at 0.46 to 0.53 over the
* corners), on the 5 mV grid from 0.3 V
.csparam sweep_low={0.3 + 5m*floor((0.4*vdd - 0.3)/5m)}
.csparam sweep_high={0.3 + 5m*ceil((0.6*vdd - 0.3)/5m)}

* running circuit for the slew rates: code held at tap 3, code 2 (the typical lock at 0.8 GHz)
vavdd avdd 0 {vdd}
vdvdd dvdd 0 {vdd}
vload vload 0 {vdd}
ven en 0 {vdd}
vpd pd_en 0 0
vt4 tap4 0 0
vt3 tap3 0 {vdd}
vt2 tap2 0 0
vt1 tap1 0 0
vc5 cap5 0 0
vc4 cap4 0 0
vc3 cap3 0 0
vc2 cap2 0 0
vc1 cap1 0 {vdd}
vc0 cap0 0 0
vclkp clk_p_src 0 pwl(0 0 {edge} {vdd} {period/2} {vdd} {period/2+edge} 0 {period} 0) r=0
vclkn clk_n_src 0 pwl(0 {vdd} {edge} 0 {period/2} 0 {period/2+edge} {vdd} {period} {vdd}) r=0
rclkp clk_p_src clk_p 200
rclkn clk_n_src clk_n 200
cclkp clk_p 0 30f
cclkn clk_n 0 30f
xcore clk_p clk_n en pd_en tap4 tap3 tap2 tap1 cap5 cap4 cap3 cap2 cap1 cap0
+ ck0 ck90 ck180 ck270 early late ref_div avdd 0 dvdd 0 quad_core
.subckt ck_load ck vload
xf1 ck 0 0 0 vload vload q1 sky130_fd_sc_hd__dfxtp_1
xf2 ck 0 0 0 vload vload q2 sky130_fd_sc_hd__dfxtp_1
xf3 ck 0 0 0 vload vload q3 sky130_fd_sc_hd__dfxtp_1
xf4 ck 0 0 0 vload vload q4 sky130_fd_sc_hd__dfxtp_1
cw ck 0 20f
.ends ck_load
xl0 ck0 vload ck_load
xl90 ck90 vload ck_load
xl180 ck180 vload ck_load
xl270 ck270 vload ck_load

* noise copies, each input at its trip point and each output with its next stage; the trip
* points come from self-biased copies (input tied to output) at the operating point
vnin_fine nin_fine 0 dc 0.9 ac 1
xn_fine nin_fine nin_fine 0 nout_fine nout_fine_b avdd 0 dly_fine
xn_fine_load nout_fine nl_fine cap5 cap4 cap3 cap2 cap1 cap0 avdd avdd 0 dly_stage
xt_fine trip_fine trip_fine_b 0 trip_fine trip_fine_b avdd 0 dly_fine
vnin_stage nin_stage 0 dc 0.9 ac 1
xn_stage nin_stage nout_stage cap5 cap4 cap3 cap2 cap1 cap0 avdd avdd 0 dly_stage
xn_stage_load nout_stage nl_stage cap5 cap4 cap3 cap2 cap1 cap0 avdd avdd 0 dly_stage
xt_stage trip_stage trip_stage cap5 cap4 cap3 cap2 cap1 cap0 avdd avdd 0 dly_stage
vnin_tap nin_tap 0 dc 0.9 ac 1
xn_tap nin_tap 0 0 0 0 0 0 avdd nout_tap avdd 0 tap_mux
xn_tap_load nout_tap nout_tap avdd nl_tap nl_tap_b avdd 0 dly_fine
xt_tap trip_tap 0 0 0 0 0 0 avdd trip_tap avdd 0 tap_mux
* the interpolator does not invert: its trip point is found by a short sweep of its own copy
vnin_pi nin_pi 0 dc 0.9 ac 1
xn_pi nin_pi nin_pi avdd nout_pi avdd 0 pi
xl_pi nout_pi vload ck_load

* control
.control
set num_threads=1
tran 2p $&t_stop 0 10p
* slew rates at mid-supply, rising edge after the first periods (V/s)
let t_first = 4 * (1 / fclk)
meas tran lo_p0 when v(xcore.p0)=$&low rise=1 from=$&t_first
meas tran hi_p0 when v(xcore.p0)=$&high rise=1 from=$&t_first
meas tran lo_s1 when v(xcore.xdt1.p1)=$&low fall=1 from=$&t_first
meas tran hi_s1 when v(xcore.xdt1.p1)=$&high fall=1 from=$&t_first
meas tran lo_s2 when v(xcore.xdt1.p2)=$&low rise=1 from=$&t_first
meas tran hi_s2 when v(xcore.xdt1.p2)=$&high rise=1 from=$&t_first
meas tran lo_s3 when v(xcore.xdt1.p3)=$&low fall=1 from=$&t_first
meas tran hi_s3 when v(xcore.xdt1.p3)=$&high fall=1 from=$&t_first
meas tran lo_a when v(xcore.a)=$&low rise=1 from=$&t_first
meas tran hi_a when v(xcore.a)=$&high rise=1 from=$&t_first
meas tran lo_b when v(xcore.b)=$&low rise=1 from=$&t_first
meas tran hi_b when v(xcore.b)=$&high rise=1 from=$&t_first
meas tran lo_ck when v(ck90)=$&low rise=1 from=$&t_first
meas tran hi_ck when v(ck90)=$&high rise=1 from=$&t_first
* pi_quad comes from its flat extraction, where the mix net of instance xck90 is xck90_mix
meas tran hi_mix when v(xcore.xpi.xck90_mix)=$&high fall=1 from=$&t_first
meas tran lo_mix when v(xcore.xpi.xck90_mix)=$&low fall=1 from=$&hi_mix
let sr_fine = (high - low) / abs(hi_p0 - lo_p0)
let sr_stage = (high - low) / (abs(hi_s1 - lo_s1) + abs(hi_s2 - lo_s2) + abs(hi_s3 - lo_s3)) * 3
let sr_tap = (high - low) / abs(hi_a - lo_a)
let sr_df = (high - low) / abs(hi_b - lo_b)
let sr_pi = (high - low) / abs(hi_ck - lo_ck)
let sr_mix = (high - low) / abs(lo_mix - hi_mix)
echo "sr_fine = $&sr_fine"
echo "sr_stage = $&sr_stage"
echo "sr_tap = $&sr_tap"
echo "sr_df = $&sr_df"
echo "sr_pi = $&sr_pi"
echo "sr_mix = $&sr_mix"
echo "half_v = $&half"

* trip points
op
set trip_fine = "$&v(trip_fine)"
set trip_stage = "$&v(trip_stage)"
set trip_tap = "$&v(trip_tap)"
dc vnin_pi $&sweep_low $&sweep_high 5m
* a failed meas keeps its old value, and a vector cleared before the sweep sits in another plot
let trip_pi_dc = -1
meas dc trip_pi_dc when v(nout_pi)=$&half
if trip_pi_dc lt 0
  echo "noise: no trip point of the interpolator inside the sweep"
  quit 1
end
set trip_pi = "$&trip_pi_dc"
echo "trip_fine_v = $trip_fine"
echo "trip_stage_v = $trip_stage"
echo "trip_tap_v = $trip_tap"
echo "trip_pi_v = $trip_pi"

* integrated output noise at each trip point (V rms), then the figures for vq.noise
option sparse
alter vnin_fine dc = $trip_fine
noise v(nout_fine) vnin_fine dec 10 1e6 1e11 1
echo "vn_fine = $&onoise_total"
alter vnin_stage dc = $trip_stage
noise v(nout_stage) vnin_stage dec 10 1e6 1e11 1
echo "vn_stage = $&onoise_total"
alter vnin_tap dc = $trip_tap
noise v(nout_tap) vnin_tap dec 10 1e6 1e11 1
echo "vn_tap = $&onoise_total"
alter vnin_pi dc = $trip_pi
noise v(nout_pi) vnin_pi dec 10 1e6 1e11 1
echo "vn_pi = $&onoise_total"
noise v(xn_pi.mix) vnin_pi dec 10 1e6 1e11 1

* spectra of the devices that drive each node, for the transition estimate (V/sqrt(Hz) each):
* the output inverters alone at the tap and interpolator outputs, the branches at the mix node
set wr_singlescale
set wr_vecnames
setplot noise1
wrdata spectrum_fine.txt onoise.m.xn_fine.xmpp.msky130_fd_pr__pfet_01v8 onoise.m.xn_fine.xmnp.msky130_fd_pr__nfet_01v8_lvt
setplot noise3
wrdata spectrum_stage.txt onoise.m.xn_stage.xmp1.msky130_fd_pr__pfet_01v8 onoise.m.xn_stage.xmn1.msky130_fd_pr__nfet_01v8_lvt onoise.m.xn_stage.xmp2.msky130_fd_pr__pfet_01v8 onoise.m.xn_stage.xmn2.msky130_fd_pr__nfet_01v8_lvt onoise.m.xn_stage.xms0.msky130_fd_pr__nfet_01v8 onoise.m.xn_stage.xms1.msky130_fd_pr__nfet_01v8 onoise.m.xn_stage.xms2.msky130_fd_pr__nfet_01v8 onoise.m.xn_stage.xms3.msky130_fd_pr__nfet_01v8 onoise.m.xn_stage.xms4.msky130_fd_pr__nfet_01v8 onoise.m.xn_stage.xms5.msky130_fd_pr__nfet_01v8
setplot noise5
wrdata spectrum_tap.txt onoise.m.xn_tap.xmpo1.msky130_fd_pr__pfet_01v8 onoise.m.xn_tap.xmno1.msky130_fd_pr__nfet_01v8_lvt onoise.m.xn_tap.xmpo2.msky130_fd_pr__pfet_01v8 onoise.m.xn_tap.xmno2.msky130_fd_pr__nfet_01v8_lvt
setplot noise7
wrdata spectrum_pi.txt onoise.m.xn_pi.xmpo.msky130_fd_pr__pfet_01v8 onoise.m.xn_pi.xmno.msky130_fd_pr__nfet_01v8
setplot noise9
wrdata spectrum_mix.txt onoise.m.xn_pi.xmpa2.msky130_fd_pr__pfet_01v8 onoise.m.xn_pi.xmna2.msky130_fd_pr__nfet_01v8 onoise.m.xn_pi.xmpb2.msky130_fd_pr__pfet_01v8 onoise.m.xn_pi.xmnb2.msky130_fd_pr__nfet_01v8 onoise.m.xn_pi.xmpa1.msky130_fd_pr__pfet_01v8 onoise.m.xn_pi.xmna1.msky130_fd_pr__nfet_01v8 onoise.m.xn_pi.xmpb1.msky130_fd_pr__pfet_01v8 onoise.m.xn_pi.xmnb1.msky130_fd_pr__nfet_01v8
echo "noise_fclk = $&fclk"
shell sh $ROOT/tools/cpu_seconds.sh
.endc
.end
