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
- **Supply current over the limit at tt, 0.8 GHz.** The present netlist locks on tap 1 with
  code 32 (R(2, 0) lies just above half a period), and the switched caps raise the current to
  3.66 mA against 3 mA. The taps' ranges must move so that 0.8 GHz at tt falls on tap 2 or 3
  with few caps, as the reverse search intends.
- **No lock at ss and 0.8 GHz.** The search ends in err at tap 1, code 0, because the shortest
  replica is longer than half a period there (tap multiplexer, see above).
- **Noise bench: sweeps of the whole circuit.** Finding trip points by DC sweeps ran every
  point through the whole core. Fix: self-biased copies (input tied to output) give the trip
  points of the inverting stages in one operating point; only the non-inverting interpolator
  is swept, coarsely. `.noise` also needs `ac 1` on its input source, or it aborts.
- **A detector with a wide tie zone biases the lock short.** A first stand-in detector with a
  sampling aperture near 50 ps gave a tie zone of about 100 ps, and because a tie keeps the bit
  cleared the search locked with D about 30 ps before N0 (residue at 86 % of its allowance).
  Fix: the detector's own design (see its bench record) narrowed the tie zone; with it the
  residue is 6 % of the allowance at tt.
