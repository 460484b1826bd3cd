dly_tune tap and code sweep on the replica chain
* includes
.include ../../build/sch/keeper.spice
.include ../../build/sch/inbuf.spice
.include ../../build/sch/dly_stage.spice
.include ../../build/sch/tap_inv.spice
.include ../../build/sch/dly_fine.spice
.include ../../build/sch/pi.spice
.include ../../spice/dly_tune.spice

* options
.options method=gear

* parameters
* fclk (Hz) and codes (1: every code, 0: codes 0, 5, 6, 7, 31, 32, 63) come from the command line.
.param per={1/fclk} settle=3n edge=100p
.param c_pd=3f c_flops=30f
.csparam supply={vdd}
.csparam period={per}
.csparam start={settle}
.csparam full={codes}

* sources
vdd vdd 0 {vdd}
vdut vdut 0 {vdd}
ven en 0 {vdd}
vtap1 tap1 0 0
vtap2 tap2 0 0
vtap3 tap3 0 0
vcap5 cap5 0 0
vcap4 cap4 0 0
vcap3 cap3 0 0
vcap2 cap2 0 0
vcap1 cap1 0 0
vcap0 cap0 0 0

* clock: low while settling, three periods, then held high; 200 ohm and 30 fF at each pin
vclkp clkp 0 pwl(0 0 {settle} 0 {settle+edge} {vdd}
+ {settle+per/2} {vdd} {settle+per/2+edge} 0 {settle+per} 0 {settle+per+edge} {vdd}
+ {settle+1.5*per} {vdd} {settle+1.5*per+edge} 0 {settle+2*per} 0 {settle+2*per+edge} {vdd}
+ {settle+2.5*per} {vdd} {settle+2.5*per+edge} 0 {settle+3*per} 0 {settle+3*per+edge} {vdd})
vclkn clkn 0 pwl(0 {vdd} {settle} {vdd} {settle+edge} 0
+ {settle+per/2} 0 {settle+per/2+edge} {vdd} {settle+per} {vdd} {settle+per+edge} 0
+ {settle+1.5*per} 0 {settle+1.5*per+edge} {vdd} {settle+2*per} {vdd} {settle+2*per+edge} 0
+ {settle+2.5*per} 0 {settle+2.5*per+edge} {vdd} {settle+3*per} {vdd} {settle+3*per+edge} 0)
rsp clkp pinp 200
rsn clkn pinn 200
cpinp pinp 0 30f
cpinn pinn 0 30f
xinbuf pinp pinn en p0 n0 vdd 0 inbuf

* DUT: DT1 and DT2 on their own supply, with the fine delays between them as in the core
xdt1 p0 n0 en a ab tap3 tap2 tap1 cap5 cap4 cap3 cap2 cap1 cap0 vdut 0 dly_tune
xdf1 a ab en bb b vdd 0 dly_fine
xdt2 b bb en c cb tap3 tap2 tap1 cap5 cap4 cap3 cap2 cap1 cap0 vdut 0 dly_tune
xdf2 c cb en db d vdd 0 dly_fine

* loads: the four interpolators, each output with its flop clock pins as a capacitor
xck0 a b en ck0 vdd 0 pi
xck180 ab bb en ck180 vdd 0 pi
xck90 c n0 en ck90 vdd 0 pi
xck270 cb p0 en ck270 vdd 0 pi
cck0 ck0 0 {c_flops}
cck180 ck180 0 {c_flops}
cck90 ck90 0 {c_flops}
cck270 ck270 0 {c_flops}

* detector inputs and their dummies (the detector is an estimate)
cpd_n0 n0 0 {c_pd}
cpd_p0 p0 0 {c_pd}
cpd_b b 0 {c_pd}
cpd_bb bb 0 {c_pd}
cpd_d d 0 {c_pd}
cpd_db db 0 {c_pd}

* D carries copies of DT2's and the interpolators' inputs
xstage_dummy_p d stage_dummy_p 0 0 0 0 0 0 vdd 0 dly_stage
xstage_dummy_n db stage_dummy_n 0 0 0 0 0 0 vdd 0 dly_stage
xpi_dummy_p 0 d 0 pi_dummy_p vdd 0 pi
xpi_dummy_n 0 db 0 pi_dummy_n vdd 0 pi

