* inbuf and dly_fine: rail skew, edge rates, fine delay, duty cycle and supply current

* includes
.include ../../build/sch/keeper.spice
.include ../../build/sch/dly_stage.spice
.include ../../build/sch/inbuf.spice
.include ../../build/sch/dly_fine.spice

* options
.option method=gear reltol=1e-4

* parameters (fclk is given on the command line)
.param per={1/fclk} edge=100p start=0.2n
.param c_pi=4f c_pd=3f c_wire_in=10f c_wire_b=3f
.csparam per={per}
.csparam start={start}
.csparam half={vdd/2}
.csparam low={0.1*vdd}
.csparam high={0.9*vdd}

* sources: differential clock through the top bench's source impedance
vdd vdd 0 {vdd}
vbuf vdd_buf 0 {vdd}
vfine vdd_fine 0 {vdd}
ven en 0 {vdd}
vclkp clkp 0 pulse(0 {vdd} {start} {edge} {edge} {per/2-edge} {per})
vclkn clkn 0 pulse({vdd} 0 {start} {edge} {edge} {per/2-edge} {per})
rsp clkp inp 200
rsn clkn inn 200
cpinp inp 0 30f
cpinn inn 0 30f

* DUT: the input buffer (P0, N0)
Xbuf inp inn en p0 n0 vdd_buf 0 inbuf

* DUT: fine delay DF1 (A to B), fed by a copy of the input buffer
Xcopy inp inn en a ab vdd 0 inbuf
Xfine a ab en bb b vdd_fine 0 dly_fine

* loads: a dly_stage input (code 0), interpolator and detector inputs, wire
Xdt1p p0 dt1p 0 0 0 0 0 0 vdd vdd 0 dly_stage
Xdt1n n0 dt1n 0 0 0 0 0 0 vdd vdd 0 dly_stage
cp0 p0 0 {c_pi+c_pd+c_wire_in}
cn0 n0 0 {c_pi+c_pd+c_wire_in}
ca a 0 {c_pi+c_wire_b}
cab ab 0 {c_pi+c_wire_b}
Xdt2p b dt2p 0 0 0 0 0 0 vdd vdd 0 dly_stage
Xdt2n bb dt2n 0 0 0 0 0 0 vdd vdd 0 dly_stage
cb b 0 {2*c_pi+c_pd+c_wire_b}
cbb bb 0 {2*c_pi+c_pd+c_wire_b}

.save v(p0) v(n0) v(a) v(b) i(vbuf) i(vfine)
.tran 1p {start+8*per}

* measures (fifth period, after settling; current over four whole periods)
.control
run
meas tran t_p0 when v(p0)=$&half rise=5
meas tran t_p0_fall when v(p0)=$&half fall=5
meas tran t_n0 when v(n0)=$&half rise=5
meas tran t_a when v(a)=$&half rise=5
meas tran t_b when v(b)=$&half rise=5
meas tran tr_n0 trig v(n0) val=$&low rise=5 targ v(n0) val=$&high rise=5
meas tran tf_n0 trig v(n0) val=$&high fall=5 targ v(n0) val=$&low fall=5
meas tran tr_b trig v(b) val=$&low rise=5 targ v(b) val=$&high rise=5
meas tran tf_b trig v(b) val=$&high fall=5 targ v(b) val=$&low fall=5
let t_from = start + 3*per
let t_to = start + 7*per
meas tran i_buf avg i(vbuf) from=$&t_from to=$&t_to
meas tran i_fine avg i(vfine) from=$&t_from to=$&t_to
let rail_skew_ps = (t_n0 - t_p0 - per/2)*1e12
let tr_n0_ps = tr_n0*1e12
let tf_n0_ps = tf_n0*1e12
let tr_b_ps = tr_b*1e12
let tf_b_ps = tf_b*1e12
let dt_ps = (t_b - t_a)*1e12
let duty_p0_pct = (t_p0_fall - t_p0)/per*100
let idd_inbuf_ua = -i_buf*1e6
let idd_fine_ua = -i_fine*1e6
let idd_ua = idd_inbuf_ua + idd_fine_ua
print rail_skew_ps tr_n0_ps tf_n0_ps tr_b_ps tf_b_ps dt_ps duty_p0_pct
print idd_inbuf_ua idd_fine_ua idd_ua
.endc

.end
