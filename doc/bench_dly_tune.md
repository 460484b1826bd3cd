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
