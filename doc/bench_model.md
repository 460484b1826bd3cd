# Model bench (model): records

The real-number model (`model/vq_model.sv`) holds one corner of the macro as the equations of
self-aligned open-loop quadrature. With P0's rising edge at 0 it places A = P0 + Dx1,
B = A + Dt, C = B + Dx2 and D = C + Dt' on each edge, N0 at T/2 plus the input buffer's rail
skew, and takes ck0 = PI(A, B) and ck90 = PI(C, N0), where PI(x, y) = (x + y)/2 + tpi + E(y - x).
The replica is R = D - P0 on rising edges, and the detector reads the residue r = D - N0 only
within half a period. The phase error is ck90 - ck0 - T/4, and it splits into the four terms of
the architecture's equation, which the bench prints apart.

| parameter | from | form |
|---|---|---|
| Dx1, Dt, Dx2, Dt' per tap and edge | delay line in place | code0 + linear c + square c^2 + odd (c mod 2) |
| N0 - P0 - T/2 (rise, fall), P0 high time - T/2 | delay line in place | mean over every point |
| tpi and E(s) per interpolator (I, Q) and edge | pi_quad alone | E on a 10 ps grid from 0 to 150 ps |
| early and late thresholds | pd in its own drive and loads | as measured |

Every stage's bank takes the code except stage 2's, which takes it one bit down, so the odd
term carries the missing bit 0 of stage 2. A sum of bit weights is not enough: at tt, tap 3,
code 31 came 34 ps above the sum of its single bits, because a loaded stage hands a slower
edge to the next one. The square term carries that.

The parameter file has one `name value` line a parameter after a first comment line that says
how it was made (`tools/fit_model.py`, whose docstring gives the fit as equations). The model
reads it from `+params=FILE` and stops with a fatal error on any missing name. A testbench
calls its functions hierarchically:

| function | returns |
|---|---|
| answer(tap, code, period) | +1 early, -1 late, 0 tie, from the wrapped residue |
| replica(tap, code) | R in ps |
| residue(tap, code, period) | D - N0 in ps, within half a period |
| phase_error(tap, code, period) | ck90 - ck0 - T/4 in degrees (positive: Q late) |
| duty_i(tap, code, period), duty_q(...) | duty cycle of ck0 and ck90 in % |
| term_elements, term_input, term_e, term_pi | the four terms of the phase error, in degrees |
| fine(element, edge, tap, code), fine_mismatch(tap, code) | Dt or Dt', and Dt' - Dt over both edges, in ps |
| tap_number(onehot) | tap 1 to 4 from cal_fsm's tap[3:0] |

tap is 1 to 4, code 0 to 63 and period in ps. `model/vq_model_top.sv` runs cal_fsm on a
200 MHz clock against answer() (3 ns after each new setting, cleared while pd_en is low, with
ref_div at the input clock over eight), with recal, ovr_load, ovr_tap and ovr_code tied low, and
prints the model's figures at the code it finds.

## Bench

`benches/model.py` is a command bench. Each deck includes $SIGNOFF_HEADER, $SIGNOFF_NETLIST
and the parents copied once at the start, and runs in its own folder under $SIGNOFF_DIR:

- line: quad_core with the detector gated off (pd_en low), so the delay line sees its own loads
  (DF2 its dummy loads among them). Each tap runs at codes 0, 1, 8, 31 and 32 in one session,
  one transient a point, stopped once D has risen four times and fallen three times. The first
  high phase of the input clock lasts a whole period, and the figures come from the fourth
  rising and the third falling edges. The output clocks' flip-flops are replaced by their clock
  pins' capacitance here, since no output clock is read.
- pi: pi_quad alone, each input from a two-inverter bench driver with 16 fF, I and Q stepped
  together through spacings of 0 to 160 ps, one period a spacing, in one transient.
- pd: pd driven as in quad_core. N0 and P0 come from an inbuf copy on the top bench's clock
  pins, each loaded by a DT1 stage, a Q interpolator, a divider flip-flop and 6 fF. D and Db come
  from a dly_fine copy behind one DT2 stage at code 0 and its tap multiplexer on tap 1, with
  DF2's dummy loads and 3 fF. A first run of eight periods measures D - N0, and the sweep's
  sources are shifted by it. The sweep then steps D - N0 from -12 to +12 ps, by 0.25 ps from -4
  to +4 ps and by 1 ps outside, after two periods at the first step. The skew is taken at the
  detector's pins. The Q interpolator copies drive the same capacitive loads as the line run.
