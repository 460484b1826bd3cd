dly_tune rules on the line in place in quad_core: reach, aliasing, span and step
* includes
.include ../../build/sch/keeper.spice
.include ../../build/sch/inbuf.spice
.include ../../build/sch/dly_stage.spice
.include ../../build/sch/tap_mux.spice
.include ../../build/sch/dly_fine.spice
.include ../../build/sch/pi.spice
.include ../../build/sch/saff.spice
.include ../../spice/dly_tune.spice
* pi_quad: signoff replaces this with the core's C-only extraction, as in the top bench
.include ../../spice/pi_quad.spice
.include ../../spice/pd.spice
.include ../../spice/quad_core.spice
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice

* options
.options method=gear klu bypass=1

* parameters
* fclk (Hz) is given by the caller; the records use 0.5 GHz, where every code settles. A default
* here would override the caller's, because the last .param of a name wins.
.param per={1/fclk} settle=1n edge=100p
.csparam supply={vdd}
.csparam period={per}
.csparam start={settle}

* sources
vdd vdd 0 {vdd}
ven en 0 {vdd}
vpd_en pd_en 0 {vdd}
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

* DUT: quad_core with the detector on, as during the search. The outputs' flip-flops sit behind
* the interpolators' output inverters and do not load the line, so they are capacitors here; this
* reads R within 0.1 ps of the flip-flops themselves at tt in less CPU time.
xcore pinp pinn en pd_en tap4 tap3 tap2 tap1 cap5 cap4 cap3 cap2 cap1 cap0
+ ck0 ck90 ck180 ck270 early late ref_div vdd 0 vdd 0 quad_core
cck0 ck0 0 30f
cck90 ck90 0 30f
cck180 ck180 0 30f
cck270 ck270 0 30f


* measures
* Per point, on the second rising clock edge: R = D - P0, the replica that the detector compares
* with T/2. It passes DT1 on a rising and DT2 on a falling edge. Dt is DF1's own delay (A' falling
* to B rising).
* Polarity: both elements' outputs settled before the first edge and after the last one.
.save v(xcore.p0) v(xcore.a) v(xcore.ab) v(xcore.b) v(xcore.c) v(xcore.cb) v(xcore.d)

* control
.control
* points: taps 1 to 3 at codes 0 and 63, tap 4 at codes 0 and 63 and across four carries, tap 3
* across two carries. Tap 4 switches the most capacitance a code, so it holds the largest steps,
* and they grow with the code (55 to 56 is the largest at tt over every code).
compose tapof values 1 1 2 2 3 3 4 4 4 4 4 4 4 4 4 4 3 3 3 3
compose codeof values 0 63 0 63 0 63 0 7 8 15 16 31 32 55 56 63 31 32 55 56
let points = length(codeof)
let replica = vector(points) * 0 - 1
let fine = vector(points) * 0 - 1
let polarity = vector(points) * 0
let half = supply / 2
let tstop = start + period + 5n
let tlow = start - 100p
let thigh = tstop - 10p

