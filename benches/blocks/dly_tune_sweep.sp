dly_tune tap and code sweep on the replica chain
* includes
.include ../../build/sch/keeper.spice
.include ../../build/sch/inbuf.spice
.include ../../build/sch/dly_stage.spice
.include ../../build/sch/tap_mux.spice
.include ../../build/sch/dly_fine.spice
.include ../../build/sch/pi.spice
.include ../../spice/dly_tune.spice

* options
.options method=gear

* parameters
* fclk (Hz) and codes (1: every code, 0: code 0, 63 and both sides of every carry and of 55 to 56)
* come from the command line.
.param per={1/fclk} settle=1n edge=100p
.param c_pd=3f c_flops=30f
.csparam supply={vdd}
.csparam period={per}
.csparam start={settle}
.csparam full={codes}

* sources
vdd vdd 0 {vdd}
vdut vdut 0 {vdd}
ven en 0 {vdd}
vtap4 tap4 0 0
vtap3 tap3 0 0
vtap2 tap2 0 0
vtap1 tap1 0 0
vcap5 cap5 0 0
vcap4 cap4 0 0
vcap3 cap3 0 0
vcap2 cap2 0 0
vcap1 cap1 0 0
vcap0 cap0 0 0

* clock: low while settling, one period, then held high; 200 ohm and 30 fF at each pin
vclkp clkp 0 pwl(0 0 {settle} 0 {settle+edge} {vdd}
+ {settle+per/2} {vdd} {settle+per/2+edge} 0 {settle+per} 0 {settle+per+edge} {vdd})
vclkn clkn 0 pwl(0 {vdd} {settle} {vdd} {settle+edge} 0
+ {settle+per/2} 0 {settle+per/2+edge} {vdd} {settle+per} {vdd} {settle+per+edge} 0)
rsp clkp pinp 200
rsn clkn pinn 200
cpinp pinp 0 30f
cpinn pinn 0 30f
xinbuf pinp pinn en p0 n0 vdd 0 inbuf

* DUT: DT1 and DT2 on their own supply, with the fine delays between them as in the core
xdt1 p0 n0 en a ab tap4 tap3 tap2 tap1 cap5 cap4 cap3 cap2 cap1 cap0 vdut 0 dly_tune
xdf1 a ab en bb b vdd 0 dly_fine
xdt2 b bb en c cb tap4 tap3 tap2 tap1 cap5 cap4 cap3 cap2 cap1 cap0 vdut 0 dly_tune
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
xstage_dummy_p d stage_dummy_p 0 0 0 0 0 0 vdd vdd 0 dly_stage
xstage_dummy_n db stage_dummy_n 0 0 0 0 0 0 vdd vdd 0 dly_stage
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
* Per point, on the second rising clock edge: R = D - P0, the replica that the detector compares
* with T/2. It passes DT1 on a rising and DT2 on a falling edge. DT1's rise (A) and fall (A')
* are printed against P0. Dt is DF1's own delay (A' falling to B rising); the spacing B - A at
* ck0 adds DT1's fall minus rise.
* Polarity: both elements' outputs settled before the first edge and after the last one.
* Current: DT1 and DT2 together, the charge of the falling and the second rising input edge over
* one period.
.save v(p0) v(a) v(ab) v(b) v(c) v(cb) v(d) i(vdut)

* control
.control
if full
  let codelist = vector(64)
else
  compose codelist values 0 1 2 3 4 7 8 15 16 31 32 55 56 63
end
let ncodes = length(codelist)
let points = 4 * ncodes
let replica = vector(points) * 0 - 1
let fine = vector(points) * 0 - 1
let spacing = vector(points) * 0 - 1
let polarity = vector(points) * 0
let idd = vector(points) * 0
let half = supply / 2
let tstop = start + period + 5n
let tlow = start - 100p
let thigh = tstop - 10p
let tfrom = start + period / 2
let tto = start + 1.5 * period

