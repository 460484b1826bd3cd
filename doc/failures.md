# Design failures

Each failure met while designing, with its cause and the fix that the design carries. Figures
come from schematic simulations in ngspice (block benches under `benches/blocks/`, run with
`tools/run_block.py`) unless a note says otherwise.

## Input buffer and fine delay

- **Slow, lopsided edges with Wp = 2 Wn.** dly_fine at 0.7/1.4 um gave Dt = 135 ps, N0 edges of
  237/147 ps and 48.8 % duty at tt. Cause: the kit's pfet needs about 3.3 times the nfet's
  width for equal rise and fall. Fix: Wp/Wn of 3.3 in dly_fine and in inbuf's output stage.
- **NAND offset between the rails.** With inbuf's NAND at 1.4/1.4 um, A' fell 29 ps after A
  rose, which added to Dt and gave 52.4 % duty. Cause: the stacked nmos pull-down is faster
  than the single pmos pull-up. Fix: NAND at Wn 1.2 / Wp 2.6 um, offset about 1 ps.
- **Keeper instance that netlists to nothing.** A `C {keeper.sch}` instance produced no line
  and no warning, because a schematic used as its own symbol has an empty symbol block. Fix: a
  `keeper.sym` of type primitive, so the leaves instantiate the shared keeper and xschem does not
  copy its subcircuit into each leaf's netlist.
- **Fine delay sized for the wrong load.** Sized for the plan's dly_stage input (Wn 1.0 /
  Wp 2.0 um), Dt rose from 71 to 86 ps on the real stage (3.6 / 7.2 um). Fix: the block bench
  loads the fine delay with a real dly_stage instance, and the inverters went to 1.4 / 4.6 um.
- **A second keeper on the NAND outputs** did not narrow the duty spread (ss 49.47 %, ff
  50.62 %) and cost 17 uA, so it was dropped.

## Tunable delay element

- **Fingered devices stopped ngspice.** A bit-5 switch of W 13.44 um with nf 32 ended the run
  with a BSIM4 error. Cause: ngspice picks the model bin by total width while BSIM4 then works
  with the width of one finger, outside that bin. Fix: nf = 1 on every device.
- **Off switches loading the stage.** With full-width switches, 63 off drains added about 20 fF
  to each stage node, which lengthened R(3, 0) and raised the current by about 20 %. Fix: from
  bit 2 up each unit gets a quarter of a minimum switch, and W/L doubles per bit from bit 0
  (0.42/0.6 um), so that every unit sees the same switch RC. With quarter switches only from
  bit 2 up, the code 3 to 4 step had fallen to 0.35 ps.
- **Code span too wide at ss.** The span rule (R(k, 63) - R(k, 0) < 2 R(k, 0)) failed by 74 ps
  at ss with Wn 3.3 um. Cause: ss pairs slow devices with the cap-high corner, where a MIM unit
  is 31 % larger, so the span grows 1.9 times while the fixed delay grows 1.44 times. Fix:
  Wn 3.6 um, which lowers the slope about 10 %.
- **Fingered devices give wrong currents.** ngspice picks the model bin by total width and then
  evaluates one finger, so nf = 2 gives wrong currents (at ff a 4 um pfet with nf = 2 carried
  38 % less than two 2 um devices). The stage driver and the multiplexer's enable pair in this
  netlist still use nf = 2; the fix (nf = 1 with folded junction areas) has run only in the
  delay-line bench so far and is recorded there as attempt 5.
- **Tap multiplexer far slower than planned.** The tri-state multiplexer takes about 110 ps at
  tt against the plan's 30 ps, because it drives three multiplexer drains, the keeper, the fine
  delay and an interpolator. With it the shortest replica R(1, 0) is 726 ps at ss, against
  T/2 = 625 ps at 0.8 GHz, so the line cannot lock at ss and 0.8 GHz. See "Reach at ss" in the
  delay-line bench record for the attempts.

## Interpolators and phase detector

- **Detector tie zone of 30 to 60 ps.** Slow gated clocks (inv_2) and precharged internal nodes
  made the sense amplifier sample long after the clock edge. Fix: inv_8 after each gating
  NAND, an 8 um tail, internal nodes not precharged.
- **Erratic decisions at ss and a falsely small tie zone at tt.** A 0.42 um output precharge
  could not restore the latch outputs within half a period. Fix: 1.5 um.
- **Hysteresis of about 5 ps at ss.** The NAND SR latch's input load depends on its state.
  Fix: buffered latch outputs into a NOR SR latch with reset; hysteresis about 2 ps.
