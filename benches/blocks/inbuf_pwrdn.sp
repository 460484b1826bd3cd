* inbuf and dly_fine in power-down: supply current with the clock stopped high, then low

* includes
.include ../../build/sch/keeper.spice
.include ../../build/sch/dly_stage.spice
.include ../../build/sch/inbuf.spice
.include ../../build/sch/dly_fine.spice

* options
.option method=gear reltol=1e-4

* parameters
.param edge=100p stop=20n
.param c_pi=4f c_pd=3f c_wire_in=10f c_wire_b=3f
.csparam stop={stop}

* sources: en low, clock stopped high (inp high, inn low), then stopped low
vdd vdd 0 {vdd}
vbuf vdd_buf 0 {vdd}
vfine vdd_fine 0 {vdd}
ven en 0 0
vclkp clkp 0 pwl(0 {vdd} {stop} {vdd} {stop+edge} 0)
vclkn clkn 0 pwl(0 0 {stop} 0 {stop+edge} {vdd})
rsp clkp inp 200
rsn clkn inn 200
cpinp inp 0 30f
cpinn inn 0 30f

* DUT: the input buffer and a fine delay fed by a copy of it
Xbuf inp inn en p0 n0 vdd_buf 0 inbuf
Xcopy inp inn en a ab vdd 0 inbuf
Xfine a ab en bb b vdd_fine 0 dly_fine

* loads as in the active bench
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

.save v(p0) v(n0) v(b) v(bb) i(vbuf) i(vfine)
.tran 10p {2*stop}

* measures: average current over the last half of each stopped interval
.control
run
let from_high = stop/2
let from_low = stop + stop/2
let to_low = 2*stop
meas tran i_buf_high avg i(vbuf) from=$&from_high to=$&stop
meas tran i_fine_high avg i(vfine) from=$&from_high to=$&stop
meas tran i_buf_low avg i(vbuf) from=$&from_low to=$&to_low
meas tran i_fine_low avg i(vfine) from=$&from_low to=$&to_low
meas tran p0_low find v(p0) at=$&to_low
meas tran n0_low find v(n0) at=$&to_low
meas tran b_low find v(b) at=$&to_low
let ipd_inbuf_high_na = -i_buf_high*1e9
let ipd_fine_high_na = -i_fine_high*1e9
let ipd_inbuf_low_na = -i_buf_low*1e9
let ipd_fine_low_na = -i_fine_low*1e9
let ipd_high_na = ipd_inbuf_high_na + ipd_fine_high_na
let ipd_low_na = ipd_inbuf_low_na + ipd_fine_low_na
let ipd_na = max(ipd_high_na, ipd_low_na)
print ipd_inbuf_high_na ipd_fine_high_na ipd_inbuf_low_na ipd_fine_low_na
print ipd_high_na ipd_low_na ipd_na
.endc

.end