- model: `tools/fit_model.py` turns the figures into the parameters, and Icarus runs
  vq_model_top with cal_fsm.
- path: quad_core at the model's tap and code with the detector gated off, seven periods, the
  last three measured (ten periods before; the path's phase error moved by at most 0.004 deg).

The line sweep runs on quad_line, the delay line with every load it sees in quad_core (drift
bench record), which gave the same figures as the whole core to 0.001 ps.

It prints err_deg = |model_phase_err_deg - path_phase_err_deg| for the locked row
model_agreement, the model's figures (model_*), the path's (path_*), dt_ps and dtp_ps (Dt and
Dt' on rising edges at the model's code), fit_worst_residual_ps and the CPU time.

```
signoff sim signoff/vicinal_quad.toml model --corner tt --at fclk=800e6 -j 1 --out build/runs/model_tt
make bench-model CORNER=ss
```

Signoff's corners hold each process at its own temperature and supply, so block runs at any
other point are made by hand. `benches/model.py --blocks-only` stops after params.txt (no model
or path run), and `--parents FOLDER` takes the SPICE parents from a signoff run's folder instead
of spice/. Under signoff neither is given, and the bench runs as above. `tools/model_drift.py`
uses both for the drift predictions (records with the drift bench).

## Results

One run of `signoff sim signoff/vicinal_quad.toml model --corner C --at fclk=800e6 -j 1
--out build/runs/model3_C` at tt, ss and ff, with pi_quad from its C-only extraction and every
other block from its schematic. The model's figures come from the model, the path's from quad_core on transistors. The CPU times are
the bench's own (its ngspice and Icarus runs, `cpu_s`), without signoff's work.

| figure at 0.8 GHz | tt | ss | ff |
|---|---|---|---|
| model: tap, code | 3, 5 | 1, 1 | 4, 12 |
| model: lock clocks | 27.5 | 30.5 | 24.5 |
| model: phase error (deg) | -0.069 | -0.563 | +3.697 |
| model: (Dx2 - Dx1)/2, input, E, tpi terms (deg) | -0.303, -0.001, +0.234, +0.001 | -0.571, -0.009, +0.014, +0.002 | +3.939, 0.000, -0.243, +0.001 |
| model: duty I / Q (%) | 50.51 / 50.26 | 50.85 / 50.80 | 50.00 / 47.46 |
| model: residue D - N0 (ps) | +1.20 | +11.01 | +4.54 |
| model: Dt, Dt' rising (ps) | 43.2, 67.4 | 78.1, 87.2 | 33.8, 1.2 |
| model: Dt' - Dt over both edges (ps) | -4.50 | -5.64 | -5.26 |
| detector: early, late threshold (ps) | +4.08, +0.08 | +3.60, +5.61 | +1.37, -1.08 |
| path: phase error (deg) | +0.541 | -0.298 | +3.675 |
| path: duty I / Q (%) | 50.34 / 49.61 | 49.99 / 49.61 | 50.17 / 47.43 |
| path: residue D - N0 (ps) | +0.56 | +11.00 | +5.47 |
| err_deg | 0.610 | 0.265 | 0.023 |
| worst miss of the code fit (ps) | 0.38 | 0.83 | 0.43 |
| CPU (s), blocks / whole bench | 662 / 727 | 667 / 731 | 660 / 738 |

For comparison, the top bench on the same netlist locks on tap 3, code 5 at tt (0.49 deg,
49.76 % on Q), on tap 1, code 0 at ss and on tap 4, code 12 at ff (3.74 deg, 47.48 % on Q).
The model's search finds the same tap and code at tt and ff, and one code higher at ss. A
detector threshold enters only the search, so the figures at a given code do not depend on it.
A manual run of the two detector decks with the ss run's header, netlist and ngspice settings
took 179 CPU s, 21 s of it the offset run, and gave the same thresholds.

At tt most of err_deg is the interpolators. In the path ck0 sits 118.0 ps after the mean of A
and B and ck90 120.8 ps after the mean of C and N0, a difference of 2.9 ps. The pi run, whose
bench drivers give slower edges, puts both near 131 ps and their difference at 0.8 ps: E is
flatter there, and the Q spacing (66 ps) lies 23 ps above the I spacing (43 ps). Driving the pi
run from the cells that drive pi_quad in the core (tap_mux for A and C, dly_fine for B, inbuf
for N0, each with its other loads) is the next step, and has not been tried.

## Agreement at ss: three attempts

At ss and 0.8 GHz R(1, 0) lies about 2 ps past half a period. The search tests tap 1 at code 0
last. It keeps bit 0 when code 0 reads early, locks on code 0 on a tie, and ends in err when
code 0 reads late. The model's outcome there turns on where a residue of about 2.4 ps falls
against the detector's thresholds. Each attempt changed one part of the bench and was run at ss
and tt as above.

| attempt (ss, 0.8 GHz) | residue at tap 1, code 0 (ps) | early, late threshold (ps) | outcome |
|---|---|---|---|
| 1: line from the third edges, detector from bench drivers in 1 ps steps | +2.57 | -2.50, +2.50 | late, search ends in err |
| 2: line from the fourth edges, detector from bench drivers in 0.25 ps steps | +2.37 | -2.11, +2.11 | late, search ends in err |
| 3: as 2, detector driven and loaded as in quad_core | +2.37 | +3.60, +5.61 | early, lock on tap 1, code 1 |

The tt search locked on tap 3, code 5 in all three, and the thresholds at tt were +0.50 and
-0.50 ps, +0.63 and -0.88 ps, and +4.08 and +0.08 ps. At tt both flip-flops fire between the two
thresholds, and at ss neither does; the model reads both as a tie. err_deg at tt was 0.611,
0.610 and 0.610 deg.

The bench drivers gave D and N0 the same edge, 112 ps from 20 to 80 % rising at ss. In
quad_core (line run, tap 1, code 0) D rises in 67 ps and N0 in 89 ps, and the copies of the
third attempt give 70 and 85 ps (20 to 80 % rising, same runs). With those edges the middle of
the tie zone at ss moves up by 4.6 ps, and the zone narrows from 4.2 to 2.0 ps.

With the third attempt the model locks at ss, and err_deg there is 0.265 deg, inside the row's
1 deg. The model's residue at its code (+11.01 ps) matches the path's (+11.00 ps). The top
bench, however, locks one code lower, on tap 1, code 0, so its detector read code 0 as a tie,
whereas the third attempt's thresholds read it early. We do not know yet which part of the core the
copies still miss. They drive C and Cb from one pair of sources, so D and Db carry no rail skew,
while in quad_core the rails that feed DF2 are skewed (at ss, tap 4, code 31 D fell 38 ps
before C), and that skew at tap 1, code 0 has not been measured. The top bench also runs the
whole macro with cal_fsm and the extracted core. At the top bench's setting (tap 1,
code 0) the model gives -0.623 deg with the third attempt's parameters. A manual path run there
(outside signoff, with the ngspice settings of the ss run, 86 CPU s) gave -0.081 deg, 0.54 deg
apart.