- **Remaining tie zone of 13 to 43 ps.** The amplifier samples later than the clock's 50 %
  point. Fix: d and db reach the input pair through one inverter each, crossed over, whose delay
  matches that lag.
- **Decisions near the threshold lingering 300 to 950 ps.** Once the data had swung, one side of
  the latch had no path to the tail. Fix: weak bypass devices (0.42 / 2 um); the output's time at
  mid-rail fell from about 280 to about 60 ps.
- **Asymmetric dummy load in the detector.** One dummy put a clock pin on D' and a data pin on
  P0, which broke the N0/D symmetry. Fix: two clock-pin dummies. With equal inputs a dummy sat
  at its balance point and drew current; its inputs are now tied apart.
- **Interpolator duty-cycle share at the corners.** With wide devices the interpolator's own
  duty error is +0.73 % at ss and -0.98 % at ff against a 0.5 % budget, because the trip points
  move with the corner. Narrow devices cut it but had six times the mismatch, so it is left open;
  the input buffer moves the other way, and the top bench judges the whole path.
- **Detector offset under mismatch.** One-off runs gave a timing-offset sigma of 2.9 ps with
  nand2_4 gating and 3.9 ps with nand2_2 (the design), against a 1.4 ps budget. Open: larger
  data inverters and input pair are the next candidates.
- **Falling-edge measure caught the wrong edge** in the interpolator bench. Fix: the measure
  starts at the preceding rising edge.
- **Input loads larger than assumed.** An interpolator input is about 11 fF and a detector pin
  about 8 fF, against 4 and 3 fF in the input buffer's first sizing; the delay line and the
  input buffer are to be rechecked against them.

## Benches and tools

- **Comparison operators in ngspice's control language.** `<` and `>` in a `let` are output
  redirections, so a polarity check read 0 every time. Fix: `lt`, `gt` and `eq`.
- **alter lost after reset.** `alterparam` followed by `reset` reloads the circuit and drops
  earlier `alter` commands, so a tap select was lost. Fix: `alter` after `reset`.
