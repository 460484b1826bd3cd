# Tunable delay element (dly_tune): design and block bench results

Every figure here comes from ngspice on the schematic: the xschem leaves netlisted by make and
the hand-written parent above them, with junction areas given and the output loads estimated.
No layout exists for this block yet.

## Design

Each rail is four `dly_stage` cells in series, with a tap after every stage. Taps 2 and 4 are
read from the other rail's node, so every tap passes an even number of inversions and the element
is non-inverting at every tap. Each rail ends in one `tap_mux`: one transmission gate per tap into
a shared node and a single output inverter, so every tap leaves with the same edge rate.

| signal | direction | domain | description |
|---|---|---|---|
| inp, inn | in | clock | pseudo-differential input (P0/N0 for DT1, B/B' for DT2) |
| en | in | static | unused inside the element; kept in the port list of the core |
| outp, outn | out | clock | delayed copy of inp, inn (A/A' for DT1, C/C' for DT2) |
| tap4 .. tap1 | in | static | one-hot tap select, active high, tap 4 the longest; exactly one must be high |
| cap5 .. cap0 | in | static | 6-bit code, binary |
| vdd, vss | supply | | analog supply |

A stage is an inverter driving a binary bank of 1 x 1 um MIM units (2.65 fF at typical, 1.98 fF
at cap low, 3.46 fF at cap high), each bit's bottom plates switched to vss by one NMOS. Stages 1,
3 and 4 take the code as it is. Stage 2 takes it one bit down (pins cap4..cap0 from cap5..cap1,
its 32-unit bit held off), so it adds half a unit a code. The spans of taps 1 to 4 therefore
grow as 1, 1.5, 2.5 and 3.5 while their code-0 delays grow far less, which is what the no-aliasing
rule asks for. With equal banks on four stages tap 4 either misses 1050 ps at ff or aliases at
ss (Design failures, "Equal banks on four stages").

Tap 4 must reach 1050 ps at ff, and a span that long would exceed 2 R(4, 0) at ss. The element
resolves this with a longer tap 4. Each multiplexer carries a 71 fF MIM load on its tap-4 input,
switched in by tap4 alone. It lengthens tap 4 by about 130 ps at tt, which raises the limit
2 R(4, 0) at every corner, and at ss and ss_rc_low puts R(4, 0) above 1000 ps (half of the
slowest period), so the search never chooses tap 4 there. With taps 1 to 3 selected the load is
off and draws no current, which keeps the 0.8 GHz lock at tt cheap.

There is no keeper on the element outputs. It cost about 15 ps at ss in the earlier design, and
with both rails parked at one level nothing in the element draws more than leakage. en is
therefore unused inside.

| device | size (um) | reason |
|---|---|---|
| stage driver | 2 x (Wn 1.6 / Wp 4.8), L 0.15, nf = 1 each | 2.4 ps a unit a stage at tt, which keeps the largest step below Dt/2 at ss; Wp = 3 Wn evens rise and fall |
| bank switches | 0.42/0.6, 0.42/0.3, 0.5, 0.84, 1.4, 2.8 (bits 0 to 5) | as before: narrow, with bit weights evened at ss_hot |
| transmission gate, each tap | Wn 1.5 / Wp 4.0 | wider gates load the stage nodes as much as they speed the shared node |
| select inverters | Wn 0.42 / Wp 0.84 | static |
| output inverter | 2 x (Wn 2.4 / Wp 4.0) | the strong pull-down offsets the slower edges that the stages hand on at ss (see Rise and fall) |
| tap-4 load | MIM 5.8 x 5.8 (71 fF at tt), switch Wn 2.4 | see above; 3.85 x 3.85 um (32 fF) before the fine delay was made faster |

Every device is drawn with nf = 1, fingers as separate devices, with the kit symbol's junction
areas. ngspice bins a device with nf > 1 by its total width and then evaluates one finger, which
gives wrong currents.

## Benches

Both decks drive the element pair on the replica chain: inbuf, DT1, DF1, DT2 and DF2 with the
four interpolators and their flop loads, the detector pins as capacitors, and D carrying dummies
of DT2's and an interpolator's input. The clock stays low for 1 ns, then runs one period and stays
high. R = D - P0 is taken on the second rising edge, so it holds DT1's rise, DT2's fall and both
fine delays. Dt is DF1's own delay (A' falling to B rising). Polarity is right when both elements'
outputs sit at the right levels before the first edge and after the last one and every edge
arrives within a period. The current is that of DT1 and DT2 together, the charge of one falling
and one rising input edge over one period. The transient step is limited to 10 ps, which reads R
about 1.5 ps longer than a 5 ps limit (first cut, tap 1, code 0, tt: 464.8 against 463.3 ps).
With one period instead of three and the 10 ps limit a point takes about 6 CPU s instead of 20.

