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
- **Tap multiplexer far slower than planned.** The tri-state multiplexer takes about 110 ps at
  tt against the plan's 30 ps, because it drives three multiplexer drains, the keeper, the fine
  delay and an interpolator. With it the shortest replica R(1, 0) is 726 ps at ss, against
  T/2 = 625 ps at 0.8 GHz, so the line cannot lock at ss and 0.8 GHz. See "Reach at ss" in the
  delay-line bench record for the attempts.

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