- **A deck's own .param default wins.** ngspice keeps the last definition, so a default in the
  deck overrode the value given on the command line. Fix: benches take such parameters only
  from the command line (or from signoff's `at`).
- **Measures in a deck with a control block.** Results of `.meas` lines were not visible to
  `let` in the control block. Fix: the measures are written in the control block, with values
  passed in by `.csparam`.
- **cal_fsm in Icarus.** Icarus 13 rejects `inside`, variable part-selects of queue elements and
  automatic variables in an always block, and an enum assigned from a ternary; the logic and
  its bench use plain comparisons, temporaries and if/else. A reset held from time zero gives
  Icarus no negedge, so the bench drives rst_n from X to 0 to start the reset test.

## Whole circuit

- **Top bench slower than planned.** The top bench (reset, calibration, ten periods) took 24 min
  of CPU at tt and 0.8 GHz against the plan's 15 min. Cause: ngspice cuts the truncation
  tolerance (trtol) to 1 for the whole circuit as soon as an XSPICE device is present (the
  d_cosim logic and its bridges), and `.option trtol` does not undo it; dropping the 10 ps
  step limit made it slower still (4.0 against 2.8 min for 30 ns). Fix so far: reset released
  at 5 ns, the transient ends ten periods after the 32nd calibration clock, and the dummy of the
  detector's input on B is its input gate alone instead of a whole detector. Still above the
  plan's 15 min; the CPU times of the CI run are recorded in the README.
- **Lock on tap 2 costs phase error.** With an earlier detector input load, the line locked on
  tap 2, code 2 at tt and 0.8 GHz and the phase error was 4.0 deg (schematic,
  `signoff sim ... top --corner tt`), against 0.7 deg when an earlier sizing locked on tap 3 and
  1.5 deg with the present netlist, which locks on tap 1. Cause: tap 2 reads the other rail's stage-2 node
  (the parity fix of DR1), so the A and C edges start from N0 and B' falling instead of P0 and
  B rising, and the rise/fall skew of the pseudo-differential rails enters ck90 - ck0. Not yet
  fixed: the skew between complementary edges of inbuf and dly_fine must come down, or tap 2
  must be reached from its own rail with another inversion.
  Mended since: every tap reads its own rail, taps 2 and 4 through one more inversion in the
  multiplexer (0.31 deg on tap 2 at tt in the taps bench, CI run of 66cf317).
- **Supply current over the limit at tt, 0.8 GHz.** The present netlist locks on tap 1 with
  code 32 (R(2, 0) lies just above half a period), and the switched caps raise the current to
  3.66 mA against 3 mA. The taps' ranges must move so that 0.8 GHz at tt falls on tap 2 or 3
  with few caps, as the reverse search intends.
  Mended since: four stages a rail with the reverse search landing on tap 3 at tt and 0.8 GHz,
  the even-tap NANDs and the stage-4 header (2.76 mA, CI run of 66cf317).
- **No lock at ss and 0.8 GHz.** The search ends in err at tap 1, code 0, because the shortest
  replica is longer than half a period there (tap multiplexer, see above).
  Mended since: the four-stage line with low-Vt pull-downs locks there on tap 1, code 4, outside
  the tie zone (CI run of 66cf317). Its reach margin in place is still short of the 580 ps rule
  (see the entries on the extracted interpolator core below).
- **Noise bench: sweeps of the whole circuit.** Finding trip points by DC sweeps ran every
  point through the whole core. Fix: self-biased copies (input tied to output) give the trip
  points of the inverting stages in one operating point; only the non-inverting interpolator
  is swept, coarsely. `.noise` also needs `ac 1` on its input source, or it aborts.
- **A detector with a wide tie zone biases the lock short.** A first stand-in detector with a
  sampling aperture near 50 ps gave a tie zone of about 100 ps, and because a tie keeps the bit
  cleared the search locked with D about 30 ps before N0 (residue at 86 % of its allowance).
  Fix: the detector's own design (see its bench record) narrowed the tie zone; with it the
  residue is 6 % of the allowance at tt.

## Interpolator core layout

- **Inputs coupled to each other and to mix.** The first drawing of pi_quad had the a, b and mix
  tracks next to each other in the gate channel, which gave 2.1 fF from a to b and 2.2 fF from b
  to mix in the C-only extraction. Fix: a quiet track between each pair (a, vss tie, b, en,
  mix). In the present drawing the couplings are 0.90 fF (a to b) and 0.35 fF (b to mix).
- **An output coupled into its neighbour's input.** Each output's met3 line ran 5.5 um from the
  input line of the pi to its right, with 0.13 fF between them. ck0 saw c switching there and
  ck90 saw cb, so I and Q differed, and the interp bench gave 0.21 deg at ss and 0.8 GHz
  (extracted layout, `signoff sim signoff/pi_quad.toml interp`). Fix: a met3 shield to vss at
  every boundary between two pi. The bench now gives at most 0.0017 deg at every corner.
- **Drawn inputs lengthen Dt.** In the first drawing each pi input carried 7.5 fF of wire
  besides its gates, and the interp bench's Dt grew from 74.5 ps on the schematic to 98.2 ps
  extracted (tt, 0.8 GHz). Cause: the met3 input line and met2 tracks that ran across the whole
  pi. Fix, in part: every local track now ends at its last via, which leaves 5.4 fF and a Dt of
  89.9 ps at tt and 119.9 ps at ss (99.1 ps on the schematic). Not yet fixed: the input buffer's
  bench still assumes 4 fF per interpolator input, and the delay line's shortest replica, which
  already misses half a period at ss and 0.8 GHz, grows with Dt once the top bench simulates
  the layout.
- **Transmission-gate multiplexer no faster than the tri-state one.** The four-stage element with
  one transmission gate a tap into one output inverter gave R(1, 0) of 664 to 688 ps at ss over
  nine sizings (copies of the delay-line rules deck, tap 1, code 0), against 646 ps for the
  committed tri-state netlist in the same chain and 600 ps required. Cause: the gate and the
  inverter are two stages, and the shared node they add loads the stage node. Not fixed: the
  transmission-gate multiplexer is kept for its single edge rate, and the reach row at ss stays
  unmet (delay-line bench record).
- **Equal banks on four stages.** With the same bank on every stage the tap-4 span at tt was
  1370 ps against 2 R(4, 0) of 1304 ps (span margin -66 ps, rules deck, tt), and any slope low
  enough for the span rule at ss left R(4, 63) short of 1050 ps at ff. Half-weight banks on
  stages 2 to 4 gave 948 ps at ff. Fix: stage 2 at half weight, stages 1, 3 and 4 at full
  weight, and a 32 fF load on the tap-4 inputs, switched in by tap 4 alone, that keeps tap 4 out
  of the band at ss (R(4, 0) 1056 ps at ss, R(4, 63) 1096 ps at ff, rules deck).
- **Rise and fall apart on odd taps.** With Wp = 2 Wn in the stages, DT1's tap-1 rise and fall
  were 139 and 180 ps at tt (201 and 268 ps at ss). Taps 1 and 3 pass an odd number of stages and
  keep one stage's imbalance, which shifts the duty cycle of A and B. Wp = 3 Wn in the stages
  and 2.25 Wn in the output inverter held it within 7 ps at tt, but at ss fall lagged rise by 9 to
  19 ps at the codes the search picks and by 33 ps on tap 4. Fix: Wp = 1.67 Wn in the output
  inverter, whose strong pull-down offsets the slower edges the stages hand on at ss (figures in
  the delay-line bench record).
- **Block bench at 20 CPU s a point.** The delay-line sweep limited the step to 5 ps over three
  periods after 3 ns of settling, 2200 time points a point. Fix: one period after 1 ns, a 10 ps
  limit (R reads 1.5 ps longer) and 5 ns after the last edge, so that tap 4 at code 63 still
  settles at ss: about 6 CPU s a point.
- **Short code list missed the largest step.** The rules deck took tap 4's steps at the LSB and
  the carries up to 31 to 32 (21.5 ps at tt), but the sweep over every code put the largest step
  at 55 to 56 (24.7 ps at tt): the stage delay per unit grows with the code as the edges slow.
  At ss the 31-to-32 step alone was 48 ps against Dt/2 of 53 ps. Fix: 55 to 56 joins both code
  lists, and the stage driver went from Wn 1.5 to 1.6 um a finger, which gave 44 ps at ss with
  55 to 56 included.

## Calibration logic and top level with four taps

- **Nine decisions took 30.7 calibration clocks.** With four taps the longest search (taps 4, 3
  and 2 late, then six code bits) locked 30.7 clocks after reset release in the logic bench,
  against 29 planned. Cause: the clock monitor flagged the input clock as running one clock
  after its synchroniser saw an edge, and the first trial waited for it. Fix: an edge seen in
  the current clock counts at once. The same case now takes 29.7 clocks from the release (29
  from the first clock edge).
- **A waveform vector named c.** Two top runs (tt at 0.8 GHz and ss at 0.6 GHz, about 17 CPU
  minutes each) ended with "Vectors v(clk_p) and c have different lengths" and wrote no
  waveform, after `let c = v(xvq.xcore.c)` was added for the Q interpolator's input. The vector
  c did not hold the node's waveform. Fix: wrdata takes v(xvq.xcore.c) directly. A 12 ns copy
  of the deck under `signoff sim` (about 70 s) shows whether wrdata writes before a long run.
- **Top bench over its CPU budget.** With `xtrtol=7` and the loads as one m = 4 instance the
  top bench took 1082 s at tt and 0.8 GHz (first four-stage line) against 1809 s with the old
  settings, and 1078 s on the present line, against the 600 s budget. Cause: the four-stage
  elements, whose stage count grew by a third. Not fixed: the settings are used up, and the
  10 ps step limit stays.
- **The detector's gating moves the lock point.** At tt the search read D - N0 = +2.5 ps at
  the final code, and after lock, with pd_en low, the same code gave -3.3 ps (the first
  four-stage line: +5.5 ps against -0.2 ps). D moves about 6 ps earlier once the detector is
  gated off. Not analysed or fixed. It fits in the residue allowance at tt, but the residue
  budget does not list it.
- **Tap 2 at ss: a large residue on falling edges.** At ss and 0.6 GHz the search locks on tap 2 with
  D 7.0 ps after N0 on rising edges and 36.9 ps before it on falling edges, and the phase error
  is 3.17 deg (limit 4) with 51.4 % duty on Q (`signoff sim ... top --corner ss --at
  fclk=600e6`, schematic). Cause: the complementary-edge skews of the input buffer and DF1
  that tap 2 brings in (RV2). Not fixed: it belongs to the input buffer and fine delay.
  Mended since: own-rail taps (0.37 deg at ss and 0.6 GHz on tap 2, CI run of 66cf317).
- **A floating node in the noise bench.** The load of the tap stage's noise copy had its en pin
  on a node that nothing else drove, so the operating point was singular at that node and fell
  back to a transient one. Fix: en of that load on avdd. The estimate at tt, 0.8 GHz moved from
  -139.5 to -139.4 dBc/Hz (`signoff sim ... noise --corner tt --at fclk=800e6`, schematic,
  315 s of CPU).

## Shortest replica at ss, second pass

- **Reach at ss mended by the fine delay.** With the element at its best, R(1, 0) stayed at 664
  to 688 ps at ss. Cause: the fine delay (Wn 1.4 / Wp 4.6 um) took 103 ps a copy at ss into its
  real loads, and it sits twice in the shortest replica. Fix: the fine delay and inbuf's output
  stage at Wn 2.4 / Wp 8.0 um (R(1, 0) 591 ps at ss, 586 ps at ss_hot, rules deck). The shorter
  Dt first brought tap 4 into the band at ss with steps above Dt/2 (R(4, 0) 962 ps with the
  32 fF tap-4 load), so the tap-4 load grew to 71 fF (R(4, 0) 1113 ps at ss, 1011 ps at
  ss_hot). At ff_rc_high tap 4's largest step stayed at 1.06 times Dt/2 (delay-line bench record,
  attempts 11 to 16) until the own-rail line of the fifth landing (0.83).
