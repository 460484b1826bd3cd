# Tunable delay element (dly_tune): block bench results

Every figure here comes from ngspice on the schematic (xschem leaves netlisted by make, the
hand-written parent above them), with junction areas given and the output loads estimated. No
layout exists for this block yet.

## Design

Each rail is three `dly_stage` cells in series. A stage is an inverter (Wn 3.6 um, Wp 7.2 um)
driving a binary bank of 63 cap_mim_m3_1 units of 1 x 1 um, each bit's bottom plates switched to
vss by one NMOS. The kit's MIM model gives 2 fF/um² on (W + 0.15 um)(L + 0.15 um), so a unit is
2.65 fF at typical, 3.46 fF at the cap-high corner (+31 %) and 1.98 fF at cap-low (-25 %). The
corners in use pair cap-high with ss and cap-low with ff, which is why the code span spreads
more than the shortest delay: tap 3's span is 1.90x (ss) and 0.57x (ff) of typical, one
element's tap-1 delay at code 0 is 1.44x and 0.79x.

A `tap_inv` after each stage (stacked tri-state inverter, Wn 3 um, Wp 8.1 um, enable pair at
the output) drives the element output. Tap 2 reads the other rail's stage-2 node, so every tap
passes an even number of inversions and the element is non-inverting. The tap enables are made
by three more `tap_inv` cells held enabled, and one `keeper` sits across outp/outn. en reaches
only the keeper.

The replica passes DT1 on one edge and DT2 on the other, so the bench takes
R(k, c) = rise delay + fall delay + 2 Dt, with both delays measured from inp to outp.

## Bench

`benches/blocks/dly_tune_sweep.sp` drives inp/inn from a copy of the fine delay's
pseudo-differential inverter (Wn 0.84, Wp 1.68, with a keeper) fed by 100 ps edges. Each output
carries the fine delay's input inverter, 18 fF for two interpolator inputs and wire, and 10 fF
behind the load inverter. Per point the inputs settle low for 3 ns, run three periods and stay
high. The delays are taken on the third edges, the polarity from the settled levels before and
after, and the element current over two periods. All taps and codes run in one session.
fclk, dt and codes (1 for all 64 codes, 0 for codes 0, 5, 6, 7, 31, 32, 63) are given on the
command line:

    python3 tools/run_block.py tt benches/blocks/dly_tune_sweep.sp fclk=0.8e9 dt=70e-12 codes=1
    python3 tools/run_block.py ss benches/blocks/dly_tune_sweep.sp fclk=0.5e9 dt=133e-12 codes=0
    python3 tools/run_block.py ff benches/blocks/dly_tune_sweep.sp fclk=0.5e9 dt=51e-12 codes=0
    python3 tools/run_block.py ff benches/blocks/dly_tune_park.sp

The corner runs use 0.5 GHz so that every code settles. At ss and 0.8 GHz taps 2 and 3 no
longer toggle at code 63 (code 32 still does; run ss, 0.8 GHz, short list, cpu 34 s), and the
run ends with failed measures there. Dt at ss and ff is 70 ps scaled by the architecture's
spread (1.9x, 0.73x) until the fine delay's own bench gives it.

## Results at typical

Run tt, fclk 0.8 GHz, all codes (cpu 450 s; the 0.5 GHz run took 579 s and gives the same R
within 2 ps up to code 32, and 32 ps more at tap 3, code 63). R and steps in ps.

| tap | R code 0 | code 6 | code 16 | code 31 | code 32 | code 63 | largest step | smallest step |
|---|---|---|---|---|---|---|---|---|
| 1 | 460 | 484 | 531 | 599 | 607 | 741 | 7.6 | 2.7 |
| 2 | 553 | 601 | 701 | 850 | 866 | 1159 | 15.4 | 5.1 |
| 3 | 615 | 683 | 838 | 1071 | 1095 | 1556 | 24.2 | 6.6 |

Polarity is right at all 192 points. A copy of the parent with tap 2 on its own rail gives 7
polarity errors on the short list, all of them tap 2 (tt, 0.8 GHz). The code slope is 2.5 ps a
unit a stage. At code 0 stage 2 adds 46 ps an edge and stage 3 (no next stage) 31 ps, which
leaves about 110 ps of tap 1's 160 ps to the tap mux. The largest step is at the MSB (code 31
to 32), the smallest at code 3 to 4.

Currents are for DT1 and DT2 together, except where one element is named.

| figure | value | run |
|---|---|---|
| lock at 0.8 GHz: tap 3, code 1, DT1 + DT2 current | 1.03 mA | tt, 0.8 GHz |
| tap 3, code 6, DT1 + DT2 current | 1.26 mA | tt, 0.8 GHz |
| lock at 0.5 GHz: tap 3, code 26 to 27, DT1 + DT2 current | 1.36 mA | tt, 0.5 GHz |
| rise minus fall delay, tap 2 (cancels between DT1 and DT2) | 39 ps | tt, 0.8 GHz |
| power-down (en = 0, rails parked low / high), one element | 3.2 / 2.5 uA | ff, park (cpu 3 s) |
| the same at tt | 4.5 / 3.7 nA | tt, park |

The power-down current is the same at codes 0 and 63 and at both levels, so it is leakage, not
contention.

## Delay-line rules

The architecture (section 3) states the rules on typical figures scaled by 1.9 (ss) and
0.73 (ff). The corner runs check them directly, with Dt at that corner (133 ps at ss and
ss_hot, 51 ps at ff and ff_hot_lowv).

