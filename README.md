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

RESULTS_TABLE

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

KEY_PARAMETERS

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