- **Probes of the schematic's inner nets in the extracted core.** The first top runs with pi_quad
  from its layout (six corners, about 26 CPU minutes each) ended with "no such vector mix0" and
  no figures, because the bench saved v(xvq.xcore.xpi.xck0.mix), a net of the schematic's
  hierarchy. Cause: the extraction is flat, and the net is named xck0_mix there. Fix: the top
  bench probes the flat names, and a 12 ns copy of the deck under `signoff sim` (about a minute)
  is run before a long run whenever the probes change.

## Calibration logic and its flow

- **The bench's detector missed a second change of setting.** After a recalibration the search
  goes to its start and to the first tap test on consecutive clocks, 5 ns apart, and the bench's
  detector answered for the first of the two, since its always block was still waiting out its
  5 to 8 ns and never saw the second. The search read late where the model said early, and the
  trials differed from the ideal search. Fix: each change of setting schedules its own answer,
  and only the latest is shown.
- **A bench that hung on a missed request.** `wait (done || err || $realtime - start > limit)`
  never times out, because a wait is only evaluated again when one of its signals changes. With
  the planted fault, done stayed set and the bench ran until the runner's time-out. Fix: every
  wait with a limit is a fork of the wait and a delay, joined on the first.
- **Half-cycle path from the detector synchroniser.** The answer leaves the second flip-flop on
  the falling edge and decides the search on the next rising edge. With the search as one
  always block, the path was 1.46 ns short at the slow corner after global routing (the flow's
  own report). Fix: the next state is computed for each of the three answers and the answer
  picks one in cal_answer. Kept as RTL, synthesis folded that choice into a half adder and a
  deeper tree (-0.55 ns at the slow corner on the synthesised netlist with ideal clocks), so the two multiplexers of each
  bit are the kit's cells, instantiated. The runs after each step are listed in the logic record.
