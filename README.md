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

Every figure below comes from the transistor-level schematic (xschem leaves and SPICE parents,
junction areas given, estimated wire loads), with the calibration logic in d_cosim, judged by
`signoff run signoff/vicinal_quad.toml` in a clean clone of this tree's first full run
(ss and tt at 0.5 GHz, pwrdn, mismatch, noise, logic, the planted fault) and by
`signoff sim signoff/vicinal_quad.toml top` for tt and ff at 0.8 GHz and ff at 0.5 GHz, whose
runs in that first CI run had hit the bench's time limit (raised since). No layout exists yet,
so no figure is extracted. That first CI run ended SIGNOFF FAIL only because three top runs hit
the bench's 40 minute limit; the limit is now 100 minutes, and `signoff/pending` lists every row
that is unmet or not built, so a run is signed off as SIGNOFF OPEN at best until those rows are
met.

| row | limit | tt 0.5 GHz | tt 0.8 GHz | worst over corners | status |
|---|---|---|---|---|---|
| function_tt (quad_ok) | 1 | 1 | 1 | 1 | met |
| function (quad_ok) | 1 at tt, ss, ff | 1 | 1 | 0 at ss, 0.8 GHz | pending: no lock at ss, 0.8 GHz |
| phase_error | <= 4 deg | 0.05 | 1.54 | 42.3 at ss, 0.8 GHz (no lock); 1.54 (tt, 0.8 GHz) where it locks; ff 0.41 / 0.92 at 0.5 / 0.8 GHz | pending |
| duty_i | 47 to 53 % | 49.8 | 49.2 | 49.2 to 50.7 | met |
| duty_q | 47 to 53 % | 49.8 | 49.9 | 48.1 (ss, 0.8 GHz, unlocked) to 49.9; 49.3 at ff, 0.8 GHz | met |
| lock_cycles | <= 32 | 25.5 | 28.5 | no lock at ss, 0.8 GHz | pending |
| lock_valid | 1 | 1 | 1 | 0 at ss, 0.8 GHz | pending |
| idd (tt, 0.8 GHz) | <= 3 mA | | 3.66 | | pending: locks on tap 1 with 32 caps |
| ipd (ff, 1.98 V, 100 C) | <= 20 uA | | | 11.9 (clock stopped high and low) | met |
| sigma (tt, 0.8 GHz, 30 samples) | <= 1.5 deg | | 0.92 | | met |
| sigma_stretch | <= 1.0 deg (stretch) | | 0.92 | | met |
| phase_noise (estimate from .noise) | <= -150 dBc/Hz (stretch) | | -136.1 | -131.9 at ss | missed (stretch, gates nothing) |
| model_agreement | <= 1 deg | | | | pending: no model yet |
| logic_bench | 0 failures | | | 0 | met |
| logic_reset | 0 unknown outputs | | | 0 | met |
| flow_violations, flow_setup, flow_hold | 0, >= 0, >= 0 | | | | pending: no flow yet |

The planted fault (the 90 degree interpolator's enable tied high) raises the power-down current
past its limit and is caught by the ipd row.

![outputs after lock](doc/top_tt_0p5ghz.png)

The plot (made by `tools/plot_top.py` from the top bench's waveform at tt and 0.5 GHz in the
first CI run) shows the four outputs rail to rail in the order 0-90-180-270 after lock, and
cal_done rising about 26 calibration clocks after rst_n.

CPU time, one thread: the top bench about 24 min at tt and 0.8 GHz (longer at ff, and longer
again when six run together), which misses the 15 min planned; a mismatch sample (signal path
and detector search) 1 to 3 min; the noise estimate about 4 min; the block benches 13 s
(inbuf) to 580 s (a full delay-line sweep).

## Tools and commands

The project needs the machine's `signoff` command (sign-off of every row of the
specification), ngspice with XSPICE and d_cosim for Icarus, Icarus Verilog, xschem, the sky130A
kit under `$PDK_ROOT`, Python 3 with numpy and pytest, and GNU make. Only a run of
`signoff run` whose last line is SIGNOFF PASS is signed off; SIGNOFF OPEN means that every
failing item stands in `signoff/pending` with its reason.