| rule | typical, scaled | ss | ff | ss_hot | ff_hot_lowv |
|---|---|---|---|---|---|
| R(1, 0) <= 625 ps | 874, fails by 249 | 726, fails by 101 | 355 | 724, fails by 99 | 436 |
| R(3, 63) >= 1000 ps | 1136, +136 | 2793 | 1037, +37 | 2577 | 1339, +339 |
| R(3, 0) < 1250 ps | 1168, +82 | 945, +305 | 481 | 940, +310 | 597 |
| span below 2 R(k, 0), worst tap | +289 | +42 | +407 | +244 | +451 |
| overlap, code steps | 24.9 | 29.1 | 20.5 | 20.8 | 21.8 |
| largest step, ps (35 at typical, Dt/2 at the corner) | 24.2 | 46.3 | 14.4 | 51.6 | 18.8 |
| cpu, s | 450 | 66 | 74 | 68 | 71 |

The short delay misses. One element's fastest edge pair (tap 1, code 0) is 320 ps at typical
and 460 ps at ss, so at ss R(1, 0) exceeds 625 ps for any Dt above 82 ps, and the search would
end in err at 0.8 GHz. The tap mux is the larger part: a stacked tri-state driving the
external load (the fine delay's input and 18 fF) plus the drains of three taps takes about
110 ps at typical, and more mux width mostly adds drain load (in an earlier sizing, Wn 2 to
3 um saved about 25 ps in R at typical for 0.14 mA).

The largest step at ss, 46 ps (52 ps at ss_hot), stays below Dt/2 only if Dt at that corner is
at least 93 ps (103 ps); against 35 ps it fails. The span margin at ss is small because the
1 x 1 um MIM unit moves 31 % with the cap corner.

## Reach at ss

The first cut missed R(1, 0) <= 625 ps at ss. On the replica chain it gave 725 ps at ss,
because the real loads are heavier than the first bench assumed. An interpolator input takes
9.8 fF at tt (charge drawn by a 100 ps ramp, against the 4 fF estimate), DF1's input 7.3 fF and
a first-cut dly_stage input 13.6 fF. DF1's own delay on the chain was 135 ps at ss, against
98 ps in the fine delay's bench with lighter loads. Of one element's fastest edge pair at ss,
the tap multiplexer took 171 + 113 ps and stage 1 68 + 91 ps.

The netlist in this tree is attempt 4 (stage driver and multiplexer enable pair with nf = 2);
attempt 5 (every device nf = 1, folded junction areas in ad, as, pd and ps) has been run only in
this block bench and is kept on the branch dly-tune-reach until the top bench has run with it.
Each attempt below was run on the replica chain; attempts 1 to 4 still used nf = 2 for the
folded devices (the binning fault was found later), which at ss moves currents by 3 % or less.

| attempt | change | R(1, 0) ss / ss_hot, ps | R(3, 63) ff, ps | result |
|---|---|---|---|---|
| 0 | first cut | 725 / - | 1103 | misses by 100 |
| 1 | tap_inv enable pair folded | 689 / - | - | misses |
| 2 | multiplexer of 1.5 / 4.0 um units: four on tap 1, one on taps 2 and 3; stage driver folded | 613 / - | 1334 | taps 1 and 2 no longer overlap at ff (R(1, 63) 550 < R(2, 0) 598) |
| 3 | two units on tap 2 | 622 / 646 | 1378 | misses; R(3, 0) at ss_hot 1212 ps, 38 ps inside the alias limit |
| 4 | two units on tap 3 as well; bit weights evened | 628 / 651 | (1245, nf = 2) | misses by 3 / 26 against 625 |
| 5 | folded devices with nf = 1 (kept) | 626 / 639 | 1109 | misses by 1 / 14 against 625, 26 / 39 against 600 |

Single points at ss (tap 1, code 0, first-cut switches) that did not help: enable pair twice
the input pair (659 ps), smaller units of 1.0 / 2.7 um (641 ps), stage at 3.0 / 6.0 um (639 ps)
or 4.2 / 8.4 um (614 ps against 613), and a unit of 1.3 / 4.2 um (635 ps against 622 with the
unit counts of attempt 3). Without any cap
bank R(1, 0) would be 593 ps, so the off bank costs about 20 ps. The stage and the tri-state
multiplexer are near their best sizes for these loads: a larger multiplexer loads stage 1 as
much as it speeds the output.

What the other cells would give, from copies of the bench and cells outside the project (kept
design unless stated):

| change outside these cells | R(1, 0) ss, ps | R(1, 0) ss_hot, ps |
|---|---|---|
| none | 626 | 639 |
| interpolator input devices at half width (4.9 fF instead of 9.8 fF) | 581 | 593 |
| no keeper on the element outputs | 611 | 623 |
| transmission-gate multiplexer into one plain output inverter (Wn 3.0 / Wp 8.0 um), a new leaf | 607 | 602 |
| both the half-width interpolator input and that multiplexer | 560 | 555 |

With the kept multiplexer, R(1, 0) <= 600 ps at ss_hot needs an interpolator input of about
4 fF (interpolated between the two runs, about 9.5 ps per fF). With the transmission-gate
multiplexer an input of about 7 fF would do, and the output inverter then sets one edge rate
for every tap. A lighter interpolator input also shortens Dt, which tightens the step rule: with
the half-width input Dt falls to 93 ps at ss_hot (step 35 ps against 46), and with both changes
to 80 ps (step 35 ps against 40).

