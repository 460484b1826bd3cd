# Phase detector (saff, pd): block bench results

The detector tells the calibration logic whether the replica output D rose before or after N0.
It has two sense-amplifier flip-flops (saff). early is a saff clocked by N0 that samples D, so
it reads 1 when D rose first (replica short). late is a saff clocked by D that samples N0, so
it reads 1 when N0 rose first (replica long). Both equal is a tie.

Each saff is a StrongARM latch followed by a NOR SR latch. rst clears q to 0, which is the tie
state. A few details differ from a textbook StrongARM, and each one fixed a failure seen on the
way (see the notes):

- d and db reach the input pair through one inverter each (2/5 um), crossed over so that the
  polarity is kept. Its delay matches the sense amplifier's aperture, the time from the clock's
  50 % crossing to the moment the decision is taken, so that the threshold sits at zero skew.
- The internal nodes x1 and x2 are not precharged, which keeps the aperture short.
- Weak bypass devices (0.42/2 um) give both sides a path to the tail after the data has
  steered the input pair to one side, so that a decision near the threshold regenerates.
- Inverters buffer the latch outputs before the SR latch, so that the latch sees a load that
  does not depend on the SR latch's state.

| device | W / L (um) |
|---|---|
| tail | 8 / 0.15 |
| input pair | 4 / 0.15 |
| cross-coupled NMOS / PMOS | 1 / 0.15, 0.84 / 0.15 |
| precharge of the outputs | 1.5 / 0.15 |
| data inverters | 2 and 5 / 0.15 |
| bypass | 0.42 / 2 |
| buffers | 0.42 and 1 / 0.15 |
| NOR SR latch | 0.84 and 2 / 0.15 |

In pd every input passes through the same gate pair, a sky130_fd_sc_hd__nand2_4 with en and a
sky130_fd_sc_hd__inv_8. Each gated net drives one clock pin and one data pin: two dummy saff
instances, held in reset with their inputs parked apart, put a clock pin on db and p0. With en
low the gated nets are low, the sense amplifiers stay in precharge and both outputs are
cleared (early = late = 0).

## Bench

N0/P0 and D/Db come from complementary 100 ps trapezoidal sources through two bench inverters
with 16 fF on the node, which gives 117 ps edges (10-90 %) at tt. D runs at a period 1 ps
longer than N0 (0.8 GHz), so the skew D - N0 steps from -50 ps to +50 ps by 1 ps every
period. en is low until just before the first edge. Each output drives the D pin of a
sky130_fd_sc_hd__dfxtp_1 (the synchroniser) and 2 fF.

A flip-flop's output changes once, in the period where the skew crosses its threshold. The
threshold is the mean of the skews measured at the pd pins in that period and in the one
before, so it is known to within 0.5 ps. The figures are:

- early_threshold_ps and late_threshold_ps; tie_zone_ps is the distance between them and
  detector_offset_ps their mean.
- The decision time, from the clock pin of the flip-flop to its output at vdd/2, in the
  period where it flips (within 0.5 ps of its threshold) and, for early, in the first period
  (50 ps from it).
- Mid-rail time, the total time each output spends between 20 % and 80 % of vdd over the sweep.
- The supply current of pd averaged over the sweep (while the search runs; pd is disabled
  after lock).

```
python3 tools/run_block.py CORNER benches/blocks/pd_skew.sp fclk=0.8e9
```

## Results

All figures come from the schematic netlists (xschem, no layout parasitics), one run of the
command above at each corner.