- **Stale clock monitor after the gate.** On the gated clock, the input clock monitor kept the
  history of the moment the gate closed, so a search restarted with the input clock still
  stopped could see an old edge, count the clock as running, and end in err where the previous
  logic waited. A random comparison with the previous RTL (400,000 clocks) found 10,577
  mismatched clocks, and none with the gate held open. Fix: the monitor runs ahead of the
  search's gate (now on the clock that only en stops), and the comparison then found none. The logic bench keeps the case that
  showed it (after lock, the input clock stopped and en low for two clocks), which ended in err
  with the monitor on the gated clock.
- **Routing violations at the die edge.** With the stock 1 um core margin, met3 pins at the right
  edge sat next to the power grid's via stacks beside the last met4 stripe, and the router still
  had 6 spacing violations between VSS and those pins after 32 iterations, when the run was
  stopped. Fix: a 4 um core margin, with which the route ends clean.
- **SystemVerilog that the flow's default front end rejects.** Yosys' own Verilog reader stopped at
  a function that returns a packed struct. Fix: the flow reads the RTL with the slang front end
  (SYNTH_HDL_FRONTEND = slang), which the kit's Yosys has built in.
- **A fake input clock edge after reset.** The monitor's edge detector resets to 000, so with the
  divided clock stopped high its first sample looked like an edge and the monitor counted the
  input clock as running for four clocks. Around the model at ss and 0.5 GHz, with the input
  clock starting 27 ns after reset release, the search took its first tap test on the silent
  detector's tie, stayed on tap 4 and locked at code 56, a period off (the logic bench's "clock
  starting late" case, which the replica used before had passed by the divider's phase). This
  was in the previous logic too. Fix: each stage of the edge detector counts only once it holds
  a sample of ref_div.
- **A restarted search that ended in err after a short en pulse.** The top bench's variant 3
  (tt, 0.8 GHz, en low from 60 to 70 ns, in the middle of the search) ended with cal_err and no
  lock. en low parks the input buffer and resets the search, and pd_en low resets the divider,
  so the divided clock stops, with one more edge as the divider enters reset. The monitor on the
  free-running clock still counted those edges, so the restarted search saw the clock as
  running at once, and when that history ran out before the first edge of the released divider
  reached the monitor, it took the gap for a clock that stopped mid-search. The logic bench had
  missed it because its divider ran on whatever pd_en and en did, and its en pulse lasted four
  clocks. Fix: the monitor forgets its history while pd_en is low; the bench's divider now
  follows pd_en and en, and four new cases pull en low for two clocks at different phases of the
  divider (nine failures over tt, ss and ff on the previous RTL, none after the fix).