let index = 0
while index lt points
  let tap = tapof[index]
  let code = codeof[index]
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
  let tp0 = -1
  let ta = -1
  let tab = -1
  let tb = -1
  let td = -1
  meas tran tp0 when v(xcore.p0) = half rise=2 > /dev/null
  meas tran ta when v(xcore.a) = half rise=2 > /dev/null
  meas tran tab when v(xcore.ab) = half fall=2 > /dev/null
  meas tran tb when v(xcore.b) = half rise=2 > /dev/null
  meas tran td when v(xcore.d) = half rise=2 > /dev/null
  meas tran low_a find v(xcore.a) at=$&tlow > /dev/null
  meas tran low_ab find v(xcore.ab) at=$&tlow > /dev/null
  meas tran low_c find v(xcore.c) at=$&tlow > /dev/null
  meas tran low_cb find v(xcore.cb) at=$&tlow > /dev/null
  meas tran high_a find v(xcore.a) at=$&thigh > /dev/null
  meas tran high_ab find v(xcore.ab) at=$&thigh > /dev/null
  meas tran high_c find v(xcore.c) at=$&thigh > /dev/null
  meas tran high_cb find v(xcore.cb) at=$&thigh > /dev/null
  let ok = (tp0 gt 0) * (ta gt 0) * (tab gt 0) * (tb gt 0) * (td gt 0)
  let replica[index] = ok * (td - tp0) * 1e12 + (1 - ok) * -1
  let fine[index] = ok * (tb - tab) * 1e12 + (1 - ok) * 1e6
  let settled = (low_a lt half) * (low_ab gt half) * (low_c lt half) * (low_cb gt half)
  let settled = settled * (high_a gt half) * (high_ab lt half) * (high_c gt half) * (high_cb lt half)
  let inside = ok * (ta gt tp0) * (tab gt tp0) * (ta - tp0 lt period) * (tab - tp0 lt period)
  let polarity[index] = settled * inside
  set tp = "$&tap"
  set cd = "$&code"
  let r = replica[index]
  let dt = fine[index]
  let p = polarity[index]
  echo point tap {$tp} code {$cd} dt_ps $&dt replica_ps $&r polarity $&p
  destroy all
  let index = index + 1
end

* figures
* A failed measure leaves R at -1 ps and Dt at 1e6 ps, which fails the rules below.
let r10 = replica[0]
let r163 = replica[1]
let r20 = replica[2]
let r263 = replica[3]
let r30 = replica[4]
let r363 = replica[5]
let r40 = replica[6]
let r463 = replica[15]
echo "r_1_0_ps = $&r10"
echo "r_2_0_ps = $&r20"
echo "r_3_0_ps = $&r30"
echo "r_4_0_ps = $&r40"
echo "r_4_63_ps = $&r463"
let polarity_errors = points - mean(polarity) * points
echo "polarity_errors = $&polarity_errors"
let dt_min = vecmin(fine)
echo "dt_min_ps = $&dt_min"

* largest step of the taps that the search can choose in the band (tap 4 only where
* R(4, 0) is below T/2 at 0.5 GHz): tap 4 at 7 to 8, 15 to 16, 31 to 32, 55 to 56, tap 3 at 31 to
* 32 and 55 to 56
let tap4_chosen = replica[6] le 1000
let step_max = -1e6
let index = 6
while index lt 19
  if codeof[index + 1] - codeof[index] eq 1
    let step = replica[index + 1] - replica[index]
    let counted = (tapof[index] eq 3) + (tapof[index] eq 4) * tap4_chosen
    let step_max = step_max + counted * (step gt step_max) * (step - step_max)
  end
  let index = index + 1
end
let step_ratio = step_max / (dt_min / 2)
echo "step_max_ps = $&step_max"
echo "step_ratio = $&step_ratio"

* span: tap k can be chosen in the band when R(k, 0) is at most 1000 ps and R(k + 1, 0) exceeds
* 625 ps. Its limit is the shortest period at which it is chosen, max(1250 ps, 2 R(k, 0)).
compose rzero values $&r10 $&r20 $&r30 $&r40 1e6
compose rfull values $&r163 $&r263 $&r363 $&r463
let span_margin = 1e6
let overlap_margin = 1e6
let tap = 0
while tap lt 4
  let chosen = (rzero[tap] le 1000) * (rzero[tap + 1] gt 625)
  let limit = 1250 + (2 * rzero[tap] gt 1250) * (2 * rzero[tap] - 1250)
  let margin = limit - (rfull[tap] - rzero[tap])
  let span_margin = span_margin + chosen * (margin lt span_margin) * (margin - span_margin)
  let tap = tap + 1
end
echo "span_margin_ps = $&span_margin"

* overlap of neighbouring taps, less two of the largest steps
let tap = 0
while tap lt 3
  let margin = rfull[tap] - rzero[tap + 1] - 2 * step_max
  let overlap_margin = overlap_margin + (margin lt overlap_margin) * (margin - overlap_margin)
  let tap = tap + 1
end
echo "overlap_margin_ps = $&overlap_margin"
shell sh $ROOT/tools/cpu_seconds.sh
.endc
.end
