# Input buffer and fine delay: block bench results

The input buffer (inbuf) has two stages per rail. The first is a NAND2 of the clock input and en,
the same gate on both rails, so that with en low both rails park at one level (P0 and N0 low).
The second is an exact copy of the fine delay's inverters (Wn 2.4 um, Wp 8.0 um, L 0.15 um) with
the shared keeper cell, so that P0/N0 and B have one edge rate and one source impedance. The
fine delay (dly_fine) is that inverter pair with the keeper across its outputs. It inverts, so
B = A + Dt is taken from its outn.

## Bench

The active bench drives inp and inn from complementary 0 to vdd trapezoidal clocks with 100 ps
edges through 200 ohm, with 30 fF at each pin. One inbuf gives P0/N0. A second copy of inbuf
gives A/A' and feeds the fine delay, so that the fine delay sees a realistic input edge. Each
rail of every output carries these loads:

| node | load per rail |
|---|---|
| P0, N0 | dly_stage input (the current schematic, code 0), 4 fF interpolator input, 3 fF detector input, 10 fF wire |
| A, A' | fine delay input, 4 fF interpolator input, 3 fF wire |
| B, B' | dly_stage input (code 0), two 4 fF interpolator inputs, 3 fF detector dummy, 3 fF wire |

Figures are taken at the fifth period. Supply currents are averaged over four whole periods. The
inbuf copy, the loads and the dly_stage instances sit on their own supply and are not counted.
The power-down bench holds en low, stops the clock high for 20 ns and then low for 20 ns, and
averages the supply current over the last 10 ns of each interval.

```
python3 tools/run_block.py CORNER benches/blocks/inbuf.sp fclk=0.8e9
python3 tools/run_block.py ff benches/blocks/inbuf_pwrdn.sp
```

## Results

All figures come from the schematic netlists (xschem, no layout parasitics), run with the
commands above on the present netlist (fine delay and inbuf output stage Wn 2.4 / Wp 8.0 um,
four-stage dly_stage load). The first landing's figures, with the 1.4 / 4.6 um fine delay, gave
Dt of 69, 98 and 53 ps at tt, ss and ff.

| figure | tt 0.8 GHz | tt 0.5 GHz | ss 0.8 GHz | ff 0.8 GHz |
|---|---|---|---|---|
| rail skew N0 - P0 - T/2 (ps) | 0.00 | 0.00 | -0.01 | 0.00 |
| N0 rise / fall, 10-90 % (ps) | 87 / 79 | 87 / 79 | 112 / 88 | 78 / 76 |
| B rise / fall, 10-90 % (ps) | 74 / 70 | 74 / 70 | 95 / 77 | 67 / 68 |
| fine delay Dt, A to B at 50 % (ps) | 46.5 | 46.5 | 68.2 | 36.9 |
| P0 duty cycle (%) | 49.77 | 49.86 | 49.46 | 49.98 |
| inbuf current (uA) | 182 | 114 | 158 | 214 |
| fine delay current, one instance (uA) | 128 | 80 | 110 | 148 |
| CPU time (s) | 13.3 | 21.7 | 14.5 | 14.6 |

The same command at the crossings (0.8 GHz), run once outside CI:

| figure | ss_hot | ff_cold | ff_hot_lowv | ss_rc_low | ff_rc_high |
|---|---|---|---|---|---|
| rail skew N0 - P0 - T/2 (ps) | 0.00 | 0.00 | 0.00 | -0.01 | 0.00 |
| N0 rise / fall, 10-90 % (ps) | 114 / 113 | 70 / 62 | 95 / 90 | 112 / 88 | 78 / 76 |
| B rise / fall, 10-90 % (ps) | 94 / 98 | 59 / 55 | 80 / 80 | 95 / 77 | 67 / 68 |
| fine delay Dt (ps) | 48.8 | 42.0 | 43.4 | 68.2 | 36.9 |
| P0 duty cycle (%) | 48.71 | 50.35 | 49.64 | 49.45 | 49.98 |
| inbuf current (uA) | 165 | 202 | 169 | 158 | 214 |
| CPU time (s) | 12.5 | 12.4 | 11.8 | 10.9 | 12.9 |

The buffer works at every crossing, and P0's duty cycle stays within 1.3 % of 50 %. Dt in this
bench is shorter than on the replica chain (51 ps at tt in the delay-line rules deck), because
here B carries the first landing's light interpolator estimate (4 fF) instead of a whole
interpolator input.

Power-down at ff (1.98 V, 100 C), en low, clock stopped high and low (CPU time 4.1 s):

| clock stopped | inbuf (nA) | fine delay (nA) |
|---|---|---|
| high | 1270 | 0.62 |
| low | 1275 | 0.62 |

Both rails of inbuf park low and the keepers are off, so this is leakage only. The off 8.0 um
PMOS devices of the output stage set it. The fine delay's outputs park high in this bench, and
its off NMOS devices leak far less.

## Notes

The notes below were taken on the first landing's netlist (fine delay Wn 1.4 / Wp 4.6 um).

- The rail skew is zero to within the simulator's resolution because the two rails, their
  loads and the sources are identical here. The figure is there for mismatch runs and for loads
  that are not equal.
- N0 is about 8 ps slower than B on the rising edge at tt. The cause is the load, not the cell.
  A variant of the tt run at 0.8 GHz with the wire on P0/N0 cut to B's total (c_wire_in = 7 fF)
  gave N0 109 / 97 ps against B 109 / 99 ps. Equal wire on P0/N0 and B, or a small dummy on B,
  removes the difference.
- The fine delay's edges are about 1.4 to 1.6 times Dt at tt. An inverter chain gives a delay of
  about 0.7 of its own 10-90 % edge, so Dt = 70 ps and edges much slower than 100 ps cannot both
  be had from this cell.
- P0's duty cycle stays within 0.52 % of 50 % at the corners run. Each stage's rise/fall error
  changes sign between ss (-20 C) and ff (100 C), and the two stages cancel only in part
  because the output stage is loaded far more heavily than the NAND.