`benches/blocks/dly_tune_sweep.sp` runs every tap at every code (codes=1) or at codes 0, 1, 2, 3,
4, 7, 8, 15, 16, 31, 32, 55, 56 and 63 (codes=0). It prints each point, the rules below and
the current on tap 3 at codes 0 and 8. `benches/blocks/dly_rules.sp` is the short deck for a configuration of
the crossings: taps 1 to 3 at codes 0 and 63, and tap 4 at codes 0 and 63 and across the carries
7 to 8, 15 to 16, 31 to 32 and 55 to 56. It prints r_1_0_ps, r_2_0_ps, r_3_0_ps, r_4_0_ps,
r_4_63_ps, polarity_errors, dt_min_ps, step_max_ps, step_ratio (the largest step over Dt/2, met at 1 or
less), span_margin_ps and overlap_margin_ps (neighbouring taps' overlap less two of the largest
steps). fclk must be given: a default in the deck would override the caller's, because ngspice
keeps the last definition. `benches/blocks/dly_tune_park.sp` holds en low and parks both inputs
at one level, both levels, at codes 0 and 63 and taps 1 and 4.

    python3 tools/run_block.py tt benches/blocks/dly_tune_sweep.sp fclk=0.5e9 codes=1
    python3 tools/run_block.py tt benches/blocks/dly_tune_sweep.sp fclk=0.8e9 codes=0
    python3 tools/run_block.py CORNER benches/blocks/dly_rules.sp fclk=0.5e9
    python3 tools/run_block.py ff benches/blocks/dly_tune_park.sp

`make bench-dly-tune` runs all of them, the rules at every corner and crossing.

| run | CPU, s |
|---|---|
| sweep, tt, 0.5 GHz, every code (256 points) | 1556 |
| sweep, tt, 0.8 GHz, short list (56 points) | 324 |
| sweep, ss, 0.5 GHz, short list (56 points) | 378 |
| rules, tt / ss / ff | 98 / 107 / 109 |
| rules, ss_hot / ff_cold / ff_hot_lowv / ss_rc_low / ff_rc_high | 108 / 112 / 103 / 99 / 90 |
| park, ff | 6 |

Two runs shared the machine at a time, so the CPU times include some contention.

## Results at typical

The tables of this section, of Currents and of Rise and fall come from the netlist before the
fine delay was made faster (attempt 10 below: fine delay Wn 1.4 / Wp 4.6, tap-4 load 32 fF). The
kept netlist's rules are in "Reach at ss" below.

Sweep, tt, 0.5 GHz, every code (`tools/run_block.py tt benches/blocks/dly_tune_sweep.sp
fclk=0.5e9 codes=1`). R and steps in ps.

| tap | code 0 | code 8 | code 16 | code 31 | code 32 | code 55 | code 63 | largest step | smallest step |
|---|---|---|---|---|---|---|---|---|---|
| 1 | 467 | 504 | 539 | 608 | 613 | 714 | 749 | 5.0 (35 to 36) | 3.1 (15 to 16) |
| 2 | 519 | 573 | 627 | 735 | 743 | 910 | 969 | 10.9 (55 to 56) | 4.4 (44 to 45) |
| 3 | 608 | 690 | 778 | 959 | 973 | 1251 | 1349 | 17.3 (39 to 40) | 8.1 (0 to 1) |
| 4 | 688 | 806 | 932 | 1189 | 1208 | 1606 | 1746 | 23.0 (55 to 56) | 12.2 (0 to 1) |

Polarity is right at all 256 points, every step is positive, and Dt stays between 73 and 81 ps.
The code slope is about 2.4 ps a unit a stage. Steps alternate between three and four units
(stage 2 adds its unit on every second code) and grow with the code, because a slower edge
slows the next stage as well. At 0.8 GHz (short list) R(3, 0) is 609 ps and R(3, 1) 617 ps, so
0.8 GHz locks on tap 3 near code 1.

## Delay-line rules at every corner and crossing (attempt 10)