* wire
cw_p0 p0 0 6f
cw_n0 n0 0 6f
cw_a a 0 4f
cw_ab ab 0 4f
cw_b b 0 4f
cw_bb bb 0 4f
cw_c c 0 4f
cw_cb cb 0 4f
cw_d d 0 3f
cw_db db 0 3f

* measures
* Per point, on the third rising clock edge: R = D - P0, the replica that the detector compares
* with T/2. It passes DT1 on a rising and DT2 on a falling edge. DT1's rise (A) and fall (A')
* are printed against P0. Dt is DF1's own delay (A' falling to B rising); the spacing B - A at
* ck0 adds DT1's fall minus rise.
* Polarity: both elements' outputs settled before the first edge and after the last one.
* Current: DT1 and DT2 together over two periods.
.save v(p0) v(a) v(ab) v(b) v(c) v(cb) v(d) i(vdut)

* control
.control
if full
  let codelist = vector(64)
else
  compose codelist values 0 5 6 7 31 32 63
end
let ncodes = length(codelist)
let points = 3 * ncodes
let replica = vector(points) * 0 - 1
let fine = vector(points) * 0 - 1
let spacing = vector(points) * 0 - 1
let polarity = vector(points) * 0
let idd = vector(points) * 0
let half = supply / 2
let tstop = start + 5 * period
let tlow = start - 100p
let thigh = tstop - 10p
let tfrom = start + period
let tto = start + 3 * period

* sweep
let tap = 1
while tap le 3
  let point = 0
  while point lt ncodes
    let code = codelist[point]
    alter vtap1 dc = (tap eq 1) * supply
    alter vtap2 dc = (tap eq 2) * supply
    alter vtap3 dc = (tap eq 3) * supply
    alter vcap5 dc = (floor(code / 32) % 2) * supply
    alter vcap4 dc = (floor(code / 16) % 2) * supply
    alter vcap3 dc = (floor(code / 8) % 2) * supply
    alter vcap2 dc = (floor(code / 4) % 2) * supply
    alter vcap1 dc = (floor(code / 2) % 2) * supply
    alter vcap0 dc = (code % 2) * supply
    tran 5p $&tstop
    let index = (tap - 1) * ncodes + point
    let tp0 = -1
    let ta = -1
    let tab = -1
    let tb = -1
    let td = -1
    meas tran tp0 when v(p0) = half rise=3 > /dev/null
    meas tran ta when v(a) = half rise=3 > /dev/null
    meas tran tab when v(ab) = half fall=3 > /dev/null
    meas tran tb when v(b) = half rise=3 > /dev/null
    meas tran td when v(d) = half rise=3 > /dev/null
    meas tran low_a find v(a) at=$&tlow > /dev/null
    meas tran low_ab find v(ab) at=$&tlow > /dev/null
    meas tran low_c find v(c) at=$&tlow > /dev/null
    meas tran low_cb find v(cb) at=$&tlow > /dev/null
    meas tran high_a find v(a) at=$&thigh > /dev/null
    meas tran high_ab find v(ab) at=$&thigh > /dev/null
    meas tran high_c find v(c) at=$&thigh > /dev/null
    meas tran high_cb find v(cb) at=$&thigh > /dev/null
    meas tran iavg avg i(vdut) from=$&tfrom to=$&tto > /dev/null
    let rising = (ta - tp0) * 1e12
    let falling = (tab - tp0) * 1e12
    let ok = (tp0 gt 0) * (ta gt 0) * (tab gt 0) * (tb gt 0) * (td gt 0)
    let replica[index] = ok * (td - tp0) * 1e12 + (1 - ok) * -1
    let fine[index] = ok * (tb - tab) * 1e12 + (1 - ok) * -1
    let spacing[index] = ok * (tb - ta) * 1e12 + (1 - ok) * -1
    let settled = (low_a lt half) * (low_ab gt half) * (low_c lt half) * (low_cb gt half)
    let settled = settled * (high_a gt half) * (high_ab lt half) * (high_c gt half) * (high_cb lt half)
    let inside = ok * (rising gt 0) * (falling gt 0) * (rising lt 1e12 * period) * (falling lt 1e12 * period)
    let polarity[index] = settled * inside
    let idd[index] = -iavg * 1e3
    set tp = "$&tap"
    set cd = "$&code"
    let r = replica[index]
    let dt = fine[index]
    let sp = spacing[index]
    let p = polarity[index]
    let ma = idd[index]
    echo point tap {$tp} code {$cd} rise_ps $&rising fall_ps $&falling dt_ps $&dt spacing_ps $&sp replica_ps $&r polarity $&p idd_pair_ma $&ma
    destroy all
    let point = point + 1
  end
  let tap = tap + 1
