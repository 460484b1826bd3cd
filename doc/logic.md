# Calibration logic

cal_fsm runs the reverse binary search that calibrates the delay line, and around it the
controls that a tester and the rest of the chip need: a read-back of the tap and code, an
override that loads a tap and code and holds them, a recalibration request that reruns the
search without a reset, and a clock gate that stops the search's clock once it is done. The
search itself (rtl/cal_search.sv) is the one of the architecture's section 4, unchanged in
behaviour: three calibration clocks a decision, the detector's answer through a two-flop
synchroniser (rising edge, then falling edge), the input clock monitor, and the same err cases.
Two faults of the monitor were mended on the way: it no longer takes its own reset value for
an edge of the input clock, and it forgets its history while pd_en is low, when the divider is
held in reset (the record of design failures has both cases; the second was found by the top
bench's variant with en pulsed low mid-search).

The logic has two clock domains that share one clock pin. The free-running cal_clk clocks the
reset synchroniser, the synchronisers of en, recal and ovr_load, and the input clock monitor
(twenty flip-flops in all). The kit's clock gate (sky130_fd_sc_hd__dlclkp_1) makes
the search clock from it, and the search, its detector synchroniser and the outputs run on that.
The gate is open when

    gate_open = !en_sync || recal_rise || load_rise || !(done || err || held)

so the search clock stops on the clock after done, err or an override is taken, and starts again
while en is low or for the one clock that carries a request's rising edge. Because en is
synchronised on the free-running clock, pulling en low after lock still resets the search, even
with the input clock stopped (the design review's RV7).

## Ports

Ports are listed in declaration order, which is also the order in which the top level wires
them through d_cosim (MSB first within a bus).

| signal | direction | domain | description |
|---|---|---|---|
| clk | in | cal_clk, 200 MHz | calibration clock, free-running |
| rst_n | in | asynchronous | reset, asserted asynchronously, released on the second clk edge |
| en | in | asynchronous, two-flop synchroniser | low holds the search at its start (tap 4, code all ones, pd_en low) |
| recal | in | asynchronous, two-flop synchroniser | a rising edge reruns the search from the start |
| ovr_load | in | asynchronous, two-flop synchroniser | a rising edge loads ovr_tap and ovr_code and holds them |
| ovr_tap[1:0] | in | steady while loaded | tap index of the override (0 is tap 1, 3 is tap 4) |
| ovr_code[5:0] | in | steady while loaded | code of the override |
| early | in | asynchronous, two-flop synchroniser | detector: replica short |
| late | in | asynchronous, two-flop synchroniser | detector: replica long |
| ref_div | in | asynchronous, three-flop edge detector | input clock divided by eight, for the clock monitor |
| tap[3:0] | out | search clock | one-hot tap select (tap[0] is tap 1) |
| cap[5:0] | out | search clock | code applied to the capacitor banks |
| pd_en | out | search clock | detector enable, high during a search |
| done | out | search clock | the search locked |
| err | out | search clock | the search failed, or the input clock stopped during it |
| rb_tap[1:0] | out | search clock | read-back: index of the tap in use (0 is tap 1) |
| rb_code[5:0] | out | search clock | read-back: code in use |

The override decodes ovr_tap to the one-hot tap bus, so no override can select two taps.

## Sequences

Every request acts on its rising edge, on the third rising clk edge after it, and must stay high
for at least two clk periods. ovr_tap and ovr_code must be steady from the rising edge of
ovr_load until four clk periods after it. When several act on the same clock, en low wins over a
recalibration, which wins over an override.

| sequence | what the logic does |
|---|---|
| reset | every output known while rst_n is low: tap 4, code 63, pd_en, done and err low, read-back 3 and 63 |
| lock | the search starts on the first clock with en high and ends with done or err within 32 clocks (22 to 30 in the bench); the search clock then stops |
| en low after lock | the gate opens, the search returns to its start and done clears; en high reruns the search, whatever the input clock did meanwhile |
| recal | the search returns to its start and reruns, one clock later than after en; a request held high reruns it once. From the request to done took up to 31 clocks in the bench (tap 2 at ss) |
| recal after err | as above; err clears without a reset |
| override | tap and cap take the loaded values, pd_en, done and err go low, and the search clock stops until en low, a recalibration or a reset |

For example, a tester that wants tap 2 at code 42 sets ovr_tap = 1 and ovr_code = 42, raises
ovr_load for two clocks, and reads rb_tap = 1 and rb_code = 42 from the third clock on.

## Timing structure

The detector's answer leaves the synchroniser's second flip-flop on the falling edge and
decides the registers on the next rising edge, half a clock later. With the search written as
one block, this half-cycle path missed setup by 1.46 ns at the slow corner after global routing.
The search is therefore written as a function of the answer (step), evaluated for the three
answers from registers that settled a whole clock earlier; the synchronised answer only picks
one of the three, in cal_answer, through two of the kit's inverting multiplexers a bit. Only the
fields that an answer can decide pass through cal_answer. Two more changes shortened the
whole-clock paths without changing the search: the monitor's active flag is registered from
the next values of its edge detector and idle count, and the code register was dropped, since
within a code trial the code equals cap with the bit under test set.

## Testbench

tb/cal_fsm_tb.sv drives cal_fsm with the real-number model (model/vq_model.sv), once for each
of the parameter files model/params/tt.txt, ss.txt and ff.txt; tools/logic_bench.py runs the
three and adds up the failures and the unknown outputs. Every case is compared trial by trial
with an ideal search of the same model, and after every lock or error the bench checks that
the setting holds, that the search clock stays stopped for eight clocks, and that the read-back
shows the tap index and code in use. A monitor counts high pulses of the search clock shorter
than half a calibration clock. The cases are:

- a sweep at 0.8, 0.68, 0.6 and 0.5 GHz, expected to end as the model's ideal search ends;
- a line with its code spans cut to 3 % (tap 3 early at all ones after tap 4 read late, at tt);
- the detector forced always early, always late and silent;
- en low at reset release, en pulsed low mid-search for four clocks and, at four phases of the
  divider, for two clocks, the input clock starting late and stopping
  mid-search;
- after lock: the input clock stopped, en low and high, the clock back at 0.5 GHz (RV7); the same
  with en low for two clocks and high again before the clock returns;
- recalibration after lock at a new frequency, held high, after err and mid-search;
- override of each tap index after lock, then a recalibration; override mid-search, then en;
- recalibration, override and en changing on the calibration clock's rising edge;
- the reset test, which counts every output bit that is X or Z during and after reset.

The bench's divider follows quad_core's: it is held at 0 while pd_en is low and stands still
while en is low or the input clock is stopped, and its first edge comes four input periods after
it is released.

The sequences run at 0.68 GHz and move to 0.5 GHz, since the model locks at both at every
corner. At ss and 0.8 GHz the model's R(1, 0) lies 2.6 ps past half a period, just outside its
tie zone, so the ideal search and cal_fsm both end in err there; the sweep checks that they
agree.

## What was run

| run | command | result | time |
|---|---|---|---|
| logic bench | `signoff sim signoff/vicinal_quad.toml logic --corner tt --out build/runs/logic` | failures 0, unknown outputs 0, 37 cases at each of tt, ss and ff | 2 s |
| original bench on the new RTL | the bench of the previous landing, with the new inputs tied low | every line identical to the previous RTL's | 0.2 s |
| random comparison with the previous RTL | 400,000 clocks of random early, late, ref_div, en and reset, outputs compared every clock | 0 mismatches, 238 locks, 386 errors | 19 s |
| planted fault | tests/faults/cal_en_sync_gated.patch applied to a copy, logic bench | 18 failures, the six cases at each corner that pull en low after done, err or an override (the RV7 relock among them) | 1 s |
| synthesis | `python3 -m pytest tests/test_flow_synth.py` (Yosys with the slang front end) | no latch but the clock gate | 1 s |
| flow | `signoff sim signoff/vicinal_quad.toml flow --corner tt --out build/runs/flow` | the table below | 6 min 6 s (8.0 CPU minutes, two threads) |
| flow readers | `python3 -m pytest tests/test_flow_report.py` | 16 passed | 1 s |

The original bench and the random comparison were run once, by hand, in a scratch folder, on
the RTL of flow run 5 below, before the monitor's reset was mended; they are not part of CI.

## Flow

flow/run.py takes the RTL through ORFS's stock flow for sky130hd (flow/config.mk,
flow/constraint.sdc) in build/flow, or in $SIGNOFF_DIR under signoff. The SDC sets a 5 ns clock,
0.1 ns of clock uncertainty and a 5 % derate (early 0.95, late 1.05) on cells and nets. The
asynchronous inputs and the override's data get 1 ns of input delay and no hold check, since
they land on synchronisers or are steady when sampled. The flow repairs at the slow and fast
Liberty corners together (CORNERS = slow fast). After the flow, flow/corners.tcl reads the
routed database and the flow's own parasitics and reports each corner, and run.py checks that
the worst of them equals the flow's own worst slack.

The figures below come from the routed layout of run 7 below (`signoff sim signoff/vicinal_quad.toml flow --corner tt --out build/runs/flow2`),
with the parasitics that the flow extracted from it (OpenRCX).

| figure | slow (ss_100C_1v60) | fast (ff_n40C_1v95) |
|---|---|---|
| setup slack | 0.023 ns | 1.591 ns |
| hold slack | 0.313 ns | 0.098 ns |
| power | 1.09 mW | 1.57 mW |

| figure | value |
|---|---|
| cells | 576, tap cells included |
| cell area | 4422 um2 |
| routing DRC violations | 0 |
| antenna violations | 0 |

The setup slack at the slow corner is small. It sits on the half-cycle path from the detector
synchroniser, and took five runs to close (runs 1 to 5 with `python3 flow/run.py` in
build/flow, runs 6 and 7 under signoff). It moves by tens of ps with any change of the RTL, since
placement and routing move with it, so it is the figure to watch:

| run | change | setup slack, slow corner |
|---|---|---|
| 1 | the search as one always block, stock 1 um core margin | -1.46 ns after global routing; stopped in detailed routing with 6 violations at the die edge |
| 2 | the answer picks one of three next states in a kept module; 4 um core margin | -0.072 ns |
| 3 | the monitor's active flag registered | -0.079 ns |
| 4 | the tie selects last; the two multiplexers of each bit instantiated | -0.12 ns after global routing; stopped |
| 5 | only the decided fields through cal_answer, no code register, the monitor on the free-running clock | 0.065 ns |
| 6 | the monitor's edge detector counts only sampled stages | 0.068 ns |
| 7 | the monitor forgets its history while pd_en is low (final RTL) | 0.023 ns |

The power is the flow's report_power at each corner, with OpenSTA's default activity on the
inputs and the search clock counted as running, so it is the power while searching. After lock
the search clock stops, and what still toggles is the free-running domain (twenty flip-flops
and the clock gate). The power after lock was not computed.
