* pd: early and late thresholds against the skew of D on N0, tie zone and resolution

* includes
.include ../../build/sch/saff.spice
.include ../../spice/pd.spice
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice

* options
.option method=gear reltol=1e-4

* parameters (fclk on the command line): D runs at a period longer by skew_step, so the skew
* D - N0 steps from skew_start by skew_step every period
.param skew_start=-50p skew_step=1p periods=101
.param per={1/fclk} edge=100p start=0.4n c_node=16f
.csparam per={per}
.csparam start={start}
.csparam skew_start={skew_start}
.csparam skew_step={skew_step}
.csparam periods={periods}
.csparam half={vdd/2}
.csparam low={0.2*vdd}
.csparam high={0.8*vdd}
.csparam low10={0.1*vdd}
.csparam high90={0.9*vdd}

* input driver: two inverters that give about 120 ps edges at tt. c_node stands for the
* rest of the node (interpolator and delay-line inputs, wire).
.subckt driver in out vdd vss
XMN1 mid in vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMP1 mid in vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=1.4 nf=1 ad=0.41 as=0.41 pd=3.38 ps=3.38
XMN2 out mid vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.84 nf=1 ad=0.24 as=0.24 pd=2.26 ps=2.26
XMP2 out mid vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=2.8 nf=1 ad=0.81 as=0.81 pd=6.18 ps=6.18
cnode out vss {c_node}
.ends driver

* sources: en low (both flip-flops cleared) until just before the first edge
vdd vdd_pd 0 {vdd}
vdrive vdd_drive 0 {vdd}
vflop vdd_flop 0 {vdd}
ven en 0 pwl(0 0 {start-0.3n} 0 {start-0.2n} {vdd})
vn0 sn0 0 pulse(0 {vdd} {start} {edge} {edge} {per/2-edge} {per})
vp0 sp0 0 pulse({vdd} 0 {start} {edge} {edge} {per/2-edge} {per})
vd sd 0 pulse(0 {vdd} {start+skew_start} {edge} {edge} {per/2-edge} {per+skew_step})
vdb sdb 0 pulse({vdd} 0 {start+skew_start} {edge} {edge} {per/2-edge} {per+skew_step})
xdn0 sn0 n0 vdd_drive 0 driver
xdp0 sp0 p0 vdd_drive 0 driver
xdd sd d vdd_drive 0 driver
xddb sdb db vdd_drive 0 driver

* DUT
xdut d db n0 p0 en early late vdd_pd 0 pd

* loads: the synchroniser's first flip-flop and 2 fF of wire on each output
xsync_early vss early 0 0 vdd_flop vdd_flop sync_early sky130_fd_sc_hd__dfxtp_1
xsync_late vss late 0 0 vdd_flop vdd_flop sync_late sky130_fd_sc_hd__dfxtp_1
vclk_sync vss 0 0
cw_early early 0 2f
cw_late late 0 2f

.save v(d) v(n0) v(early) v(late) i(vdd)

* measures: a flip-flop's output changes once, in the period where the skew crosses its
* threshold; the threshold is the mean of the skews at the pins in that period and the one
* before. The decision time runs from the clock pin to the output in that period (within
* 0.5 ps of the threshold) and in the first period (50 ps from it). Mid-rail time is the total
* time each output spends between 20 % and 80 % of vdd.
.control
let t_stop = start + periods*per
set t_stop = "$&t_stop"
tran 5p $t_stop
let t_skip = start + per
meas tran t_early when v(early)=$&half cross=1 td=$&t_skip
meas tran t_late when v(late)=$&half cross=1 td=$&t_skip
let k_early = floor((t_early - start)/per)
let k_late = floor((t_late - start)/per)
let r1 = k_early
let r2 = k_early + 1
meas tran td1 when v(d)=$&half rise=$&r1
meas tran tn1 when v(n0)=$&half rise=$&r1
meas tran td2 when v(d)=$&half rise=$&r2
meas tran tn2 when v(n0)=$&half rise=$&r2
let early_threshold_ps = ((td1 - tn1) + (td2 - tn2))/2*1e12
let early_decision_ps = (t_early - tn2)*1e12
let r1 = k_late
let r2 = k_late + 1
meas tran td1 when v(d)=$&half rise=$&r1
meas tran tn1 when v(n0)=$&half rise=$&r1
meas tran td2 when v(d)=$&half rise=$&r2
meas tran tn2 when v(n0)=$&half rise=$&r2
let late_threshold_ps = ((td1 - tn1) + (td2 - tn2))/2*1e12
let late_decision_ps = (t_late - td2)*1e12
meas tran t_first when v(early)=$&half rise=1
meas tran tn_first when v(n0)=$&half rise=1
let early_decision_50ps_ps = (t_first - tn_first)*1e12
let tie_zone_ps = abs(early_threshold_ps - late_threshold_ps)
let detector_offset_ps = (early_threshold_ps + late_threshold_ps)/2
let mid_early = (v(early) gt low) and (v(early) lt high)
let mid_late = (v(late) gt low) and (v(late) lt high)
meas tran mid_e integ mid_early from=$&t_skip to=$&t_stop
meas tran mid_l integ mid_late from=$&t_skip to=$&t_stop
let early_midrail_ps = mid_e*1e12
let late_midrail_ps = mid_l*1e12
meas tran tr_d trig v(d) val=$&low10 rise=2 targ v(d) val=$&high90 rise=2
meas tran tf_d trig v(d) val=$&high90 fall=2 targ v(d) val=$&low10 fall=2
let tr_d_ps = tr_d*1e12
let tf_d_ps = tf_d*1e12
meas tran i_pd avg i(vdd) from=$&t_skip to=$&t_stop
let idd_pd_ua = -i_pd*1e6
print early_threshold_ps late_threshold_ps tie_zone_ps detector_offset_ps
print early_decision_ps late_decision_ps early_decision_50ps_ps early_midrail_ps late_midrail_ps
print tr_d_ps tf_d_ps idd_pd_ua
.endc

.end