end

* rules
* A failed measure leaves its point at -1 ps. That, or a delay beyond one period (edges no longer
* paired), counts as a polarity error.
let last = ncodes - 1
let r10 = replica[0]
let r20 = replica[ncodes]
let r30 = replica[2 * ncodes]
let r163 = replica[last]
let r263 = replica[ncodes + last]
let r363 = replica[2 * ncodes + last]
echo "r_tap1_code0_ps = $&r10"
echo "r_tap2_code0_ps = $&r20"
echo "r_tap3_code0_ps = $&r30"
echo "r_tap1_code63_ps = $&r163"
echo "r_tap2_code63_ps = $&r263"
echo "r_tap3_code63_ps = $&r363"
let polarity_errors = points - mean(polarity) * points
echo "polarity_errors = $&polarity_errors"
let dt_min = vecmin(fine)
let dt_max = vecmax(fine)
echo "dt_min_ps = $&dt_min"
echo "dt_max_ps = $&dt_max"
let spacing_min = vecmin(spacing)
let spacing_max = vecmax(spacing)
echo "spacing_min_ps = $&spacing_min"
echo "spacing_max_ps = $&spacing_max"

let step_max = 0
let step_min = 1e6
let tapstep = vector(3) * 0
let tap = 0
while tap lt 3
  let point = 0
  while point lt last
    let index = tap * ncodes + point
    if codelist[point + 1] - codelist[point] eq 1
      let step = replica[index + 1] - replica[index]
      let step_max = step_max + (step gt step_max) * (step - step_max)
      let step_min = step_min + (step lt step_min) * (step - step_min)
      let tapstep[tap] = tapstep[tap] + (step gt tapstep[tap]) * (step - tapstep[tap])
    end
    let point = point + 1
  end
  let tap = tap + 1
end
echo "step_max_ps = $&step_max"
echo "step_min_ps = $&step_min"
let step_margin = dt_min / 2 - step_max
echo "step_margin_ps = $&step_margin"

let span1 = 3 * r10 - r163
let span2 = 3 * r20 - r263
let span3 = 3 * r30 - r363
let span_margin = span1 + (span2 lt span1) * (span2 - span1)
let span_margin = span_margin + (span3 lt span_margin) * (span3 - span_margin)
echo "span_margin_ps = $&span_margin"
let overlap1 = (r163 - r20) / tapstep[0]
let overlap2 = (r263 - r30) / tapstep[1]
let overlap_steps = overlap1 + (overlap2 lt overlap1) * (overlap2 - overlap1)
echo "overlap_steps = $&overlap_steps"

* at this corner: shortest delay at 0.8 GHz, longest at 0.5 GHz, tap 3 test below one period
let reach_short_margin = 625 - r10
let reach_long_margin = r363 - 1000
let alias_margin = 1250 - r30
echo "reach_short_margin_ps = $&reach_short_margin"
echo "reach_long_margin_ps = $&reach_long_margin"
echo "alias_margin_ps = $&alias_margin"

* DT1 and DT2 current on tap 3 at codes 6 and 31
let lock6 = idd[2 * ncodes + 6 * full + 2 * (1 - full)]
let lock31 = idd[2 * ncodes + 31 * full + 4 * (1 - full)]
echo "idd_pair_tap3_code6_ma = $&lock6"
echo "idd_pair_tap3_code31_ma = $&lock31"
.endc
.end
