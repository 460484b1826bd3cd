# vicinal-quad

vicinal-quad is a SKY130 hard macro that makes 0, 90, 180 and 270 degree clocks from one
differential clock of 0.5 to 0.8 GHz, on the 1.8 V devices (1.62 to 1.98 V, -20 to 100 C), for
memory-interface slices and serializer lanes. It uses self-aligned open-loop quadrature
generation: a tunable RC delay line is calibrated once, by a reverse binary search that starts
from the longest delay, so that a replica of it spans half a period; voltage-mode interpolators
then take I and Q as midpoints of delayed taps, and no loop runs afterwards. Its main figure is
the I/Q phase error under mismatch. The technique follows "Power Efficient LO Distribution and
I/Q-Phase Generation for Wireless Transceiver Systems" (master's thesis, Graz University of
Technology), chapters 4 and 5, taken from 2 GHz in 28 nm to 0.5 to 0.8 GHz on 1.8 V devices.


```
               P0, N0          A, A'          B, B'          C, C'          D, D'
clk_p, clk_n -> inbuf --+--> DT1 --+--> DF1 --+--> DT2 --+--> DF2 --+--> pd --> early, late
                        |          |          |          |          |                |
                        |          v          v          v          |                v
                        +-------> pi_quad -> ck0, ck90, ck180, ck270 |            cal_fsm
                        |                                           |                |
                        +---------------- N0, P0 -------------------+   tap, cap to DT1 and DT2

ck0 = PI(A, B)   ck90 = PI(C, N0)   ck180 = PI(A', B')   ck270 = PI(C', P0)
calibrated when D = N0, that is when the replica DT1 + DF1 + DT2 + DF2 spans half a period
```

## Results