| command | what it does |
|---|---|
| `make sim` | netlists the leaves, compiles the logic and runs the top bench at typical and 0.8 GHz, printing its figures |
| `make test` | builds everything from source, runs the pytest tests, then `signoff run` on each configuration in `signoff/`, and prints `signoff/pending` |
| `make bench-inbuf`, `make bench-dly-tune`, `make bench-pd`, `make bench-pi` | block benches, whose results are recorded in `doc/` |
| `make logic` | the Icarus bench of the calibration logic alone |

CI (`.ci/run`) installs what the project uses and runs `make test`.

## Signal interface

| signal | direction | domain | description |
|---|---|---|---|
| clk_p, clk_n | in | avdd | differential input clock, 0.5 to 0.8 GHz, rail to rail |
| en | in | avdd | macro enable; low is power-down (rails parked, keepers and detector off, one interpolator branch off) |
| cal_clk | in | dvdd | calibration clock, 200 MHz |
| rst_n | in | dvdd | reset of the calibration logic, asserted asynchronously; a rising edge starts a calibration |
| ck0, ck90, ck180, ck270 | out | avdd | quadrature clocks, each sized for four sky130_fd_sc_hd flip-flop clock pins and 20 fF |
| cal_done | out | dvdd | calibration ended with a valid code |
| cal_err | out | dvdd | calibration failed: clock too fast for the shortest setting, too slow for the longest, silent detector, or the input clock stopped during the search |
| avdd, avss | supply | | analog supply, 1.62 to 1.98 V |
| dvdd, dvss | supply | | supply of the calibration logic and its buffers |

Pull en low whenever the input clock stops: with en high and the clock stopped, the 90 and
270 degree interpolators see their inputs at opposite levels and draw contention current
(`istop_ua` of the pwrdn bench). Calibration runs once after each release of rst_n, with the
input clock already running; the code then stays fixed.

## Key parameters

Figures from the runs above (schematic).

| parameter | min | typ | max | unit |
|---|---|---|---|---|
| input clock frequency | 0.5 | | 0.8 | GHz |
| supply avdd, dvdd | 1.62 | 1.8 | 1.98 | V |
| temperature | -20 | 27 | 100 | C |
| calibration clock | | 200 | | MHz |
| lock time, tt | | 25.5 to 28.5 | 32 | calibration clocks |
| supply current at 0.8 GHz, tt (load flip-flops excluded) | | 3.66 (over the limit, pending) | 3 | mA |
| power-down current, ff, 1.98 V, 100 C | | 11.9 | 20 | uA |
| current with en high and the clock stopped, ff (no limit) | | 2110 | | uA |
| I/Q phase-error sigma, tt, 0.8 GHz | | 0.92 | 1.5 | deg |
| fine delay Dt (tt, ss, ff) | 53 | 69 | 98 | ps |
| detector tie zone, tt (block bench) | | 1 | | ps |

## Views

| view | block | status |
|---|---|---|
| schematic | inbuf, keeper, dly_stage, tap_inv, dly_fine, pi, saff (xschem, `xschem/`) | first cut, simulated |
| schematic | dly_tune, pi_quad, pd, quad_core, vicinal_quad (SPICE, `spice/`) | first cut, simulated |
| RTL | cal_fsm (`rtl/cal_fsm.sv`) | simulated in Icarus and in ngspice through d_cosim |
| model | real-number model of phase error and duty cycle | not built |
| layout | pi_quad (Magic Tcl) | not drawn |
| extraction | pi_quad | not done |
| DRC | pi_quad | not run |
| LVS | pi_quad | not run |
| flow | cal_fsm through the kit's OpenROAD flow | not run |

## Files

| folder | contents |
|---|---|
| `xschem/` | leaf schematics and the keeper's symbol; netlisted by make into `build/sch/` |
| `spice/` | hand-written parents: dly_tune, pi_quad, pd, quad_core, vicinal_quad |
| `rtl/`, `tb/` | cal_fsm and its Icarus bench |
| `benches/` | top, pwrdn, mismatch and noise benches; block benches in `benches/blocks/` |
| `vq/` | phase, duty-cycle, current and noise measurements (pytest tests in `tests/`) |
| `signoff/` | the sign-off configuration, the locked limits and the pending list |
| `doc/` | datasheet records, design review, design failures |
| `tools/` | the block-bench runner and the logic bench's command |