Rules deck, 0.5 GHz, one run a corner (`tools/run_block.py CORNER benches/blocks/dly_rules.sp
fclk=0.5e9`). R in ps. The reach, aliasing and power rules apply at the corners named in the
architecture, section 3: R(1, 0) <= 600 ps at ss and ss_hot, R(4, 63) >= 1050 ps at ff and
ff_cold, R(4, 0) < 1250 ps at ss and ss_hot, and R(3, 0) between 540 and 620 ps at tt. Span,
overlap and step apply everywhere. Every rule is met except the reach of tap 1 at ss and
ss_hot. A tap counts as chosen in the band when R(k, 0) <= 1000 ps and
R(k + 1, 0) > 625 ps; its span limit is max(1250 ps, 2 R(k, 0)).

| corner | R(1, 0) | R(2, 0) | R(3, 0) | R(4, 0) | R(4, 63) | reach, alias or power margin | span margin | overlap margin | largest step / (Dt/2) |
|---|---|---|---|---|---|---|---|---|---|
| tt | 467 | 519 | 608 | 688 | 1746 | R(3, 0) 608 in 540 to 620, +12 | +319 | +183 | 0.63 |
| ss | 672 | 775 | 876 | 1056 | 3152 | R(1, 0) misses by 72; R(4, 0) +194 | +273 | +393 | 0.84 |
| ff | 363 | 396 | 473 | 517 | 1096 | R(4, 63) +46 | +671 | +95 | 0.46 |
| ss_hot | 665 | 732 | 869 | 984 | 2847 | R(1, 0) misses by 65; R(4, 0) +266 | +104 | +348 | 0.83 |
| ff_cold | 340 | 377 | 442 | 493 | 1073 | R(4, 63) +23 | +670 | +92 | 0.45 |
| ff_hot_lowv | 479 | 529 | 622 | 691 | 1483 | - | +591 | +130 | 0.52 |
| ss_rc_low | 671 | 773 | 874 | 1020 | 2248 | - | +880 | +187 | 0.58 |
| ff_rc_high | 363 | 397 | 473 | 524 | 1508 | - | +266 | +169 | 0.75 |

Polarity is right at every point of every run. Where the span margin is smallest:

| corner | tap | span, ps | limit, ps | note |
|---|---|---|---|---|
| ss | 4 | 2096 | 2113 | not chosen (R(4, 0) 1056), and 17 ps inside its limit even if it were |
| ss_hot | 4 | 1863 | 1967 | chosen at 0.5 GHz (R(4, 0) 984) |
| ff_rc_high | 4 | 984 | 1250 | ff transistors against cap high |
| ss | 3 | 1479 | 1752 | |

The largest step is on tap 4 (44 ps at ss against Dt/2 of 53 ps, 39 ps at ss_hot against 46 ps).
The rules deck sees four of tap 4's carries, 55 to 56 among them. The full list at tt puts every
step of every tap at 23.0 ps or less against Dt/2 of 36.5 ps, the same step (55 to 56 on tap 4)
that the rules deck finds there.

## Currents

| figure | value | run |
|---|---|---|
| DT1 + DT2, tap 3, code 0 | 1.18 mA | sweep, tt, 0.8 GHz, short list |
| DT1 + DT2, tap 3, code 1 (0.8 GHz at tt locks here: R(3, 1) 617 ps, R(3, 2) 629 ps) | 1.21 mA | same |
| DT1 + DT2, tap 3, code 8 (budget 1.6 mA) | 1.55 mA | same |
| DT1 + DT2, tap 4, code 0 (tap-4 load on) | 1.32 mA | same |
| power-down, one element, inputs parked low / high, worst of codes 0 and 63, taps 1 and 4 | 4.4 / 4.4 uA | park, ff |

The power-down current is the same at codes 0 and 63 and follows the multiplexer's output state
(3.3 or 4.4 uA), so it is leakage, not contention.

## Rise and fall

The element's rise minus fall delay shifts the duty cycle of A and B (budget 0.8 % a tunable
element, 10 ps at 0.8 GHz and 16 ps at 0.5 GHz). Taps 2 and 4 pass each edge through as many
pull-ups as pull-downs of the stages, so the stage imbalance cancels there. Taps 1 and 3 pass an
odd number of stages and keep one stage's imbalance, which grows with the code. The output
inverter's strong pull-down (Wp = 1.67 Wn) balances the slower edges that the stages and the
input buffer hand on at ss against a small lead of rise at tt.