Every figure below comes from transistors with the calibration logic in d_cosim (in the
power-down bench, synthesised onto the kit's cells and simulated on transistors): the drawn
interpolator core pi_quad from its C-only extraction, and every other block from its schematic
(xschem leaves and SPICE parents, junction areas given, estimated wire loads between blocks, and
an estimate of the MIM units' bottom plates), unless the row says it comes from the model. The
figures come from one run of `.ci/run` on two cores (`taskset -c 0,1`) in a clean clone of
commit 329e6ba (section CI); apart from the power-down current they equal those of the run of
66cf317, which had the same analog circuit. This landing's delay line reads every tap from its own rail, runs
its pull-downs on low-Vt devices and stops the parts that its tap does not use (delay-line record
in `doc/bench_dly_tune.md`).

| row | limit | tt 0.5 / 0.8 GHz | ss 0.5 / 0.8 GHz | ff 0.5 / 0.8 GHz | worst | status |
|---|---|---|---|---|---|---|
| function_tt, function (quad_ok) | 1 | 1 / 1 | 1 / 1 | 1 / 1 | 1 | met |
| phase_error | <= 4 deg | 0.31 / 0.85 | 0.08 / 0.04 | 0.71 / 0.77 | 0.85 (tt, 0.8 GHz) | met |
| duty_i | 47 to 53 % | 49.94 / 50.28 | 49.89 / 49.68 | 49.83 / 49.72 | 50.28 | met |
| duty_q | 47 to 53 % | 49.53 / 49.23 | 49.55 / 49.26 | 49.34 / 49.03 | 49.03 (ff, 0.8 GHz) | met |
| lock_cycles | <= 32 | 24.5 / 27.5 | 27.5 / 30.5 | 24.5 / 24.5 | 30.5 | met |
| lock_valid (code_valid) | 1 | 1 / 1 | 1 / 1 | 1 / 1 | 1 | met |
| lock tap, code (printed) | | 4, 13 / 3, 2 | 3, 6 / 1, 4 | 4, 45 / 4, 0 | | |
| idd (tt, 0.8 GHz) | <= 3 mA | - / 2.76 | | | 2.76 | met (the architecture's target of 2.7 missed, listed) |
| ipd (ff, 1.98 V, 100 C, clock stopped high and low, cal_clk running, logic on transistors) | <= 20 uA | | | 18.7 | 18.7 | met (the architecture's target of 17 missed, listed) |
| sigma (tt, 0.8 GHz, 30 samples) | <= 1.5 deg | - / 0.77 | | | 0.77 | met |
| sigma_stretch | <= 1.0 deg (stretch) | - / 0.77 | | | 0.77 | met (stretch) |
| phase_noise (estimate from .noise, transition estimate, 0.8 GHz) | <= -150 dBc/Hz (stretch) | - / -149.9 | - / -151.9 | - / -148.6 | -148.6 (ff) | missed at tt and ff (stretch, gates nothing); worse than the last landing at tt and ss, listed |
| model_agreement (model against the transistor path at the model's code, 0.8 GHz) | <= 1 deg | - / 0.72 | - / 0.68 | - / 0.36 | 0.72 (tt) | met |
| logic_bench, logic_reset (Icarus around the model, tt, ss and ff parameters) | 0, 0 | | | | 0, 0 | met |
| flow_violations, flow_setup, flow_hold (ORFS, sky130hd, 200 MHz, 5 % derate) | 0, >= 0, >= 0 | | | | 0, 0.023 ns (slow), 0.098 ns (fast) | met |

The phase-noise row reads the second of two estimates (the noise current of the devices that
drive each node, integrated over the node's transition only); the first, integrated over the
whole band, gives -138.1 / -133.0 / -143.1 dBc/Hz at tt / ss / ff. The datasheet explains both.

Rows of the project's own configurations, at the specification's limits or at the
architecture's delay-line rules:

| row | limit | figure | status |
|---|---|---|---|
| function_ss_tap2, phase_error_ss_tap2 (ss, 0.6 GHz, where the search takes tap 2) | 1; <= 4 deg | 1; 0.37 deg | met |
| taps_* (tt, each tap forced and trimmed; tap 1 at 0.9 GHz, tap 4 at 0.5 GHz) | <= 4 deg; 47 to 53 % | phase error 0.90, 0.31, 0.87, 0.30 deg on taps 1 to 4; duty 49.14 to 50.50 % | met |
| held_residue (30 samples, tap 3, code 2 held) | <= 1 | 0.025 to 0.479 | met |
| model_fine_mismatch (Dt' - Dt at the model's code, tt, ss, ff) | -8 to +8 ps | -4.08, -5.26, -4.08 ps | met |
| fine_mismatch (Dt' - Dt on the line in place, tap 3, code 2, tt, ss, ff, 0.8 GHz) | -8 to +8 ps | -4.29, -4.22, -3.53 ps | met |
| drift_temp_phase_error, drift_temp_duty_i/q (code found at -20 C and held at 100 C and back, tt, ss, ff, 0.5 and 0.8 GHz) | <= 4 deg; 47 to 53 % | 3.36 deg at ss, 0.8 GHz (worst); duty 47.91 to 50.50 % | met |
| drift_supply_window_phase_error, drift_supply_window_duty_i/q (code found at 1.8 V, held at 1.71 and 1.89 V, tt, 27 C) | <= 4 deg; 47 to 53 % | 3.25 / 3.15 deg at 0.8 / 0.5 GHz; duty 49.29 to 50.30 % | met |
| drift_supply_phase_error (code found at 1.62 V and held at 1.98 V and back, tt, 27 C) | <= 4 deg | 16.81 / 16.81 deg at 0.8 / 0.5 GHz | pending (see `signoff/pending`) |
| drift_supply_duty_i/q | 47 to 53 % | 49.91 to 51.74 % | met |
| crossings: reach_long, no_alias, span, step, polarity, power_tap (rules deck on the line in place, extracted interpolator core) | section 3 rules | R(4, 63) 1114 ps at ff_cold (1080); R(4, 0) 1234 ps at ss (1250); largest step 0.78 of Dt/2 at ff_rc_high; R(3, 0) 613 ps at tt (540 to 620) | met |
| crossings: reach_short | R(1, 0) <= 580 ps at ss, ss_hot, ss_rc_low | 606.5, 599.0, 602.1 ps | pending (see `signoff/pending`) |
| crossings: overlap | >= 0 ps | -31.3, -25.3, -34.0 ps at ff, ff_cold, ff_hot_lowv (taps 1 and 2, outside the band); +13.7 to +190 ps elsewhere | pending (see `signoff/pending`) |
| pi_quad: phase_error (interp bench, extracted core alone, tt, ss, ff at 0.5 and 0.8 GHz) | <= 4 deg | 0.0017 at most; DRC clean, LVS match | met (SIGNOFF PASS) |

At ff the reverse search stops on tap 4 at 0.8 GHz as well as at 0.5 GHz, because R(4, 0) at ff
(621 ps) is already shorter than half a period at 0.8 GHz. Every tap now takes its edges from its
own rail, so the input buffer's and DF1's complementary-edge skews no longer reach the phase
error: the worst case is 0.85 deg (tt, 0.8 GHz), where the last landing had 3.74 deg at ff on
tap 4.

The planted faults, each a patch that signoff applies to a copy: the 90 degree interpolator's
enable tied high (schematic and drawn core) raises the power-down current past its limit and is
caught by the ipd row (1105 uA); DF2 without its dummy loads moves Dt' - Dt on the line in place
from -3.5 to -4.3 ps to -22.6 to -28.5 ps over tt, ss and ff and is caught by fine_mismatch; en
left out of the logic's reset, so that power-down only stops its clock, fails 33 cases of the
logic bench; ck90's input lines crossed in the drawn row are caught by LVS in the pi_quad
configuration.

In power-down en also stops cal_clk at the calibration logic's first gate and resets the logic,
so cal_clk may keep running. With the logic synthesised onto the kit's cells and simulated on
transistors, the macro then draws 18.7 uA at ff, 1.98 V and 100 C; before this gate the logic
kept toggling and the same bench read 162.3 uA (logic record, design failures).

At ss and 0.8 GHz the search ends on tap 1, code 4, with the residue at 0.10 of Dt/2, outside the
detector's tie zone. The rules deck now runs the line with the extracted interpolator core, as
the top bench does, and puts the shortest replica in place at 606.5 ps at ss: the architecture's
580 ps is missed by the drawn core's input wiring (27 ps). The fixes tried in this landing won the
reach back only by skewing the rails, which cost duty cycle and moved the detector's threshold,
so the line stays as it was and reach_short is listed (delay-line record, attempts 30 to 46). Drift of temperature after calibration stays within the limits at every
corner. Drift of supply holds within 5 % at tt (the window row); over the whole range it does
not, and the datasheet says when cal_recal must be raised.

![outputs after lock](doc/top_tt_0p5ghz.png)

The plot (made by `tools/plot_top.py` from the top bench's waveform at tt and 0.5 GHz in the CI
run of 244dbde) shows the four outputs rail to rail in the order 0-90-180-270 after lock, and
cal_done rising 24.5 calibration clocks after rst_n; the transient now ends eight measured
periods after that.

![pi_quad layout](doc/pi_quad_layout.png)

The interpolator core is 89.8 x 20.1 um: a dummy, ck0, ck90, ck270, ck180 and a dummy in one row,
the two branches of each interpolator interleaved finger by finger (layout record in
`doc/layout_pi_quad.md`).

CPU time, one thread: every deck and command bench prints its own CPU seconds last (`cpu_s`),
and the CI section gives each bench's total from the CI run. In that run a top run took 357 to
561 s, a mismatch sample about 34 s, the model bench about 320 s a corner, the drift bench 241 to
894 s a run (tt at 0.5 GHz the longest, with five lock points), the taps bench 504 s, the noise
bench 90 to 169 s a corner, the delay-line rules deck 225 to 413 s a corner, the fine bench about
26 s, the power-down bench 86 s a clock level and the flow 594 s. A top-bench variant (a make target) still runs its whole window, and
none was rerun on this line.

## Tools and commands

The project needs the machine's `signoff` command (sign-off of every row of the
specification), ngspice with XSPICE and d_cosim for Icarus, Icarus Verilog, Yosys with its
built-in slang front end (the logic onto the kit's cells), xschem, Magic,
netgen and KLayout (the drawn core and its DRC, LVS and extraction), the sky130A kit under
`$PDK_ROOT`, Python 3 with numpy and pytest, and GNU make. Only a run of `signoff run` whose last
line is SIGNOFF PASS is signed off; SIGNOFF OPEN means that every failing item stands in
`signoff/pending` with its reason.

| command | what it does |
|---|---|
| `make all` | netlists the leaves, compiles the logic, synthesises it onto the kit's cells as a transistor netlist (`build/logic/cal_fsm.spice`) and draws pi_quad (`build/layout/pi_quad.gds`) |
| `make sim` | builds everything and runs the top bench at typical and 0.8 GHz, printing its figures |
| `make test` | builds everything from source, runs the pytest tests, then `signoff run` on each configuration in `signoff/`, and prints `signoff/pending` |
| `make bench-inbuf`, `make bench-dly-tune`, `make bench-pd`, `make bench-pi`, `make bench-taps` | block benches, whose results are recorded in `doc/` |
| `make layout` | the Magic script of the drawn core alone |
| `make logic` | the Icarus bench of the calibration logic alone |
| `make flow` | the calibration logic through the kit's OpenROAD flow (in `build/flow`) |
| `make bench-model`, `make bench-drift`, `make drift-window` | the model bench at one corner; the drift bench; the recalibration window (records in `doc/`) |
| `make supply-breakdown` | the delay line's supply sensitivity by element at one corner (record in `doc/bench_dly_tune.md`) |
| `make -j7 variants` | the top bench's start-up and control variants at tt and 0.8 GHz (records in `doc/`) |
| `make datasheet-plots RUN=...` | the datasheet's plots from a sign-off run of vicinal_quad |
| `make ci-times` | each bench's CPU time in the last `signoff run` of every configuration |

The configurations are `signoff/vicinal_quad.toml` (the whole circuit, every locked row),
`signoff/pi_quad.toml` (the drawn core alone: DRC, LVS, extraction and its own phase-error row)
and `signoff/crossings.toml` (the delay line's rules at the corners and at the crossings of the
specification's ranges). CI (`.ci/run`) installs what the project uses and runs `make test`.

## Signal interface

| signal | direction | domain | description |
|---|---|---|---|
| clk_p, clk_n | in | avdd | differential input clock, 0.5 to 0.8 GHz, rail to rail |
| en | in | avdd | macro enable; low is power-down (rails parked, keepers and detector off, one interpolator branch off, the calibration logic's clock stopped) and resets the calibration logic as rst_n does |
| cal_clk | in | dvdd | calibration clock, 200 MHz, free-running; stopped inside the logic while en is low |
| rst_n | in | dvdd | reset of the calibration logic, asserted asynchronously; its release starts a calibration |
| cal_recal | in | dvdd | recalibration request: a rising edge reruns the search without a reset |
| cal_ovr | in | dvdd | override strobe: a rising edge loads cal_ovr_tap and cal_ovr_code and holds them |
| cal_ovr_tap[1:0], cal_ovr_code[5:0] | in | dvdd | tap index (0 is tap 1) and code of the override, steady for four clocks after the strobe |
| ck0, ck90, ck180, ck270 | out | avdd | quadrature clocks, each sized for four sky130_fd_sc_hd flip-flop clock pins and 20 fF |
| cal_done | out | dvdd | calibration ended with a valid code |
| cal_err | out | dvdd | calibration failed: clock too fast for the shortest setting, too slow for the longest, silent detector, or the input clock stopped during the search. A clock above 0.8 GHz is not always flagged: at the slow corner it can end in cal_done with I and Q swapped. |
| cal_tap[1:0], cal_code[5:0] | out | dvdd | read-back of the tap index and code in use |
| avdd, avss | supply | | analog supply, 1.62 to 1.98 V |
| dvdd, dvss | supply | | supply of the calibration logic and its buffers |

Pull en low whenever the input clock stops: with en high and the clock stopped, the 90 and
270 degree interpolators see their inputs at opposite levels and draw contention current
(`istop_ua` of the pwrdn bench). Calibration runs once after each release of rst_n, after en
rises, and on each cal_recal request; the code then stays fixed, and the search clock is gated
off. The datasheet in `doc/` gives the sequences, the drift window and the input clock's
requirements, and the logic's record gives its ports and sequences.

## Key parameters

Figures from the runs above (drawn core extracted, the rest schematic), or from the block
benches where named.

| parameter | min | typ | max | unit |
|---|---|---|---|---|
| input clock frequency | 0.5 | | 0.8 | GHz |
| supply step that a held code tolerates, tt (5 %) | -0.09 | | +0.09 | V |
| supply avdd, dvdd | 1.62 | 1.8 | 1.98 | V |
| temperature | -20 | 27 | 100 | C |
| calibration clock | | 200 | | MHz |
| lock time over corners | 24.5 | 27.5 (tt, 0.8 GHz) | 30.5 | calibration clocks |
| I/Q phase error after calibration, over corners | | 0.85 (tt, 0.8 GHz) | 0.85 | deg |
| supply current at 0.8 GHz, tt (load flip-flops excluded) | | 2.76 | 3 | mA |
| power-down current, ff, 1.98 V, 100 C, cal_clk running, the logic included | | 18.7 | 20 | uA |
| current with en high and the clock stopped, ff, the logic included (no limit) | | 2370 | | uA |
| fine delay Dt on the line in place (ff, tt, ss; delay-line rules deck) | 46 | 58 | 84 | ps |
| shortest and longest replica R(1, 0) at ss, R(4, 63) at ff_cold (rules deck, in place, extracted interpolator core) | | 606.5, 1114 | | ps |
| detector tie zone, tt (block bench) | | 1 | | ps |
| pi_quad area | | 1805 | | um2 |

## Views

| view | block | status |
|---|---|---|
| schematic | inbuf, keeper, dly_stage, tap_mux, dly_fine, pi, saff (xschem, `xschem/`) | simulated at tt, ss, ff and the crossings |
| schematic | dly_tune, pi_quad, pd, quad_core, vicinal_quad (SPICE, `spice/`) | simulated at tt, ss, ff |
| RTL | cal_fsm and cal_search (`rtl/`), four taps, recalibration, override, read-back, two clock gates | simulated in Icarus around the model and in ngspice through d_cosim; synthesised onto the kit's cells and simulated on transistors in the power-down bench |
| model | real-number model of phase error and duty cycle (`model/vq_model.sv`), parameters from block runs | built; agrees with the transistor path within 0.72 deg at tt, ss and ff (0.8 GHz) |
| layout | pi_quad (`layout/pi_quad.tcl`, Magic) | drawn, 89.8 x 20.1 um |
| extraction | pi_quad, C only | simulated in every bench of the whole circuit |
| DRC | pi_quad (KLayout deck and Magic rules) | clean |
| LVS | pi_quad (Magic and netgen) | match |
| flow | cal_fsm through the kit's stock OpenROAD flow, sky130hd, 200 MHz (`flow/`) | routed, no violation, slack met at slow and fast |

## Files

| folder | contents |
|---|---|
| `xschem/` | leaf schematics and the keeper's symbol; netlisted by make into `build/sch/` |
| `spice/` | hand-written parents: dly_tune, pi_quad, pd, quad_core, vicinal_quad, and the d_cosim view of the calibration logic |
| `layout/` | the Magic script of the drawn interpolator core |
| `rtl/`, `tb/` | cal_fsm, cal_search and their Icarus bench around the model |
| `model/` | the real-number model, its Icarus top and the parameter files of tt, ss and ff |
| `flow/` | the OpenROAD flow script, its configuration and constraints |
| `benches/` | top, top variants, pwrdn, mismatch, taps, noise, model, drift and interp benches; block benches in `benches/blocks/` |
| `vq/` | phase, duty-cycle, current, search and noise measurements (pytest tests in `tests/`) |
| `signoff/` | the sign-off configurations, the locked limits and the pending list |
| `doc/` | bench and layout records, design review, design failures |
| `tools/` | the block-bench runner, the logic bench's command, the logic's transistor netlist, the model's fit, the plot scripts and the CPU-time report |

## CI

`.ci/run` in a clean clone installs what the project uses and runs `make test`: the build, the
pytest tests, then `signoff run` on `signoff/crossings.toml`, `signoff/pi_quad.toml` and
`signoff/vicinal_quad.toml` side by side, each with its own log, printed in turn at the end with
`signoff/pending`. The nominal machine has two cores and CI stops at 120 minutes, so a run is
budgeted at 180 CPU minutes, split by bench.

`taskset -c 0,1 bash .ci/run` in a clean clone of commit 329e6ba (empty HOME, CI=true, the
locked limits beside the clone, nothing else running on the machine) exited 0 after 106.1 minutes
of wall time and 208.9 CPU minutes (GNU time around the run): 210 pytest tests passed, crossings
ended SIGNOFF OPEN (reach_short at ss, ss_hot and ss_rc_low and overlap at the fast corners,
both listed), pi_quad SIGNOFF PASS, vicinal_quad SIGNOFF OPEN (drift_supply_phase_error, listed),
with all four planted faults caught. The run is within CI's 120 minutes but misses the 100
minutes of wall time and the 180 CPU minutes of the budget, both listed in `signoff/pending`. The
commits after it change documents, one comment of the RTL and the project's own rows of
`signoff/pending` only. Each
bench's CPU time in that run (`make ci-times` in the clone) against its budget and the two runs
before:

| bench | runs | budget (CPU min) | ec3d919 (CPU min) | 66cf317 (CPU min) | 329e6ba (CPU min) |
|---|---|---|---|---|---|
| top | 7 | 75 | 49.2 | 49.4 | 52.7 |
| mismatch | 30 | 20 | 23.0 | 19.3 | 16.8 |
| drift | 6 | 30 | 50.4 | 43.9 (over) | 44.8 (over) |
| model | 3 | 12 | 20.9 | 15.4 (over) | 16.1 (over) |
| planted faults | 4 | 5 | 2.5 | 2.2, and the layout fault's LVS | 4.9, and the layout fault's LVS |
| taps | 1 | 38 for these together | 8.3 | 7.4 | 8.4 |
| noise | 3 | | 6.1 | 4.1 | 5.8 |
| delay-line rules (crossings) | 8 | | 36.6 | 40.8 | 42.7 |
| interp (pi_quad) | 6 | | 1.2 | 1.7 | 1.0 |
| pwrdn | 2 | | 1.6 | 1.4 | 2.9 |
| logic | 1 | | 0.0 | 0.0 | 0.0 |
| flow | 1 | | 7.4 | 7.6 | 9.9 |
| fine | 3 | | 1.2 | 0.9 | 1.3 |
| all benches | | 180 | 208.3 | 194.2 | 207.3 |

The power-down bench and the fault that reruns it now simulate the calibration logic on
transistors, which costs them 4.2 CPU minutes more than in the run of 66cf317. The other benches
simulate what they did then and took about 5 % more in all, which is the machine's spread between
runs: a first run of the same logic (01ea0f5, with the longer power-down bench) took 120.5
minutes and 236 CPU minutes, with the same figures (CI time record).

Since ec3d919 the drift bench's trials run without resets and halt once their edges have passed,
the model bench reads each line point half a period earlier with the output flip-flops as their
pin capacitance, and every bench of vicinal_quad and the rules deck run with ngspice's bypass;
each change is shown against the old bench on the same netlist in `doc/ci_time.md`. The rules
deck now takes the extracted interpolator core, which costs it about 4 CPU minutes. The build,
pytest, DRC, LVS and extraction take the other 1.6 minutes.