- **Two top-bench variants that would have run for seconds of circuit time.** Variants 6 and 7
  (input duty cycle, clk_n skew) took the default of en's rise, 2 s, as their event, and the
  deck's stop time follows the event, so their transients were set to run to 2 s. They were
  stopped after 63 CPU minutes (the others took about 20). Fix: their event is the release of
  reset.

- **The logic clocked on in power-down.** en passed a synchroniser on cal_clk, and the search
  clock's gate opened while en was low, so all 48 flip-flops toggled at 200 MHz with the macro
  off. The power-down bench had missed it because the logic ran in d_cosim, which draws no
  current. With the RTL synthesised onto the kit's cells and simulated on transistors at ff,
  1.98 V and 100 C, cal_clk running, the bench read 162.3 uA against 20 uA (`signoff sim` of the
  pwrdn bench on e40f755, schematic blocks with pi_quad extracted). Fix: the kit's
  clock gate at the root passes cal_clk only while en is high, and en low resets every register
  with rst_n. The bench reads 18.7 uA (CI run of 329e6ba), of which the root gate's own clock
  input takes about 1.7 uA (a deck of the gate alone at ff, by hand).
- **Setup slack lost to the root gate.** With the root gate in the clock path, the half-cycle
  path from the detector synchroniser missed setup at the slow corner by 0.3 ps after routing
  (flow run 8 in the logic record):
  the synchronised early and late met in an XNOR for the tie, which then drove every bit's last
  multiplexer through a buffer. Fix: three multiplexers a bit selected by the two flip-flops
  themselves (late picks between the tie and an answer on each side, early picks the side),
  which gave 0.131 ns (flow run 9, and the CI run of 329e6ba).
- **A reset test blind to en.** The logic bench declared en low from before time 0, so en never
  made an edge, and with en in the reset the registers stayed unknown (21 unknown outputs at
  each corner). In hardware en low holds the registers in reset as a level. Fix: the reset test
  drives en low at time 0 with rst_n, as at power-up.

## Model bench

- **Replica as a sum of bit weights.** At tt, tap 3, code 31 came 34 ps above R(3, 0) plus the
  single-bit steps (delay line in place, `signoff sim ... model`, first version of the bench).
  Cause: a loaded stage hands a slower edge to the next one, so the steps grow with the code.
  Fix: each edge is fitted as code0 + linear c + square c^2 + odd (c mod 2) over codes 0, 1, 8,
  31 and 32. The worst miss is 0.4 ps at tt and ff and 1.2 ps at ss.
- **First edges of the delay line.** A's first rise after the operating point came 60 ps late at
  tt, and at ss, tap 4 the narrow first pulse that this leaves was lost in DT2, so the edge count
  was off by one and R(4, 0) read 2393 ps instead of 1143 ps. Fix: the input clock's first high
  phase lasts a whole period, and the figures come from the third edges.
- **Fine delays that lead.** At ff, tap 4 and at ss, tap 4, code 31 the rails that feed a fine
  delay are skewed by more than its own delay, so D rose before C (ff) or fell before C (ss).
  The first measurement took that for a pairing error and stopped. Fix: a fine delay may lie
  within half a period either way, and the path's spacings are taken signed.
- **Model misses the lock at ss.** At ss and 0.8 GHz R(1, 0) lies at T/2 + 2 ps, inside the
  detector's 5 ps tie zone, and the top bench locks on tap 1, code 0. The model puts the
  residue at 2.57 ps against a late threshold of 2.50 ps, so its search ends in err and the
  bench gives no figures. The line run reads R(1, 0) 1.1 ps above the path's steady value (it
  moved 0.17 ps from the second to the third edge), and the detector's thresholds are known to
  0.5 ps. From the fourth edges and in 0.25 ps steps it was still 2.37 against 2.11 ps. Cause:
  the detector's bench drivers gave D and N0 the same 112 ps edges, where quad_core gives 67
  and 89 ps. Fix: the detector runs from copies of inbuf and dly_fine with their loads in the
  core. Its thresholds at ss are +3.60 and +5.61 ps, the model locks on tap 1, code 1 and
  err_deg is 0.265 deg. Open: the top bench locks on tap 1, code 0 (a tie at code 0).