## Planted fault

The fault below is judged in CI by the fine bench's row fine_mismatch (`benches/fine.sp`), which
runs the line in place for four periods at tap 3, code 5 in about 25 CPU s a corner, where this
bench takes several minutes. The row model_fine_mismatch stays on this bench with the same limit.

`tests/faults/df2_without_dummy_loads.patch` removes the copies of DT2's stage input and of
the interpolators' inputs that load D and Db in quad_core. The model bench runs the delay line
in place in quad_core, so its DF2 sees exactly those loads. The row model_fine_mismatch of the
project's own configuration holds Dt' - Dt, averaged over both edges at the model's tap and
code, within +-8 ps at tt and ff: the mismatch moves the Q spacing from Dt as a residue does, and
at E's steepest (about 0.25 ps/ps near 70 ps at ff) 8 ps costs up to 2 ps, 0.58 deg of the
0.8 deg that the residue through E may take.

The patch was applied to a copy of the project in /tmp and the bench run there at tt
(`signoff sim signoff/vicinal_quad.toml model --corner tt --at fclk=800e6 -j 1`, 518 CPU s):

| tt, 0.8 GHz | without the fault | with the fault |
|---|---|---|
| model: Dt' - Dt over both edges (ps) | -4.50 | -25.70 |
| model: Dt, Dt' rising (ps) | 43.2, 67.4 | 42.3, 47.2 |
| model: tap, code | 3, 5 | 3, 7 |
| model: phase error (deg) | -0.071 | -0.316 |
| path: phase error (deg) | +0.541 | -0.020 |
| err_deg | 0.611 | 0.297 |

The column without the fault comes from the first version of the bench, as does the ff column
of the results.

The row fails with the fault (-25.7 ps against -8) and passes without it at tt and ff (-4.50 and
-5.26 ps). The fault was not run at ff, and `signoff run` with the [[fault]] entry was not run.
