* pi_quad alone at the calibrated timing: I/Q phase error of the drawn core

* includes (signoff supplies pi_quad, extracted from its layout)
.include ../build/sch/dly_fine.spice
.include ../build/sch/keeper.spice
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice

* options
.option method=gear
.options klu

* parameters (fclk from the row)
.param per={1/fclk} edge=100p start=0.2n
.param c_wire_in=4f c_next=10f c_wire_out=20f
.param t_stop={start + 6*per}
.csparam per={per}
.csparam t_stop={t_stop}
.csparam t_meas={start + 3*per}
.csparam half={vdd/2}

* driver: two inverters, as the delay line's tap output drives A and C
.subckt driver in out vdd vss
XMN1 mid in vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMP1 mid in vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=1.4 nf=1 ad=0.41 as=0.41 pd=3.38 ps=3.38
XMN2 out mid vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.84 nf=1 ad=0.24 as=0.24 pd=2.26 ps=2.26
XMP2 out mid vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=2.8 nf=1 ad=0.81 as=0.81 pd=6.18 ps=6.18
.ends driver

* sources: the (c, cb) pair starts exactly a quarter period after (a, ab). Each pair feeds a
* copy of dly_fine, so b rises Dt after a as DF1 sets it, and n0 rises Dt after c as the
* calibrated replica (D = N0) sets it. The ideal ck90 - ck0 is then T/4 at every corner.
vdd vdd_pi 0 {vdd}
vdrive vdd_drive 0 {vdd}
vflop vdd_flop 0 {vdd}
ven en 0 {vdd}
va sa 0 pulse(0 {vdd} {start} {edge} {edge} {per/2-edge} {per})
vab sab 0 pulse({vdd} 0 {start} {edge} {edge} {per/2-edge} {per})
vc sc 0 pulse(0 {vdd} {start+per/4} {edge} {edge} {per/2-edge} {per})
vcb scb 0 pulse({vdd} 0 {start+per/4} {edge} {edge} {per/2-edge} {per})
xda sa a vdd_drive 0 driver
xdab sab ab vdd_drive 0 driver
xdc sc c vdd_drive 0 driver
xdcb scb cb vdd_drive 0 driver
xfine_i a ab en bb b vdd_drive 0 dly_fine
xfine_q c cb en p0 n0 vdd_drive 0 dly_fine

* wire on the driven nodes, and the next stage's input on the fine delay's outputs
ca a 0 {c_wire_in}
cab ab 0 {c_wire_in}
cc c 0 {c_wire_in}
ccb cb 0 {c_wire_in}
cb b 0 {c_next}
cbb bb 0 {c_next}
cn0 n0 0 {c_next}
cp0 p0 0 {c_next}

* DUT
xdut a ab b bb c cb n0 p0 en ck0 ck90 ck180 ck270 vdd_pi 0 pi_quad

* loads: four flip-flop clock pins (one instance, m = 4) on their own supply and 20 fF each
.subckt ck_load ck vdd
xf ck 0 0 0 vdd vdd q sky130_fd_sc_hd__dfxtp_1 m=4
cw ck 0 {c_wire_out}
.ends ck_load
xl0 ck0 vdd_flop ck_load
xl90 ck90 vdd_flop ck_load
xl180 ck180 vdd_flop ck_load
xl270 ck270 vdd_flop ck_load

.save v(a) v(b) v(c) v(n0) v(ck0) v(ck90)

* measures: two periods after three of settling; the worst of the two is the figure
.control
set num_threads=1
tran 2p $&t_stop 0 5p
meas tran t0_1 when v(ck0)=$&half rise=1 td=$&t_meas
meas tran t0_2 when v(ck0)=$&half rise=2 td=$&t_meas
meas tran t90_1 when v(ck90)=$&half rise=1 td=$&t0_1
meas tran t90_2 when v(ck90)=$&half rise=1 td=$&t0_2
meas tran f0 when v(ck0)=$&half fall=1 td=$&t0_1
meas tran f90 when v(ck90)=$&half fall=1 td=$&t90_1
meas tran t90_3 when v(ck90)=$&half rise=2 td=$&t0_1
meas tran ta when v(a)=$&half rise=1 td=$&t_meas
meas tran tb when v(b)=$&half rise=1 td=$&ta
meas tran tc when v(c)=$&half rise=1 td=$&t_meas
meas tran tn0 when v(n0)=$&half rise=1 td=$&tc
let err_1 = abs(t90_1 - t0_1 - per/4)/per*360
let err_2 = abs(t90_2 - t0_2 - per/4)/per*360
let phase_err_deg = err_1
if err_2 gt err_1
  let phase_err_deg = err_2
end
let duty_ck0_pct = (f0 - t0_1)/(t0_2 - t0_1)*100
let duty_ck90_pct = (f90 - t90_1)/(t90_3 - t90_1)*100
let dt_i_ps = (tb - ta)*1e12
let dt_q_ps = (tn0 - tc)*1e12
let ck90_minus_ck0_ps = (t90_1 - t0_1)*1e12
print phase_err_deg duty_ck0_pct duty_ck90_pct dt_i_ps dt_q_ps ck90_minus_ck0_ps
shell sh $ROOT/tools/cpu_seconds.sh
.endc

.end