| corner, run | rise - fall, ps, over the short list | at the codes the search picks |
|---|---|---|
| tt, sweep, 0.8 GHz; sweep, 0.5 GHz, every code | +5 to +21; +4 to +30 | +7 (tap 3, code 1, 0.8 GHz), +11 (tap 4, code 20, 0.5 GHz) |
| ss, sweep, 0.5 GHz | -89 to +4 (-60 and -89 at code 63 of taps 1 and 3) | +1 to +4 (tap 3 near code 5, 0.5 GHz), -7 (tap 2 near code 3, 0.6 GHz), -3 (tap 1 near code 4, 0.7 GHz) |

At the codes the search picks this is 0.6 % of the period or less at both corners. Far from the
lock (code 63 of the odd taps) it reaches 1.5 % at tt and 4.5 % at ss. The top bench's duty
figures are the judge; this block bench gives the element's share only.

## Reach at ss with the first fine delay (attempts 6 to 10)

With the first fine delay, R(1, 0) <= 600 ps at ss and ss_hot was not met: the best figure was
664 ps at ss (attempt 8 below) and the sizing kept for the element gives 672 / 665 ps. The shortest replica is the stage, the transmission gate
and the output inverter in each element, plus DF1 and DF2 with their loads. At ss the kept design
spends 233 ps (rise) and 233 ps (fall) in the two elements and 206 ps in Dt + Dt' (sweep, ss,
short list). Every sizing of the stage and the multiplexer tried here lands between 664 and
688 ps: a faster stage loads P0 and DF1 more, a wider gate loads the stage node, and a larger
output inverter loads the shared node.
The levers left were outside this block (a lighter interpolator input, a faster fine delay).

| attempt | change | R(1, 0) ss / ss_hot, ps | run |
|---|---|---|---|
| 0 to 5 | three stages, tri-state multiplexer (earlier design, below) | 725 to 626 / 639 | sweep, ss (earlier record) |
| - | the committed three-stage netlist (attempt 4), with the present inbuf, fine delay and interpolator | 646 / - | the earlier sweep deck at tap 1, code 0, ss |
| 6 | four stages, transmission-gate multiplexer (gate 1.5/3.0, inverter 3.0/8.0), stage 3.6/7.2, no keeper | 670 / - | copy of the rules deck, ss |
| 7 | stage 3.0/8.0 to 4.4/10.8, gates 1.5/3.0 to 3.0/6.0, inverters 4.0/9.0 to 8.0/16.0 (eight sizings) | 666 to 688 / - | copies of the rules deck at tap 1, code 0, ss |
| 8 | stage 4.4/10.8, gate 3.0/6.0, inverter 6.0/12.0 | 664 / - | the same |
| 9 | stage 3.0/9.0, gate 1.5/4.0, inverter 4.0/9.0 | 675 / 670 | rules deck, ss and ss_hot |
| 10 | kept: stage 3.2/9.6, gate 1.5/4.0, inverter 4.8/8.0 | 672 / 665 | rules deck, ss and ss_hot |

Note that the transmission-gate multiplexer is not faster than the tri-state one at these loads
(646 against 664 ps at best). It is kept because every tap leaves through one inverter with one
edge rate: Dt stays between 73 and 81 ps over every tap and code of the short list at tt
(0.8 GHz).

## Reach at ss: a faster fine delay (kept)

The fine delay sits twice in the shortest replica, so it is the lever left once the element
itself is at its best. The fine delay (dly_fine) and the output stage of inbuf, which must stay
an exact copy of it, went from Wn 1.4 / Wp 4.6 to Wn 2.4 / Wp 8.0 um. Dt falls from 73 to 51 ps
at tt and from 103 to 75 ps at ss. A shorter Dt tightens the step rule, and it also pulls R(4, 0)
at ss below 1000 ps, which brings tap 4 into the band there with steps larger than Dt/2. A heavier
tap-4 load (71 fF) pushes it out again and adds the reach that the shorter Dt took from tap 4 at
ff. The step rule now counts the steps of the taps that the search can choose: tap 3 always (two
of its carries were added to the rules deck), tap 4 only where R(4, 0) is below 1000 ps.