* sweep
let tap = 1
while tap le 4
  let point = 0
  while point lt ncodes
    let code = codelist[point]
    alter vtap4 dc = (tap eq 4) * supply
    alter vtap3 dc = (tap eq 3) * supply
    alter vtap2 dc = (tap eq 2) * supply
    alter vtap1 dc = (tap eq 1) * supply
    alter vcap5 dc = (floor(code / 32) % 2) * supply
    alter vcap4 dc = (floor(code / 16) % 2) * supply
    alter vcap3 dc = (floor(code / 8) % 2) * supply
    alter vcap2 dc = (floor(code / 4) % 2) * supply
    alter vcap1 dc = (floor(code / 2) % 2) * supply
    alter vcap0 dc = (code % 2) * supply
    tran 10p $&tstop 0 10p
    let index = (tap - 1) * ncodes + point
    let tp0 = -1
    let ta = -1
    let tab = -1
    let tb = -1
    let td = -1
    meas tran tp0 when v(p0) = half rise=2 > /dev/null
    meas tran ta when v(a) = half rise=2 > /dev/null
    meas tran tab when v(ab) = half fall=2 > /dev/null
    meas tran tb when v(b) = half rise=2 > /dev/null
    meas tran td when v(d) = half rise=2 > /dev/null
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

* figures
* A failed measure leaves its point at -1 ps. That, or a delay beyond one period (edges no longer
* paired), counts as a polarity error.
let last = ncodes - 1
let r10 = replica[0]
let r20 = replica[ncodes]
let r30 = replica[2 * ncodes]
let r40 = replica[3 * ncodes]
let r163 = replica[last]
let r263 = replica[ncodes + last]
let r363 = replica[2 * ncodes + last]
let r463 = replica[3 * ncodes + last]
echo "r_1_0_ps = $&r10"
echo "r_2_0_ps = $&r20"
echo "r_3_0_ps = $&r30"
echo "r_4_0_ps = $&r40"
echo "r_1_63_ps = $&r163"
echo "r_2_63_ps = $&r263"
echo "r_3_63_ps = $&r363"
echo "r_4_63_ps = $&r463"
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

* steps between neighbouring codes, per tap
let step_max = 0
let step_min = 1e6
let tapstep = vector(4) * 0
let tap = 0
while tap lt 4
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
let step_ratio = step_max / (dt_min / 2)
echo "step_max_ps = $&step_max"
echo "step_min_ps = $&step_min"
echo "step_ratio = $&step_ratio"

* span: tap k can be chosen in the band when R(k, 0) is at most 1000 ps (half of 2 ns) and the
* next tap's R(k + 1, 0) exceeds 625 ps (half of 1.25 ns). Its limit is the shortest period at
* which it is chosen.
let rzero = vector(5) * 0
let rfull = vector(5) * 0
let tap = 0
while tap lt 4
  let rzero[tap] = replica[tap * ncodes]
  let rfull[tap] = replica[tap * ncodes + last]
  let tap = tap + 1
end
let rzero[4] = 1e6
let span_margin = 1e6
let tap = 0
while tap lt 4
  let chosen = (rzero[tap] le 1000) * (rzero[tap + 1] gt 625)
  let limit = 1250 + (2 * rzero[tap] gt 1250) * (2 * rzero[tap] - 1250)
  let margin = limit - (rfull[tap] - rzero[tap])
  let span_margin = span_margin + chosen * (margin lt span_margin) * (margin - span_margin)
  let k = tap + 1
  set kk = "$&k"
  echo "span_{$kk}_margin_ps = $&margin"
  echo "tap_{$kk}_chosen = $&chosen"
  let tap = tap + 1
end
echo "span_margin_ps = $&span_margin"

* overlap of tap k with tap k + 1, in tap k's largest steps
let overlap_steps = 1e6
let tap = 0
while tap lt 3
  let overlap = (rfull[tap] - rzero[tap + 1]) / tapstep[tap]
  let overlap_steps = overlap_steps + (overlap lt overlap_steps) * (overlap - overlap_steps)
  let tap = tap + 1
end
echo "overlap_steps = $&overlap_steps"
let reach_short_margin = 600 - r10
let reach_long_margin = r463 - 1050
let alias_margin = 1250 - r40
echo "reach_short_margin_ps = $&reach_short_margin"
echo "reach_long_margin_ps = $&reach_long_margin"
echo "alias_margin_ps = $&alias_margin"

* DT1 and DT2 current on tap 3 at codes 0 and 8
let point = 0
while point lt ncodes
  if codelist[point] eq 8
    let at8 = point
  end
  let point = point + 1
end
let lock0 = idd[2 * ncodes]
let lock8 = idd[2 * ncodes + at8]
echo "idd_pair_tap3_code0_ma = $&lock0"
echo "idd_pair_tap3_code8_ma = $&lock8"
.endc
.end