- **No reach margin at ss and 0.8 GHz in place.** The delay-line rules deck gives R(1, 0) = 591
  ps at ss on its replica chain, 34 ps under half a period at 0.8 GHz, but the model bench, which
  runs the line inside quad_core with its real loads, gives 627 ps, 2.4 ps past half a period.
  The top bench at ss and 0.8 GHz locks on tap 1, code 0 only because the detector reads that
  residue as a tie (lock_valid is met, 0.07 of half the fine delay). Cause: the rules deck loads
  the chain with estimates (3 fF for the detector, 30 fF for the flip-flops) that are lighter
  than quad_core's interpolator inputs, dummy loads and wires. Open: the reach rule of the
  crossings configuration is optimistic by about 36 ps at ss; a part slower than ss, or a clock
  faster than 0.8 GHz there, ends the search with cal_err. The datasheet says so. Making the line
  shorter at ss moves every tap and rule, and was not tried in this landing.

## Drift after calibration

Figures from the drift bench (`signoff sim ... drift`, schematic blocks with pi_quad from its
C-only extraction).

  Mended in part since: the rules deck runs quad_core itself with the extracted interpolator
  core, so its reach is the one the search sees (606.5 ps at ss, CI run of 66cf317, listed).
- **Supply drift past the interpolator's range.** With the code found at one end of 1.62 to
  1.98 V and held at the other, R moves by -192 / +290 ps at tt and 0.8 GHz and by -325 /
  +485 ps at 0.5 GHz, which puts the Q interpolator's spacing at +206 / -229 ps and +321 /
  -431 ps, far past its linear range of about 70 ps. The phase error reaches 15.6 and 21.4 deg.
  Cause: the delay line's delay moves by 31 to 48 % over the supply range, more than the 20 to
  25 % that the kit's Liberty gave for a gate. Fix: none in the design (three attempts in the
  drift bench record); the datasheet states the supply window within which the code holds.
- **Static error close to the limit on tap 4.** With the code found where it runs, tap 4 gave
  3.53 deg at tt, 1.98 V, 27 C, 0.8 GHz, 3.60 deg at ff, 0.8 GHz and 3.09 deg at tt, 100 C,
  0.5 GHz, against 0.1 to 1.8 deg on taps 1 to 3. Cause: on tap 4 the rising-edge spacing
  N0 - C is 2 to 11 ps while B - A is 31 to 45 ps, which is the complementary-edge skew term
  of the rails that start A and C (RV2). Open: it belongs to the input buffer and the fine
  delay, and leaves ff only 0.4 deg for temperature drift (3.99 deg at ff, 0.8 GHz).

## CI time

Figures from `signoff sim` runs of single benches at one corner on the same netlist (schematic
blocks, pi_quad from its C-only extraction); the CI time record in `doc/` has each pair.

  Mended since: own-rail taps (0.30 deg on tap 4 at tt in the taps bench, CI run of 66cf317).
- **One CI run too long for two cores.** The clean-clone CI run of f105e7a took 445 CPU minutes,
  which two cores would need about 223 minutes to finish, against CI's 120. Cause: every bench
  simulated more than its figures read. The top bench ran 26 to 40 periods after lock to the end
  of the longest possible search, the mismatch path twelve periods, every trim-search trial six
  periods of the whole core, and the planted DF2 fault reran the model bench at three corners.
  Fix: KLU in every transient, windows cut to what each figure reads, the trim searches and the
  model's line sweep on the delay line alone with its loads, and the fault on a short bench.
- **Trim searches on the whole core.** Each trial of the drift and taps searches simulated all of
  quad_core for six periods, though it reads only D and N0 at the first N0 edge after 3.5
  periods. Fix: drift's searches and the model's line sweep run on quad_line, built at run time
  from quad_core's netlist without the detector and its divider, and every trial stops one period
  after its probe. The residues agree with the whole core's to 0.001 ps. Dropping the output
  flip-flops as well moved them by up to 0.006 ps, so the line keeps them.
- **Planted fault on a long bench.** The DF2 dummy-load fault reran the model bench (about 730
  CPU s) at three corners, 36 of CI's CPU minutes. Fix: a fine bench runs the line in place for
  four periods at tap 3, code 5 and prints Dt' - Dt (about 25 CPU s a corner); the fault is
  judged by its row, fine_mismatch, and moves it from -4.7 to -25.7 ps at tt.
- **Noise bench sweeping the whole core.** The DC sweep of the interpolator's noise copy from 0.3
  to 1.5 V took 144 of 200 CPU s a corner, at about 50 Newton iterations a point of the whole
  circuit. Fix: the sweep covers 0.4 to 0.6 of the supply on the same 5 mV grid, where the trip
  lies at every corner, and a trip outside it stops the deck. KLU runs the transient and the
  operating points, and Sparse is set again before `.noise`. Every figure and spectrum is
  unchanged at tt, ss and ff.