| attempt | fine delay and inbuf output stage, Wn / Wp (um) | tap-4 load | R(1, 0) ss, ps | other rules | run |
|---|---|---|---|---|---|
| 11 | 2.0 / 6.6 | 32 fF | 611 | tap 4 in the band at ss, step 1.06, span -100 | rules deck, ss, copy of the tree |
| 12 | 2.8 / 9.2 | 32 fF | 579 | tap 4 in the band at ss, step 1.25, span -164 | the same |
| 13 | 2.8 / 9.2 | 53 fF (5.0 x 5.0 um) | 579 | ff R(4, 63) 1068, +18; step at tt 0.97 | rules deck, ss, tt, ff |
| 14 | 2.4 / 8.0 | 53 fF | 591 | ff_cold R(4, 63) 1047, misses by 3 | rules deck, ss, tt, ff, ff_cold |
| 15 | 2.4 / 8.0 | 64 fF (5.5 x 5.5 um) | 591 | ss_hot R(4, 0) 997: tap 4 in the band, step 1.19; ff_rc_high step 1.06 | rules deck, every corner |
| 16 (kept) | 2.4 / 8.0 | 71 fF (5.8 x 5.8 um) | 591 | ff_rc_high step 1.06 (below) | rules deck, every corner |

Rules deck with the kept netlist, 0.5 GHz, one run a corner (`tools/run_block.py CORNER
benches/blocks/dly_rules.sp fclk=0.5e9`, schematic). R in ps.

| corner | R(1, 0) | R(2, 0) | R(3, 0) | R(4, 0) | R(4, 63) | Dt | reach, alias or power margin | span margin | overlap margin | largest chosen step / (Dt/2) | CPU, s |
|---|---|---|---|---|---|---|---|---|---|---|---|
| tt | 411 | 465 | 555 | 697 | 1747 | 51 | R(3, 0) 555 in 540 to 620, +15 | +345 | +178 | 0.90 | 144 |
| ss | 591 | 691 | 798 | 1113 | 3181 | 75 | R(1, 0) +9; R(4, 0) +137 | +121 | +416 | 0.89 | 115 |
| ff | 322 | 361 | 435 | 515 | 1090 | 40 | R(4, 63) +40 | +675 | +86 | 0.65 | 148 |
| ss_hot | 586 | 661 | 795 | 1011 | 2863 | 65 | R(1, 0) +14; R(4, 0) +239 | +283 | +356 | 0.92 | 117 |
| ff_cold | 299 | 338 | 404 | 491 | 1064 | 40 | R(4, 63) +14 | +678 | +89 | 0.64 | 126 |
| ff_hot_lowv | 427 | 482 | 573 | 696 | 1481 | 50 | - | +609 | +120 | 0.72 | 146 |
| ss_rc_low | 590 | 690 | 795 | 1045 | 2260 | 75 | - | +729 | +201 | 0.60 | 150 |
| ff_rc_high | 322 | 361 | 436 | 529 | 1512 | 40 | - | +267 | +161 | 1.06, misses | 111 |

Polarity is right at every point. Every rule is met except the step rule at ff_rc_high (fast
transistors against cap high): tap 4's step from code 55 to 56 is 21.1 ps against Dt/2 of
19.9 ps. A step larger than Dt/2 matters only when half a period falls inside that step, where
the residue can pass Dt/2 and lock_valid fail. Attempt 10 met this rule (0.75) with the slower
fine delay but missed the reach at ss by 72 ps; the reach decides whether the macro locks at all
at ss and 0.8 GHz, so the faster fine delay is kept and the step rule at ff_rc_high stays open in
`signoff/pending` with its best figure. The same rows run in CI as the configuration of the
crossings (`signoff/crossings.toml`).

## Earlier design (three stages, tri-state multiplexer)

The first landing had three stages a rail, a tri-state inverter (`tap_inv`) per tap and a keeper
on the outputs. Its records, from the sweep bench of that time (third rising edge, 5 ps step):

| attempt | change | R(1, 0) ss / ss_hot, ps | R(3, 63) ff, ps | result |
|---|---|---|---|---|
| 0 | first cut | 725 / - | 1103 | misses by 100 |
| 1 | tap_inv enable pair folded | 689 / - | - | misses |
| 2 | multiplexer units 1.5/4.0, four on tap 1, one on taps 2 and 3 | 613 / - | 1334 | taps 1 and 2 no longer overlap at ff |
| 3 | two units on tap 2 | 622 / 646 | 1378 | misses; R(3, 0) at ss_hot 38 ps inside the alias limit |
| 4 | two units on tap 3; bit weights evened | 628 / 651 | (1245, nf = 2) | misses by 3 / 26 against 625 |
| 5 | folded devices with nf = 1 | 626 / 639 | 1109 | misses by 26 / 39 against 600 |

At tt it gave R(1, 0), R(2, 0) and R(3, 0) of 460, 553 and 615 ps and locked at 0.8 GHz on tap 1
with code 32 (3.66 mA for the whole circuit), and three taps could not meet the span rule with the
reach at ff.
