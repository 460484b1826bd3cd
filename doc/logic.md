# Calibration logic

cal_fsm runs the reverse binary search that calibrates the delay line, and around it the controls
that a tester and the rest of the chip need: a read-back of the tap and code, an override that
loads a tap and code and holds them, a recalibration request that reruns the search without a
reset, and two clock gates, one that stops the whole logic while en is low and one that stops the
search's clock once it is done. The search itself (rtl/cal_search.sv) is the one of the
architecture's section 4, unchanged in behaviour: three calibration clocks a decision, the
detector's answer through a two-flop synchroniser (rising edge, then falling edge), the input
clock monitor, and the same err cases. Two faults of the monitor were mended on the way: it no
longer takes its own reset value for an edge of the input clock, and it forgets its history while
pd_en is low, when the divider is held in reset (the record of design failures has both cases;
the second was found by the top bench's variant with en pulsed low mid-search).

The logic has one clock pin and two clock gates in series on it. The kit's clock gate
(sky130_fd_sc_hd__dlclkp_1) at the root passes cal_clk only while en is high, and en low resets
every register together with rst_n, so in power-down no register and no clock net toggles. Behind
that gate run the reset synchroniser, the synchronisers of recal and ovr_load, and the input clock
monitor (eighteen flip-flops). A second clock gate of the same cell makes the search clock, and
the search, its detector synchroniser and the outputs run on that. The search gate is open when

    gate_open = recal_rise || load_rise || !(done || err || held)

so the search clock stops on the clock after done, err or an override is taken, and starts again
for the one clock that carries a request's rising edge, or after en or rst_n returns the search
to its start. Because en acts as a reset, pulling en low after lock resets the search at once,
even with the input clock and cal_clk stopped (the design review's RV7).

en is asynchronous to cal_clk. The root gate latches it while cal_clk is low, so en moving while
cal_clk is high cuts no pulse, and after en rises the first edges meet only the synchronisers as
they leave reset. The search leaves its start on the third cal_clk edge after en rises, as it did
when en passed a two-flop synchroniser, so the lock time is unchanged.

## Ports

Ports are listed in declaration order, which is also the order in which the top level wires
them through d_cosim (MSB first within a bus).

| signal | direction | domain | description |
|---|---|---|---|
| clk | in | cal_clk, 200 MHz | calibration clock, free-running; reaches no register while en is low |
| rst_n | in | asynchronous | reset, asserted asynchronously, released on the second clk edge |
| en | in | asynchronous | low stops the logic's clock and resets it as rst_n does (tap 4, code all ones, pd_en low) |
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
recalibration, which wins over an override. A request that is still high when en rises counts
as a rising edge, as after a reset.

| sequence | what the logic does |
|---|---|
| reset | every output known while rst_n is low: tap 4, code 63, pd_en, done and err low, read-back 3 and 63 |
| lock | the search starts on the first clock with en high and ends with done or err within 32 clocks (22 to 30 in the bench); the search clock then stops |
| en low after lock | the logic's clock stops and every register is reset at once, so done clears; en high reruns the search, whatever the input clock did meanwhile |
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
one of the three, in cal_answer, through two levels of the kit's inverting multiplexers a bit.
The synchroniser's flip-flops drive the selects themselves: late picks between the tie and one
answer on each side (three multiplexers a bit), and early then picks the side, so no gate that
combines the two lies on the path. Each bit reads one sample of each flip-flop, so a metastable
flip-flop can only turn an answer into a tie or into its own reading, as before. Only the fields
that an answer can decide pass through cal_answer. Two more changes shortened the
whole-clock paths without changing the search: the monitor's active flag is registered from
the next values of its edge detector and idle count, and the code register was dropped, since
within a code trial the code equals cap with the bit under test set.

## Testbench

tb/cal_fsm_tb.sv drives cal_fsm with the real-number model (model/vq_model.sv), once for each
of the parameter files model/params/tt.txt, ss.txt and ff.txt; tools/logic_bench.py runs the
three and adds up the failures and the unknown outputs. Every case is compared trial by trial
with an ideal search of the same model, and after every lock or error the bench checks that
the setting holds, that the search clock stays stopped for eight clocks, and that the read-back
shows the tap index and code in use. A monitor counts high pulses shorter than half a
calibration clock on the search clock and on the root gate's clock. en is asynchronous, so a
fall of en on a clock edge can cut the root clock's pulse in the same instant; that pulse comes
with the reset of every register and is not counted. The reset test drives rst_n and en low from
the start, as at power-up. The cases are:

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
| random comparison, root gate | 400,000 clocks of random early, late, ref_div, recal, ovr_load and reset with en high, against the RTL before the root gate | 0 mismatches, 361 locks, 710 errors | 14 s |
| model top, root gate | model/vq_model_top.sv with the stored tt, ss and ff parameters at 0.5 and 0.8 GHz, against the RTL before the root gate | identical output | 1 s |
| planted fault | tests/faults/cal_en_not_in_reset.patch applied to a copy, logic bench | 33 failures: the en cases at every corner, which keep done with the old code or resume the old search | 1 s |
| synthesis | `python3 -m pytest tests/test_flow_synth.py` (Yosys with the slang front end) | no latch but the two clock gates | 1 s |
| transistor netlist | `make logic-spice` (tools/logic_spice.py) | 359 kit cells, 48 flip-flops, two clock gates | 3 s |
| flow | `signoff sim signoff/vicinal_quad.toml flow --corner tt --out build/runs/flow_new2` | the table below | 4 min (7.9 CPU minutes, two threads) |
| flow readers | `python3 -m pytest tests/test_flow_report.py` | 16 passed | 1 s |

The first two comparisons were run once, by hand, in a scratch folder, on the RTL of flow run 5
below, before the monitor's reset was mended; the two against the RTL before the root gate were
run the same way on the final RTL. None is part of CI.

## Flow

flow/run.py takes the RTL through ORFS's stock flow for sky130hd (flow/config.mk,
flow/constraint.sdc) in build/flow, or in $SIGNOFF_DIR under signoff. The SDC sets a 5 ns clock,
0.1 ns of clock uncertainty and a 5 % derate (early 0.95, late 1.05) on cells and nets. The
asynchronous inputs and the override's data get 1 ns of input delay and no hold check, since
they land on synchronisers or are steady when sampled. The flow repairs at the slow and fast
Liberty corners together (CORNERS = slow fast). After the flow, flow/corners.tcl reads the
routed database and the flow's own parasitics and reports each corner, and run.py checks that
the worst of them equals the flow's own worst slack.

The figures below come from the routed layout of run 9 below (`signoff sim signoff/vicinal_quad.toml flow --corner tt --out build/runs/flow_new2`),
with the parasitics that the flow extracted from it (OpenRCX).

| figure | slow (ss_100C_1v60) | fast (ff_n40C_1v95) |
|---|---|---|
| setup slack | 0.131 ns | 1.657 ns |
| hold slack | 0.302 ns | 0.085 ns |
| power | 0.91 mW | 1.30 mW |

| figure | value |
|---|---|
| cells | 588, tap cells included |
| cell area | 4428 um2 |
| routing DRC violations | 0 |
| antenna violations | 0 |

The setup slack at the slow corner is small. It sits on the half-cycle path from the detector
synchroniser, and took five runs to close (runs 1 to 5 with `python3 flow/run.py` in
build/flow, runs 6 to 9 under signoff). It moves by tens of ps with any change of the RTL, since
placement and routing move with it, so it is the figure to watch:

| run | change | setup slack, slow corner |
|---|---|---|
| 1 | the search as one always block, stock 1 um core margin | -1.46 ns after global routing; stopped in detailed routing with 6 violations at the die edge |
| 2 | the answer picks one of three next states in a kept module; 4 um core margin | -0.072 ns |
| 3 | the monitor's active flag registered | -0.079 ns |
| 4 | the tie selects last; the two multiplexers of each bit instantiated | -0.12 ns after global routing; stopped |
| 5 | only the decided fields through cal_answer, no code register, the monitor on the free-running clock | 0.065 ns |
| 6 | the monitor's edge detector counts only sampled stages | 0.068 ns |
| 7 | the monitor forgets its history while pd_en is low | 0.023 ns |
| 8 | the root clock gate on en, en in the reset | -0.0003 ns |
| 9 | three multiplexers a bit, selected by the synchroniser's flip-flops (final RTL) | 0.131 ns |

The power is the flow's report_power at each corner, with OpenSTA's default activity on the
inputs and the search clock counted as running, so it is the power while searching. After lock
the search clock stops, and what still toggles is the domain behind the root gate (eighteen
flip-flops and the search gate); the power after lock was not computed. In power-down only the
root gate's own clock input toggles. In the routed block cal_clk reaches that gate's CLK pin
with no buffer ahead of it, and the clock tree starts behind it.

The power-down bench runs the logic on transistors: make synthesises the RTL with Yosys onto the
kit's cells in the order of the flow's own synthesis (tools/logic_spice.py) and writes it as a
subcircuit of the kit's cell netlists, build/logic/cal_fsm.spice, which the bench includes in
place of the d_cosim view (spice/cal_fsm_cosim.spice). That netlist has no clock tree and no
wires. At ff, 1.98 V and 100 C with cal_clk running and en low, the root gate alone draws
1.7 uA (a deck of the gate by itself, by hand).
