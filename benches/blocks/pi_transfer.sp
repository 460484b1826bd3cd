* pi and pi_quad: phase transfer, nonlinearity, duty cycle and supply current

* includes
.include ../../build/sch/pi.spice
.include ../../spice/pi_quad.spice
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice

* options
.option method=gear reltol=1e-4

* parameters (fclk on the command line; spacing_ps is swept by the control block)
.param per={1/fclk} edge=100p start=0.2n spacing_ps=70 spacing_q_ps=70
.param spacing={spacing_ps*1p} spacing_q={spacing_q_ps*1p}
.param c_node=16f c_wire=20f
.csparam per={per}
.csparam start={start}
.csparam half={vdd/2}
.csparam low={0.1*vdd}
.csparam high={0.9*vdd}

* input driver: two inverters that give 130 to 150 ps edges at tt into a pi input. c_node
* stands for the rest of the delay-line node (the next stage's input and the wire).
.subckt driver in out vdd vss
XMN1 mid in vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMP1 mid in vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=1.4 nf=1 ad=0.41 as=0.41 pd=3.38 ps=3.38
XMN2 out mid vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.84 nf=1 ad=0.24 as=0.24 pd=2.26 ps=2.26
XMP2 out mid vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=2.8 nf=1 ad=0.81 as=0.81 pd=6.18 ps=6.18
cnode out vss {c_node}
.ends driver

* sources: calibrated timing, A = T/4 - spacing, B = T/4, C = T/2 - spacing_q, N0 = T/2
vdd vdd_pi 0 {vdd}
vdrive vdd_drive 0 {vdd}
vflop vdd_flop 0 {vdd}
ven en 0 {vdd}
va sa 0 pulse(0 {vdd} {start+per/4-spacing} {edge} {edge} {per/2-edge} {per})
vab sab 0 pulse({vdd} 0 {start+per/4-spacing} {edge} {edge} {per/2-edge} {per})
vb sb 0 pulse(0 {vdd} {start+per/4} {edge} {edge} {per/2-edge} {per})
vbb sbb 0 pulse({vdd} 0 {start+per/4} {edge} {edge} {per/2-edge} {per})
vc sc 0 pulse(0 {vdd} {start+per/2-spacing_q} {edge} {edge} {per/2-edge} {per})
vcb scb 0 pulse({vdd} 0 {start+per/2-spacing_q} {edge} {edge} {per/2-edge} {per})
vn0 sn0 0 pulse(0 {vdd} {start+per/2} {edge} {edge} {per/2-edge} {per})
vp0 sp0 0 pulse({vdd} 0 {start+per/2} {edge} {edge} {per/2-edge} {per})
xda sa a vdd_drive 0 driver
xdab sab ab vdd_drive 0 driver
xdb sb b vdd_drive 0 driver
xdbb sbb bb vdd_drive 0 driver
xdc sc c vdd_drive 0 driver
xdcb scb cb vdd_drive 0 driver
xdn0 sn0 n0 vdd_drive 0 driver
xdp0 sp0 p0 vdd_drive 0 driver

* DUT
xdut a ab b bb c cb n0 p0 en ck0 ck90 ck180 ck270 vdd_pi 0 pi_quad

* loads: four flip-flop clock pins on their own supply and 20 fF of wire per output
.subckt flops4 clk vdd vss
xf1 clk vss vss vss vdd vdd q1 sky130_fd_sc_hd__dfxtp_1
xf2 clk vss vss vss vdd vdd q2 sky130_fd_sc_hd__dfxtp_1
xf3 clk vss vss vss vdd vdd q3 sky130_fd_sc_hd__dfxtp_1
xf4 clk vss vss vss vdd vdd q4 sky130_fd_sc_hd__dfxtp_1
.ends flops4
xl0 ck0 vdd_flop 0 flops4
xl90 ck90 vdd_flop 0 flops4
xl180 ck180 vdd_flop 0 flops4
xl270 ck270 vdd_flop 0 flops4
cw0 ck0 0 {c_wire}
cw90 ck90 0 {c_wire}
cw180 ck180 0 {c_wire}
cw270 ck270 0 {c_wire}

.save v(a) v(b) v(c) v(n0) v(ck0) v(ck90) v(ck180) v(ck270) i(vdd)

* measures: ck0 = PI(A, B) against the spacing, in the second period. lag is ck0 - A, whose
* slope against the spacing is 0.5 while both inputs share the node and 1 on a contention
* plateau. At 70 ps also the duty cycle of every output and the current over one period.
.control
set sweep = ( 0 10 20 30 40 50 60 70 80 90 100 110 120 130 140 150 )
set gain_max = 0
let t_stop = start + 3*per
set t_stop = "$&t_stop"
foreach s $sweep
  alterparam spacing_ps = $s
  reset
  tran 5p $t_stop
  let t0 = start + per
  meas tran ta when v(a)=$&half rise=1 td=$&t0
  meas tran tb when v(b)=$&half rise=1 td=$&t0
  meas tran to when v(ck0)=$&half rise=1 td=$&t0
  meas tran taf when v(a)=$&half fall=1 td=$&ta
  meas tran tbf when v(b)=$&half fall=1 td=$&ta
  meas tran tof when v(ck0)=$&half fall=1 td=$&to
  let d_rise = to - (ta + tb)/2
  let d_fall = tof - (taf + tbf)/2
  let lag = to - ta
  if $s = 0
    set int_rise = "$&d_rise"
    set int_fall = "$&d_fall"
  else
    let gain = (lag - $last_lag)/1e-11
    if gain > $gain_max
      set gain_max = "$&gain"
    end
  end
  set last_lag = "$&lag"
  let e_rise = (d_rise - $int_rise)*1e12
  let e_fall = (d_fall - $int_fall)*1e12
  let spacing_meas = (tb - ta)*1e12
  let lag_ps = lag*1e12
  echo "spacing_ps_s$s = $&spacing_meas"
  echo "lag_ps_s$s = $&lag_ps"
  echo "e_rise_ps_s$s = $&e_rise"
  echo "e_fall_ps_s$s = $&e_fall"
  if $s = 70
    meas tran tr_a trig v(a) val=$&low rise=1 td=$&t0 targ v(a) val=$&high rise=1 td=$&t0
    meas tran tf_a trig v(a) val=$&high fall=1 td=$&ta targ v(a) val=$&low fall=1 td=$&ta
    meas tran tr_ck0 trig v(ck0) val=$&low rise=1 td=$&t0 targ v(ck0) val=$&high rise=1 td=$&t0
    meas tran tf_ck0 trig v(ck0) val=$&high fall=1 td=$&to targ v(ck0) val=$&low fall=1 td=$&to
    meas tran t90 when v(ck90)=$&half rise=1 td=$&t0
    meas tran t90f when v(ck90)=$&half fall=1 td=$&t90
    meas tran t180 when v(ck180)=$&half rise=1 td=$&t0
    meas tran t180f when v(ck180)=$&half fall=1 td=$&t180
    meas tran t270 when v(ck270)=$&half rise=1 td=$&t0
    meas tran t270f when v(ck270)=$&half fall=1 td=$&t270
    let t1 = t0 + per
    meas tran i_pi avg i(vdd) from=$&t0 to=$&t1
    let intrinsic_rise_ps = $int_rise*1e12
    let intrinsic_fall_ps = $int_fall*1e12
    let tr_in_ps = tr_a*1e12
    let tf_in_ps = tf_a*1e12
    let tr_out_ps = tr_ck0*1e12
    let tf_out_ps = tf_ck0*1e12
    let duty_in_pct = ((taf - ta) + (tbf - tb))/2/per*100
    let duty_ck0_pct = (tof - to)/per*100
    let duty_ck90_pct = (t90f - t90)/per*100
    let duty_ck180_pct = (t180f - t180)/per*100
    let duty_ck270_pct = (t270f - t270)/per*100
    let duty_shift_pct = duty_ck0_pct - duty_in_pct
    let ck90_minus_ck0_ps = (t90 - to)*1e12
    let idd_pi_quad_ua = -i_pi*1e6
    print intrinsic_rise_ps intrinsic_fall_ps tr_in_ps tf_in_ps tr_out_ps tf_out_ps
    print duty_in_pct duty_ck0_pct duty_ck90_pct duty_ck180_pct duty_ck270_pct duty_shift_pct
    print ck90_minus_ck0_ps idd_pi_quad_ua
  end
end
echo "gain_max = $gain_max"
.endc

.end