- **Power-down current read through en's edge.** The ipd window ended at the midpoint of en's
  rising edge, so it took in the charge that the edge couples into the supply and read 16.9 uA
  where the current with en low is 17.7 uA (ff, both clock levels). Fix: the window ends where en
  leaves 1 % of the supply (`vq.measure.pwrdn_figures`, with a test whose edge couples a spike
  into the supply).

## Delay line with own-rail taps and reach in place

- **Rules deck lighter than the core.** The rules deck ran the element pair on a replica chain
  with the detector pins as 3 fF and no divider or output flops, and gave R(1, 0) = 591 ps at ss
  where the line in quad_core gave 627 ps. Fix: the deck instantiates quad_core and reads R on
  its inner nodes, so it sees exactly the loads that the search sees.
- **Bottom plates missing from the schematic.** The kit models cap_mim_m3_1 as a bare capacitor,
  so the schematic never saw the met3 plates: about 16 fF on each stage node at code 0. Once
  estimated (0.3 fF a unit) and run in place, R(1, 0) at ss went to 656 ps, 76 ps over the 580 ps
  target. Fix: low-Vt NMOS in the stage drivers, the multiplexer's signal path and the output
  stages of the fine delays and inbuf's copy, which shorten the fixed part of the delay most at
  the slow corners (579 ps), with stage 2 at full weight to give back the long reach at ff.
- **A small own-rail inverter.** The first own-rail multiplexer had a 2.0 / 1.0 um inverter on
  taps 2 and 4, which drives the shared node of four gates and the output inverter. R(2, 0) came
  out above R(3, 0) (1117 against 966 ps at ss). Fix: 6.0 / 3.0 um with a low-Vt NMOS. Its own
  delay still leaves taps 1 and 2 without overlap at the fast corners, outside the band, and
  that rule is listed as open.
- **Low-Vt on everything.** Low-Vt stage drivers alone shorten the code span as much as the fixed
  delay, so both reaches moved together (ss R(1, 0) 578 ps, ff_cold R(4, 63) 1016 ps). The ratio
  of the two reaches is what has to grow. Fix: full weight on stage 2 adds a unit of span to
  taps 2 to 4 without touching R(1, 0).
- **Current over its limit once the bottom plates were counted.** With the estimate in place
  and an inverter on each even tap, the top bench drew 3.15 mA at tt, 0.8 GHz against 3 mA. A
  short current deck of the line in place put 0.33 mA on the bottom plates and 0.23 mA on the
  own-rail inverters, which ran while their taps were off. Fix: NANDs with the tap's select in
  place of the inverters, and a header on stage 4's drivers that only tap 4 turns on, so at the
  tap-3 lock neither moves (2.76 mA).
- **Stopping stage 4 with a gate in its path.** A NAND with tap4 ahead of stage 4 stopped it
  just as well, but its sharp edge into stage 4 shortened tap 4's span, and ff_cold's R(4, 63)
  fell to 1049 ps against 1080. Fix: the header on the drivers' supply, which leaves the stage's
  input as it was.
- **Rules deck with the schematic interpolator core.** The rules deck ran quad_core with pi_quad
  from its schematic, while the top bench uses the extracted core, whose drawn inputs add about
  5.4 fF of wire to each of A, A', B, B', C and C'. In the CI run of ec3d919 the search at ss and
  0.8 GHz read tap 1, code 3 at +1.9 ps and locked on code 4, which put R(1, 0) in the whole
  circuit near 607 ps where the deck gave 579 ps. Fix: the deck takes the extracted core as the
  top bench does, and reads 606.5 ps at ss. The reach itself is not mended (next entry), and
  stays listed.
- **Reach bought with skew.** Low-Vt pull-downs of 3.6 to 4.8 um in the fine delays, whose low
  switching point takes A's slow rising edge early, brought R(1, 0) at ss back to 570 to 578 ps
  in place. But the skew between the fine delays' edges does not cancel between the rails. B's
  high phase shortened, and with it every output's duty cycle (47.77 % at ss, 0.8 GHz, and
  47.10 % in the drift bench's temperature case). D' fell so far ahead of D that the detector's
  early threshold moved by more than 5 ps, which took the static phase error at ss to 1.79 deg.
  Fix: none kept. The line stays as landed, and the reach in place with the extracted core is
  listed with its attempts (delay-line record, attempts 30 to 46). Less wire on the
  interpolator core's inputs is the next candidate.