| figure | tt | ss | ff | ff_hot_lowv |
|---|---|---|---|---|
| early threshold (ps) | +0.5 | -2.5 | +0.5 | +1.5 |
| late threshold (ps) | -0.5 | +2.5 | -0.5 | -1.5 |
| tie zone (ps) | 1.0 | 5.0 | 1.0 | 3.0 |
| detector offset (ps) | 0.0 | 0.0 | 0.0 | 0.0 |
| decision time at the threshold, early / late (ps) | 422 / 525 | 747 / 824 | 290 / 394 | 398 / 581 |
| decision time 50 ps from the threshold (ps) | 384 | 573 | 303 | 400 |
| mid-rail time, early / late (ps) | 55 / 130 | 64 / 191 | 60 / 111 | 64 / 139 |
| D edges at the pins, rise / fall (ps) | 117 / 118 | 161 / 141 | 103 / 108 | 123 / 131 |
| pd current while enabled (uA) | 585 | 491 | 706 | 539 |
| CPU time (s) | 189 | 177 | 161 | 148 |

At tt and ff both flip-flops flip in the same 1 ps step, so the tie zone is below the sweep's
resolution. At ss the two thresholds lie 5 ps apart with neither flip-flop firing between them,
and at ff_hot_lowv 3 ps apart with both firing. The detector offset is zero at every corner
because the bench, the gating and the loads are symmetric; mismatch moves it (below). Over the
whole sweep each output spends 55 to 191 ps between 20 % and 80 % of vdd, about one edge's
worth, so no output hangs at mid-rail. late is the slower one because its output rises, through
the NOR latch's three PMOS in series.

## Crossings

The same command at the crossings of the specification's ranges, run once outside CI on the
schematic (the netlist of the first landing, which this block keeps): slow and hot (ss_hot: ss,
1.62 V, 100 C), fast and cold (ff_cold: ff, 1.98 V, -20 C), passives against transistors
(ss_rc_low: ss with res and cap low; ff_rc_high: ff with res and cap high). ff_hot_lowv is in the
table above.

| figure | ss_hot | ff_cold | ss_rc_low | ff_rc_high |
|---|---|---|---|---|
| early threshold (ps) | -1.5 | -0.5 | -2.5 | +0.5 |
| late threshold (ps) | +1.5 | +0.5 | +2.5 | -0.5 |
| tie zone (ps) | 3.0 | 1.0 | 5.0 | 1.0 |
| detector offset (ps) | 0.0 | 0.0 | 0.0 | 0.0 |
| decision time at the threshold, early / late (ps) | 665 / 804 | 261 / 405 | 747 / 824 | 290 / 394 |
| mid-rail time, early / late (ps) | 81 / 174 | 45 / 106 | 64 / 191 | 60 / 111 |
| D edges at the pins, rise / fall (ps) | 148 / 177 | 100 / 87 | 161 / 141 | 103 / 108 |
| pd current while enabled (uA) | 517 | 652 | 491 | 706 |
| CPU time (s) | 176 | 166 | 206 | 224 |

The detector works at every crossing: both flip-flops resolve, no output hangs at mid-rail, and
the widest tie zone (5 ps at ss and ss_rc_low) stays far inside the residue allowance of half
the fine delay. Nothing needed mending, so no crossing row was added for this block.

## Notes

- Mismatch: in 12-sample runs with the kit's mismatch models at tt (one-off decks, sweep
  -25 to +25 ps, not kept in the project, run before the dummies' inputs were parked apart),
  the detector offset had a sigma of 2.9 ps with nand2_4 gating and 3.9 ps with nand2_2. The
  plan allows 1.4 ps. The tie zone stayed at 0 to
  3 ps in every sample. The NAND stage is a large part of the sigma (doubling it took 1 ps
  off); larger data inverters and input pair are the next candidates.
- Near the threshold the decision takes up to 824 ps from the pin edge at ss, about as long as
  the clock stays high at the flip-flop (half a period plus the gate delay). The synchroniser
  samples two calibration clocks later.
- The input capacitance of a pd pin is about 8 fF (tt), against the 3 fF that the inbuf bench
  assumes.
- With en low, pd draws 1.4 uA at ff, 1.98 V, 100 C with the inputs stopped high or low, and
  2.4 uA with en high (one-off deck, not kept in the project).
- A reverse sweep (skew from +30 to -30 ps) moved each threshold by about 2 ps at ss in an
  earlier version of the flip-flop, so the flip-flop keeps a little memory of its last
  decision. The final version was not swept in reverse.
