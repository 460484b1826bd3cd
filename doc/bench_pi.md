# Interpolator (pi, pi_quad): block bench results

The interpolator is the voltage-mode circuit of "Power Efficient LO Distribution and I/Q-Phase
Generation for Wireless Transceiver Systems", section 5.2.2. Two equal inverters drive one node
(mix), and an output inverter restores the edge. Every branch has a PMOS and an NMOS disable
device in series with its input devices. In branch a they follow en, and in branch b they are
tied on, so that with en low branch a is off, branch b still drives mix and the node never
floats. The cell is non-inverting: outp rises at the midpoint of the rising edges of a and b,
plus the intrinsic delay.

| device | W / L (um) | why |
|---|---|---|
| branch NMOS (input and disable) | 2 / 0.15 | mismatch |
| branch PMOS (input and disable) | 6.8 / 0.15 | 3.4 x the NMOS, which puts the stacked branch's trip point at vdd/2 |
| output inverter | 4 and 10.4 / 0.15 | about 2 x a branch; drives four flip-flop clocks and 20 fF in 44 to 52 ps |
| en inverter | 0.42 / 0.15 | static |

Every device is a single finger. pi_quad holds four separate pi instances (ck0 = pi(a, b),
ck180 = pi(ab, bb), ck90 = pi(c, n0), ck270 = pi(cb, p0)), with the earlier input of each pair
on the branch that en switches off.

## Bench

Each of the eight inputs of pi_quad is driven from a 100 ps trapezoidal source through two bench
inverters (0.42/1.4 um, then 0.84/2.8 um) with 16 fF on the node, which gives 122 ps edges
(10-90 %) at tt. The sources follow the calibrated timing at 0.8 GHz: A = T/4 - spacing,
B = T/4, C = T/2 - 70 ps, N0 = T/2, and the other rails are their complements. Each output
carries four sky130_fd_sc_hd__dfxtp_1 clock pins on their own supply and 20 fF of wire.

The control block sweeps the nominal spacing of A and B from 0 to 150 ps in 10 ps steps, one
transient each, and takes the edges in the second period at vdd/2. The figures are:

- E(spacing) = t(ck0) - (t(a) + t(b))/2 - t_intrinsic, for rising and falling edges, where
  t_intrinsic is the same difference at zero spacing. The spacing in the tables is the one
  measured at the pi inputs, which is about 2 ps wider than the nominal one because the inputs
  load each other.
- gain_max, the largest slope of ck0 - A against the spacing over one 10 ps step. It is 0.5
  while both branches share the node and 1 on a contention plateau.
- At 70 ps: duty cycle of the inputs and of every output, the interpolator's own share
  (duty_shift, output minus input), edge rates, and the supply current of pi_quad averaged over
  one whole period (output loads included, flip-flops on their own supply).

```
python3 tools/run_block.py CORNER benches/blocks/pi_transfer.sp fclk=0.8e9
```

## Results

All figures come from the schematic netlists (xschem, no layout parasitics), one run of the
command above at each corner.

| figure at 70 ps nominal spacing | tt | ss | ff | ss_hot |
|---|---|---|---|---|
| intrinsic delay, rise / fall (ps) | 97.4 / 96.0 | 142.5 / 149.3 | 79.0 / 67.6 | 141.2 / 137.6 |
| E at 72 ps, rise / fall (ps) | 2.1 / 2.6 | -3.1 / -0.7 | 6.6 / 5.8 | 1.0 / -0.1 |
| input edges, rise / fall (ps) | 122 / 123 | 170 / - | 107 / - | 158 / 186 |
| output edges, rise / fall (ps) | 52 / 44 | 67 / - | 48 / - | 67 / 59 |
| input duty cycle (%) | 50.38 | 49.24 | 50.48 | 50.19 |
| ck0 duty cycle (%) | 50.31 | 49.97 | 49.50 | 49.82 |
| interpolator share of duty cycle (%) | -0.07 | +0.73 | -0.98 | -0.38 |
| gain_max over 0 to 150 ps | 0.74 | 0.59 | 0.80 | 0.75 |
| pi_quad current at 0.8 GHz (uA) | 433 | 348 | 571 | 374 |
| CPU time (s) | 231 | 218 | 228 | 216 |

The four outputs have the same duty cycle to within 0.002 % at every corner, because the bench
drives them alike. The falling-edge rates at ss and ff are left out: they were taken before the
measure was given its present window and are not reliable.

E against the measured spacing (ps), rise / fall:

| spacing (ps) | tt | ss | ff | ss_hot |
|---|---|---|---|---|
| 10 | -0.1 / -0.1 | -0.1 / 0.0 | 0.1 / 0.1 | 0.0 / 0.0 |
| 31 | -0.2 / 0.1 | -1.0 / -0.4 | 1.1 / 1.1 | 0.0 / -0.3 |
| 52 | 0.4 / 1.0 | -2.3 / -0.8 | 3.2 / 3.0 | 0.2 / -0.3 |
| 72 | 2.1 / 2.6 | -3.1 / -0.7 | 6.6 / 5.8 | 1.0 / -0.1 |
| 92 | 5.0 / 5.3 | -3.5 / 0.3 | 11.1 / 9.3 | 2.9 / 0.4 |
| 102 | 6.8 / 7.0 | -3.5 / 1.1 | 13.7 / 11.3 | 4.2 / 0.9 |
| 131 | 13.5 / 13.7 | -2.3 / 5.6 | 22.3 / 18.1 | 9.7 / 3.1 |
| 150 | 18.7 / 19.5 | -0.5 / 10.2 | 28.7 / 23.2 | 14.5 / 5.4 |

At tt the transfer stays within 1 ps of the ideal midpoint up to 52 ps and bends smoothly
beyond, with no plateau up to 150 ps (gain_max 0.74). The calibrated spacing at each corner
(about 51 ps at ff, 70 ps at tt, up to 133 ps at ss) sits on the smooth part of its own curve.
Since I and Q see the same spacing after calibration, E cancels to first order.

## Crossings

The same command at the crossings, run once outside CI on the schematic (first-landing
netlist; the sizes have not changed since): fast and hot at low supply (ff_hot_lowv: ff, 1.62 V,
100 C), fast and cold (ff_cold: ff, 1.98 V, -20 C) and passives against transistors
(ss_rc_low: ss with res and cap low; ff_rc_high: ff with res and cap high). ss_hot is in the
table above.

| figure at 70 ps nominal spacing | ff_hot_lowv | ff_cold | ss_rc_low | ff_rc_high |
|---|---|---|---|---|
| intrinsic delay, rise / fall (ps) | 105.8 / 90.9 | 70.0 / 66.2 | 142.5 / 149.3 | 79.0 / 67.6 |
| E at 72 ps, rise / fall (ps) | 2.9 / 3.4 | 4.4 / 6.9 | -3.1 / -0.7 | 6.6 / 5.8 |
| input edges, rise / fall (ps) | 130 / 135 | 102 / 90 | 170 / 148 | 107 / 110 |
| output edges, rise / fall (ps) | 57 / 49 | 42 / 34 | 67 / 51 | 48 / 42 |
| input duty cycle (%) | 50.66 | 50.38 | 49.24 | 50.48 |
| ck0 duty cycle (%) | 49.51 | 50.28 | 49.97 | 49.50 |
| interpolator share of duty cycle (%) | -1.15 | -0.10 | +0.73 | -0.98 |
| gain_max over 0 to 150 ps | 0.76 | 0.73 | 0.59 | 0.80 |
| pi_quad current at 0.8 GHz (uA) | 407 | 526 | 348 | 571 |
| CPU time (s) | 238 | 209 | 243 | 254 |

The transfer has no plateau at any crossing (gain_max at most 0.80). The interpolator's share
of the duty cycle reaches -1.15 % at ff_hot_lowv, above its 0.5 % budget line but well inside
the 3 % limit, which the top bench judges on the whole path. ss_rc_low and ff_rc_high match ss
and ff closely because this cell has no resistor or capacitor of the kit.

## Notes

- Mismatch sets the device sizes. In a 30-sample run with the kit's mismatch models at tt
  (a one-off deck, not kept in the project), the delay of one pi at 60 ps spacing had a sigma
  of 0.74 ps with these sizes and 1.2 to 1.6 ps with every width halved, against the 2.1 ps
  that the plan allows for the I/Q difference of two interpolators.
- The input capacitance of one pi input is about 11 fF (charge drawn over a full edge at tt,
  other input 70 ps later), not the 4 fF that the inbuf bench assumes.
- The interpolator's share of the duty cycle reaches +0.73 % at ss and -0.98 % at ff against a
  budget of 0.5 %. The trip points of the branches and of the output inverter move with the
  corner (about -47 mV at ss and +63 mV at ff from vdd/2 for the branch), and slow input edges
  turn that into time. Narrow branch devices (NMOS 0.5 um) cut the ss-to-ff spread of the
  rise/fall delay difference from about 25 ps to 8 ps, but with six times the mismatch, so they
  were not kept. The inbuf stage moves the other way at both
  corners (-0.52 % at ss, +0.48 % at ff), so the whole path has to be judged in the top bench.
- With en low the static current of pi_quad is 2.9 uA at ff, 1.98 V, 100 C (clock stopped high
  or low). With en high and the clock stopped the ck90 and ck270 interpolators fight, and
  pi_quad draws 2.1 mA at that corner. Both come from a one-off deck, not kept in the project.
