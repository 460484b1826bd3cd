# Input buffer and fine delay: block bench results

The input buffer (inbuf) has two stages per rail. The first is a NAND2 of the clock input and en,
the same gate on both rails, so that with en low both rails park at one level (P0 and N0 low).
The second is an exact copy of the fine delay's inverters (Wn 1.4 um, Wp 4.6 um, L 0.15 um) with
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
commands above. The dly_stage load is the schematic as it stood at the time of the run (input
inverter Wn 3.3 um, Wp 6.6 um).

| figure | tt 0.8 GHz | tt 0.5 GHz | ss 0.8 GHz | ff 0.8 GHz | ss_hot 0.8 GHz |
|---|---|---|---|---|---|
| rail skew N0 - P0 - T/2 (ps) | 0.00 | 0.00 | -0.02 | 0.01 | -0.01 |
| N0 rise / fall, 10-90 % (ps) | 117 / 105 | 117 / 105 | 155 / 120 | 100 / 102 | 148 / 152 |
| B rise / fall, 10-90 % (ps) | 109 / 99 | 109 / 99 | 141 / 114 | 95 / 95 | 137 / 141 |
| fine delay Dt, A to B at 50 % (ps) | 68.8 | 68.9 | 98.0 | 53.4 | 85.0 |
| P0 duty cycle (%) | 50.15 | 50.09 | 49.48 | 50.48 | 49.85 |
| inbuf current (uA) | 149 | 93 | 129 | 173 | 134 |
| fine delay current, one instance (uA) | 109 | 68 | 94 | 126 | 98 |
| CPU time (s) | 14.1 | 20.6 | 13.9 | 12.8 | 13.4 |

At tt and 0.8 GHz the two fine delays (DF1 and DF2) take 218 uA against their 0.25 mA budget
in the architecture plan, and inbuf takes 149 uA against 0.35 mA.

Power-down at ff (1.98 V, 100 C), en low, clock stopped high and low (CPU time 4.5 s):

| clock stopped | inbuf (nA) | fine delay (nA) |
|---|---|---|
| high | 551 | 0.36 |
| low | 555 | 0.36 |

Both rails of inbuf park low and the keepers are off, so this is leakage only. The off 4.6 um
PMOS devices of the output stage set it. The fine delay's outputs park high in this bench, and
its off NMOS devices leak far less.

## Notes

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
