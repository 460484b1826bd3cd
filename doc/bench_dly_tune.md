# Tunable delay element (dly_tune): design and block bench results

Every figure here comes from ngspice on the schematic: the xschem leaves netlisted by make and
the hand-written parent above them, with junction areas given and the output loads estimated.
No layout exists for this block yet.

## Design

Each rail is four `dly_stage` cells in series, with a tap after every stage. Every tap is read
from its own rail. Taps 1 and 3 pass an odd number of stages and go straight to the multiplexer;
taps 2 and 4 pass an even number and take one more inversion inside the multiplexer, a NAND with
the tap's select, so every tap inverts an even number of times and the element is non-inverting
at every tap. That inversion is the same in DT1 and DT2, so its delay cancels in Dx2 - Dx1 and
only lengthens R(2, code) and R(4, code). Reading the other rail instead, as the earlier element
did, started A from N0's falling edge and C from B''s falling edge on taps 2 and 4, which put half
the difference between inbuf's and DF1's complementary-edge skews into ck90 - ck0. The NAND
stands still while its tap is off, and stage 4's drivers take their supply through a header
that only tap 4 turns on, so at the 0.8 GHz lock on tap 3 neither draws current. Each rail ends
in one `tap_mux`: one transmission gate per tap into a shared node and a single output inverter,
so every tap leaves with the same edge rate.

| signal | direction | domain | description |
|---|---|---|---|
| inp, inn | in | clock | pseudo-differential input (P0/N0 for DT1, B/B' for DT2) |
| en | in | static | unused inside the element; kept in the port list of the core |
| outp, outn | out | clock | delayed copy of inp, inn (A/A' for DT1, C/C' for DT2) |
| tap4 .. tap1 | in | static | one-hot tap select, active high, tap 4 the longest; exactly one must be high |
| cap5 .. cap0 | in | static | 6-bit code, binary |
| vdd, vss | supply | | analog supply |

A stage is an inverter driving a binary bank of 1 x 1 um MIM units (2.65 fF at typical, 1.98 fF
at cap low, 3.46 fF at cap high), each bit's bottom plates switched to vss by one NMOS. Every
stage takes the whole code, so the spans of taps 1 to 4 grow as 1, 2, 3 and 4 units a code while
their code-0 delays grow far less. The kit models the MIM unit as a bare capacitor, so until the
bank is drawn every bit's bottom-plate node carries an estimate of 0.3 fF a unit to vss (Magic's
sky130A met3 coefficients, 12.4 aF/um2 and 41 aF/um, on the unit's met3 plate with its enclosure).
At code 0 that adds about 16 fF to a stage node and about 30 ps to R(1, 0) at ss.

The stage driver's NMOS, the multiplexer's signal NMOS, and the output NMOS of DF1, DF2 and inbuf's
copy of them are low-Vt devices (nfet_01v8_lvt). They carry the fixed part of the delay, and a
lower threshold shortens it most at the slow corners, which is where the reach is tight. The PMOS
stay standard: the kit's low-Vt PMOS starts at L = 0.35 um and ran slower (Own-rail taps and
reach in place, below). The bank switches stay standard, because their resistance sets the code
weights at ss_hot.

Tap 4 must reach 1080 ps at ff and ff_cold, and a span that long would exceed 2 R(4, 0) at ss.
Each multiplexer carries a 50 fF MIM load (4.8 x 4.8 um) on its tap-4 input, switched in by tap4
alone. It lengthens tap 4 at every corner, which raises the limit 2 R(4, 0), while R(4, 0) at
ss stays below one period at 0.8 GHz. With taps 1 to 3 selected the load
is off and draws no current, which keeps the 0.8 GHz lock at tt cheap.

There is no keeper on the element outputs. It cost about 15 ps at ss in the earlier design, and
with both rails parked at one level nothing in the element draws more than leakage. en is
therefore unused inside.

| device | size (um) | reason |
|---|---|---|
| stage driver | 2 x (Wn 1.6 low-Vt / Wp 4.8), L 0.15, nf = 1 each | about 2.4 ps a unit a stage at tt, which keeps the largest step below Dt/2 at ff_rc_high |
| bank switches | 0.42/0.6, 0.42/0.3, 0.5, 0.84, 1.4, 2.8 (bits 0 to 5) | narrow, with bit weights evened at ss_hot |
| bottom-plate estimate | 0.3 fF a unit on each bit's plate node | until the bank is drawn |
| transmission gate, each tap | Wn 1.5 low-Vt / Wp 4.0 | wider gates load the stage nodes as much as they speed the shared node |
| even-tap NAND (taps 2 and 4) | Wp 6.0 input, 0.42 select; Wn 4.0 low-Vt input over 8.0 low-Vt select | the own-rail inversion; a smaller one left a gap between taps 1 and 2 in the band at ss_rc_low |
| stage-4 header | Wp 40, gate from an inverter of tap4 (Wn 0.42 / Wp 0.84) | stops stage 4 while tap 4 is off; wide, so that tap 4's pull-up hardly slows |
| select inverters | Wn 0.42 / Wp 0.84 | static |
| output inverter | 2 x (Wn 2.4 low-Vt / Wp 4.0) | drives A or C with the interpolators and a fine delay |
| tap-4 load | MIM 4.8 x 4.8 um (50 fF at tt), switch Wn 2.4, 1.2 fF bottom-plate estimate | see above |

Every device is drawn with nf = 1, fingers as separate devices, with the kit symbol's junction
areas. ngspice bins a device with nf > 1 by its total width and then evaluates one finger, which
gives wrong currents.

## Benches

The rules deck runs quad_core itself (section Own-rail taps and reach in place). The sweep deck
drives the element pair on the replica chain: inbuf, DT1, DF1, DT2 and DF2 with the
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

## Own-rail taps and reach in place

The rules deck used to run the element pair on a replica chain with the detector pins and the
flop loads as estimates. In quad_core the line gave R(1, 0) = 627 ps at ss against the deck's
591 ps, so ss at 0.8 GHz locked on tap 1, code 0 inside the detector's tie zone. The deck now
instantiates quad_core itself (detector on, as during the search, divider and output flops in
place, pi_quad from its schematic) and reads R = D - P0 on its inner nodes. Its rows were also
tightened to R(1, 0) <= 580 ps at ss, ss_hot and ss_rc_low and R(4, 63) >= 1080 ps at the fast
corners. The bottom-plate estimate went in at the same time.

Attempts on a short copy of the rules deck (taps 1 to 4 at codes 0 and 63 and tap 4 across 55 to
56, in place, schematic, 0.5 GHz, `tools/run_block.py`), each changed against the one before
unless named. R in ps.

| attempt | change | ss R(1, 0) | ss R(4, 0) | ff_cold R(4, 63) | outcome |
|---|---|---|---|---|---|
| 17 | own-rail taps with a 2.0 / 1.0 um even-tap inverter, bottom plates, in place | 656 | 1614 | 1288 | tap 2 slower than tap 3 (R(2, 0) 1117): the small inverter drives the shared node slowly |
| 18 | even-tap inverter 4.0 / 2.0, tap-4 load 4 x 4 um | 656 | 1335 | 1154 | reach at ss misses by 76 |
| 19 | multiplexer NMOS low-Vt | 613 | 1268 | 1111 | misses by 33 |
| 20 | stage driver NMOS low-Vt as well | 594 | 1200 | 1026 | both reaches miss |
| 21 | output NMOS of the fine delays and inbuf's copy low-Vt as well | 578 | 1185 | 1016 | long reach misses by 64: low-Vt shortens the span as much as the fixed part |
| - | stage driver PMOS low-Vt at L 0.35, W 7.2 (on 18) | 689 | 1304 | 1079 | slower, Dt 108 ps at ss |
| 22 | 19 and 21 without the stage driver, stage 2 at full weight | 597 | 1253 | 1186 | the span grows by a unit, R(1, 0) does not move |
| 23 | stage driver NMOS low-Vt again | 578 | 1185 | 1092 | reaches met; taps 1 and 2 do not overlap at ss_rc_low and the fast corners |
| 24 | taps 2 and 4 through tri-state inverters (6.0 / 3.0 and 8.0 / 4.0 um) instead of inverter and gate | 671 / 711 | 1144 / 1124 | - | overlap met, but the tri-state drains on the shared node slow every tap |
| 25 | even-tap inverter 8.0 / 4.0 | - | - | about 1085 (ff 1128) | ff overlap still -23 ps, long reach nearly gone |
| 26 | even-tap inverter 6.0 / 3.0, tap-4 load 5.2 x 5.2 um (58 fF) | 579 | 1196 | 1091 | every reach met, but the top bench drew 3.15 mA at tt, 0.8 GHz (limit 3): the bottom plates cost about 0.33 mA and the four own-rail inverters of each element 0.23 mA, running while their taps are off |
| 27 | even-tap inverters as NANDs with the select | 579 | 1197 | 1091 | 0.14 mA less; stage 4 still runs at the tap-3 lock |
| 28 | tap 4's inversion as a NAND with tap4 ahead of stage 4, which stops it | 579 | 1218 | 1049 | 0.44 mA less, but the NAND's sharp edge into stage 4 shortens tap 4's span: long reach misses; a weaker NAND (2.0 / 2.0 / 4.0 down to 0.6 / 0.6 / 1.2 um) only adds fixed delay |
| 29, kept | 27 with a 40 um header on stage 4's drivers, turned on by tap4; tap-4 load 4.8 x 4.8 um (50 fF) | 579 | see below | see below | 0.43 mA less than 26 on the same short current deck |

Rules deck with the kept netlist, in place, 0.5 GHz, one run a corner (`signoff sim
signoff/crossings.toml dly --corner CORNER`, schematic with the bottom-plate estimate). These runs
still had the output flip-flops in the deck; with capacitors in their place, as the deck now
has, R moved by less than 0.1 ps at tt. R in ps.

| corner | R(1, 0) | R(2, 0) | R(3, 0) | R(4, 0) | R(4, 63) | Dt | reach, alias or power margin | span margin | overlap margin | largest chosen step / (Dt/2) |
|---|---|---|---|---|---|---|---|---|---|---|
| tt | 400 | 555 | 595 | 812 | 1790 | 54 | R(3, 0) in 540 to 620, +25 | +542 | +8 | 0.68 |
| ss | 579 | 800 | 860 | 1206 | 3148 | 78 | R(1, 0) +1.0; R(4, 0) +44 | +259 | +182 | 0.75 |
| ff | 313 | 436 | 462 | 621 | 1148 | 42 | R(4, 63) +68 | +723 | -34 | 0.48 |
| ss_hot | 572 | 792 | 849 | 1171 | 2926 | 68 | R(1, 0) +8; R(4, 0) +79 | +402 | +100 | 0.78 |
| ff_cold | 288 | 401 | 428 | 578 | 1100 | 43 | R(4, 63) +20 | +729 | -28 | 0.47 |
| ff_hot_lowv | 399 | 553 | 587 | 790 | 1469 | 53 | R(4, 63) +389 | +757 | -38 | 0.50 |
| ss_rc_low | 575 | 791 | 846 | 1156 | 2236 | 78 | R(1, 0) +5.4; R(4, 0) +94 | +875 | +11 | 0.46 |
| ff_rc_high | 315 | 440 | 468 | 641 | 1610 | 43 | R(4, 63) +530 | +314 | +27 | 0.83 |

Polarity is right at every point, and the step rule now holds at ff_rc_high (0.83), where it
missed at 1.06 before. The reach at ss is met with 1.0 ps to spare on this deck, which takes
pi_quad from its schematic. The top bench, with the extracted core, read tap 1, code 3 at +1.9 ps
at ss and 0.8 GHz (CI run of ec3d919), which puts R(1, 0) in the whole circuit near 607 ps: the
extracted interpolator inputs load A, B and C more than the schematic's. The overlap rule misses at
ff, ff_cold and ff_hot_lowv, always between taps 1 and 2: the even-tap NAND puts R(2, 0) about
60 ps per element after R(1, 0) at the fast corners, more than tap 1's one-unit span. The
gap lies between R(1, 63) and R(2, 0), near 420 to 436 ps at ff, 393 to 401 ps at ff_cold and
542 to 553 ps at ff_hot_lowv, which half a period reaches only above 0.9 GHz, outside the band. It stays open in
signoff/pending. A larger inverter closes it only by loading stage 2 and giving up the long
reach at ff_cold (attempt 25), and tri-state selection closes it by giving up the short reach
(attempt 24).

## Reach with the extracted interpolator core

The rules deck now takes pi_quad from its C-only extraction, as the top bench does
(`[[cell]]` in signoff/crossings.toml). On the line above that moved R(1, 0) at ss from 579 to
606.5 ps: each drawn input of the core adds about 5.4 fF of wire (1.9 fF of it to vss, 0.9 fF to
its neighbour input) to A, A', B, B', C and C', which sit on the path of R three times. Per
segment at ss, tap 1, code 0 (ps): stage 77, pass gate 52, output inverter 96 (A rising) in
DT1, 70 in DF1 (B' falling), then 101, 75 and 57 in DT2 and 78 in DF2 (D rising).

Attempts on the short copy of the rules deck with the extracted core (taps 1 to 4 at codes 0
and 63 and tap 4 across 55 to 56, 0.5 GHz, `tools/run_block.py`). Each changes the line of
attempt 30 unless named. R in ps, Dt at ss / ff_cold.

| attempt | change | ss R(1, 0) | ss R(4, 0) | ff_cold R(4, 63) | Dt | outcome |
|---|---|---|---|---|---|---|
| 30 | the line above, core extracted | 607 | 1234 | 1114 | 84 / 47 | reach at ss misses by 27 |
| 31 | multiplexer output inverter 6.0 / 3.6 um a finger | 612 | 1246 | 1120 | 83 / 46 | the pass gates drive the larger gate slower |
| 32 | fine delays 10 / 3.0 um | 592 | 1219 | 1105 | 76 / 41 | Dt falls with R |
| 33 | fine delays 12 / 3.6 um | 584 | 1211 | 1101 | 70 / 38 | Dt at the fast corners too small for the step rule |
| 34 | fine-delay pull-up 12 um alone | 607 | 1233 | 1114 | 69 / 37 | only Dt moves |
| 35 | pass-gate PMOS 6.0 um | 619 | 1260 | 1128 | 83 / 46 | the wider drains load the stage nodes |
| 36 | output inverter 3.0 / 1.8 um a finger | 616 | - | - | 87 | slower |
| 37 | fine-delay pull-down 3.6 um | 586 | - | - | 86 | the low switching point takes A's slow rise early; Dt holds |
| 38 | stage driver PMOS 5.6 or NMOS 2.0 um | 604 / 600 | - | - | 85 | with 37, the NMOS costs the long reach (1055) |
| 39 | pass-gate NMOS 2.0 um | 599 | - | - | 85 | -8 |
| 40 | detector gates as nand2_2 and inv_4 | 595 | - | - | 81 | rejected: nand2_4 was chosen for the detector's offset under mismatch (detector record) |
| 41 | 37 at 4.8 um with 39 | 570 | 1203 | 1097 | 88 / 49 | every rule met, but the fine delays' skew took the outputs' duty cycle to 48.1 % at tt, 0.8 GHz (idd 2.91 mA) |
| 42 | 37 with 39 | 578 | 1211 | 1101 | 87 / 48 | 2 ps to spare |
| 43 | 42 with the output inverter's PMOS 5.0 or 6.0 um | 576 / 577 | 1212 | 1102 | 88 / 48 | -2 |
| 44 | 43 (5.0 um) with pass-gate PMOS 3.0 and NMOS 2.5 to 3.0 um | 572 to 574 | 1203 to 1212 | 1096 to 1099 | 89 / 49 | -4 |
| 45 | 43 (5.0 um) with pass-gate NMOS 2.5 um | 573 | 1214 | 1103 | 88 / 49 | reach met at ss with 7 ps to spare (whole deck: 573.1, 562.7 and 568.7 ps at ss, ss_hot and ss_rc_low, every other rule as before); not kept, see below |
| 46 | 45 with a cross-coupled inverter pair (1.0 / 0.42 or 2.0 / 0.84 um) on the fine delays' outputs; the same on fine delays at 2.4 um | 582 / 590; 612 | 1223 / 1231 | 1109 / 1116 | 89 / 52 | slower, and B's skew (37 ps at ss) falls by 2 to 4 ps only |

Widening a transistor of the line mostly moves load onto the node before it, so attempts 31 to
36 gain little or lose. What works is the switching point of the fine delays: A rises slowly
(96 ps at ss, through the heaviest load of the line), and a stronger low-Vt pull-down takes it
early. The price is a skew between the fine delays' edges, which the rails do not cancel:

- B's high phase shortens, and every output's duty cycle falls by half of it. With attempt 45
  the top bench gave 47.77 / 48.13 % at ss, 0.8 GHz (against 49.68 / 49.26 %), and the drift
  bench's temperature case at ss, 0.8 GHz 47.10 % on Q, 0.1 % inside the limit.
- D' now falls well ahead of D rises, and the detector's sense amplifiers read the pair: in the
  model bench's detector sweep at tt the early output no longer flipped anywhere between -14 and
  +10 ps of D - N0 at the pins (it flipped at +4.9 ps before), so the search settles away from
  D = N0. The static phase error at ss, 0.8 GHz rose from 0.04 to 1.79 deg (tap 1, code 9).
- A larger lock code at tt (tap 3, code 5 against code 2) and more current, 2.93 mA against 2.76
  at tt, 0.8 GHz (limit 3).

The multiplexer's changes (attempts 39, 43, 44) are skews of the same kind on C against C', so
they were not kept either. The line stays as landed, and the reach at ss in place with the
extracted core stays open at 606.5 ps against 580 (listed in signoff/pending). Closing it
without a skew needs less load on A, B and C: the drawn interpolator core's input wiring (about
5.4 fF a pin, a third of it to the vss shields beside each input line) is the candidate, once
the line is drawn next to it.

Runs: the short deck under `tools/run_block.py` for attempts 30 to 46, the whole rules deck at
every corner for attempt 41, and `signoff sim` runs of the top bench (tt, ss, ff, 0.8 GHz), the
rules deck (every corner), the drift bench (ss, 0.8 GHz), the taps bench (tt) and the model bench
(tt) for attempt 45.

Rules deck with the line as landed, in place with the extracted interpolator core, 0.5 GHz, from
the CI run of 66cf317. R in ps.

| corner | R(1, 0) | R(2, 0) | R(3, 0) | R(4, 0) | R(4, 63) | Dt | span margin | overlap margin | largest chosen step / (Dt/2) |
|---|---|---|---|---|---|---|---|---|---|
| tt | 419.5 | 574 | 613 | 831 | 1811 | 58 | +537 | +13.7 | 0.63 |
| ss | 606.5 | 827 | 887 | 1234 | 3179 | 84 | +303 | +190.2 | 0.70 |
| ff | 328.0 | 450 | 477 | 635 | 1163 | 46 | +743 | -31.3 | 0.44 |
| ss_hot | 599.0 | 818 | 875 | 1197 | 2955 | 73 | +446 | +107.6 | 0.72 |
| ff_cold | 302.8 | 415 | 442 | 592 | 1114 | 46 | +728 | -25.3 | 0.43 |
| ff_hot_lowv | 417.8 | 571 | 605 | 808 | 1488 | 57 | +754 | -34.0 | 0.46 |
| ss_rc_low | 602.1 | 818 | 873 | 1182 | 2265 | 84 | +924 | +14.9 | 0.43 |
| ff_rc_high | 330.1 | 454 | 483 | 655 | 1625 | 46 | +341 | +30.4 | 0.78 |

Polarity is right at every point. The long reach, the alias limit, the spans, the steps and the
power tap (R(3, 0) 613 ps at tt, within 540 to 620) hold. The short reach misses at ss, ss_hot and
ss_rc_low, and the overlap of taps 1 and 2 at ff, ff_cold and ff_hot_lowv; both are listed.

## Supply sensitivity by element

The replica R = D - P0 moves far more with the supply than planned (Drift bench records,
Supply). To see which element carries it, we put each element of the delay line on its own
supply source and stepped one at a time. The line runs as quad_core loads it (quad_line, the
detector gated off and its input gating kept), built at run time from quad_core's netlist and
from a copy of dly_tune with its stage instances on one supply and its multiplexer instances on
another. The input buffer and the two fine delays take their own supply pins. The bank switches'
supply is the high level of the code bits, and the multiplexers' supply also sets the tap
selects. The interpolators, the detector's gating, the dummy loads, the divider and the input
clock stay at 1.8 V. Each element alone, then all five together, goes to 1.71 V and 1.89 V, and
its figure is d ln R / d ln V = (ln R(1.89) - ln R(1.71)) / (ln 1.89 - ln 1.71). R is read at
0.9 V on P0's fourth rising edge, one transient a setting (KLU, 10 ps step limit).

The points are tap 3, code 5 at 0.8 GHz (the top bench's lock at tt), tap 4, code 18 at 0.5 GHz
(the lock at tt in Drift bench records, Recalibration window) and tap 1, code 0 at 0.8 GHz, the
shortest replica. The figures come from the schematic with estimated wire loads at tt, 27 C:
`make supply-breakdown` (`tools/supply_breakdown.py --corner tt`) on the netlists of commit
4a05ca9. It ran twice with the same figures, in 397 and 569 CPU s on a machine shared with other
runs.

| element | tap 3, code 5, 0.8 GHz | tap 4, code 18, 0.5 GHz | tap 1, code 0, 0.8 GHz |
|---|---|---|---|
| R at 1.8 V, ps | 605 | 978 | 416 |
| input buffer | -0.16 (9 %) | -0.16 (8 %) | -0.29 (16 %) |
| stage drivers | -0.90 (51 %) | -1.40 (69 %) | -0.48 (27 %) |
| bank switches | +0.03 (-2 %) | +0.08 (-4 %) | 0 (no switch on) |
| multiplexers and selects | -0.64 (36 %) | -0.11 (5 %) | -0.88 (49 %) |
| fine delays | -0.10 (6 %) | -0.43 (21 %) | -0.15 (8 %) |
| sum of the parts | -1.77 | -2.03 | -1.79 |
| all five together | -1.78 | -2.02 | -1.78 |

Each cell gives d ln R / d ln V and, in brackets, its share of all five together. The parts add
up to the whole within 1 %, so the elements hardly interact.

The stage drivers carry the most at both lock points, half of the whole at 0.8 GHz and two
thirds at 0.5 GHz, where eight loaded stages make up most of R. The multiplexers come next on the
short taps. The bank switches are not the cause. Their figure is small and of the other sign: a
higher gate level lowers the switch's resistance, which ties more of the MIM to the stage node
and slows it. The input buffer's own delay is not in R, which starts at P0, so its share is that
of P0's and N0's edges into DT1's first stages.

We read the rest as gate overdrive. An inverter's rising output is pulled up by a PMOS whose gate
drive is the inverter's own supply, while its falling output is pulled down by an NMOS whose gate
drive is the high level of the element before it. On taps 2 and 4 the replica passes both fine
delays on a rising output and both multiplexers on a falling one (those taps take the other
rail's node). On taps 1 and 3 it passes DF1 and DT2's multiplexer on a falling output and the
other two on a rising one. This fits the fine delays' larger share on tap 4 and the
multiplexers' small one there. Two probes with a copy of the tool's deck, not part of the tool,
point the same way. At tap 3, code 5, with A, B' and C' saved, DF1's falling output was 7 ps
slower at 1.89 V than at 1.71 V and DF2's rising output 13 ps faster. At tap 4, code 18, the tap
selects alone gave -0.29 against -0.11 for the multiplexers with their selects, so there the
multiplexers' own supply moves R the other way. Within a rail the stages run on one supply, so
the drivers see it on nearly every edge. The whole line's figure, -1.8 to -2.0, is close to the
-1.6 of a short chain of the kit's standard inverters (Drift bench records, Attempts on the
supply row: 39 % slower at 1.62 V than at 1.98 V). So the line's sensitivity is that of its
inverters' drive, not of the RC bank.

The table above is the line before the cut. The cut went where the breakdown put most of the
figure, the stage drivers and the multiplexers, and it is the same change that closed the reach
(Own-rail taps and reach in place, attempt 26): low-Vt NMOS in the stage drivers, in the
multiplexers' gates, output inverters and own-rail inverters, and in the fine delays' output
stages. A lower threshold leaves more gate overdrive, so the same supply step moves the drive
less. The same tool on the kept netlist at its lock points at tt (tap 3, code 2 at 0.8 GHz; tap
4, code 13 at 0.5 GHz; `make supply-breakdown`, schematic with the bottom-plate estimate, 566
CPU s on a shared machine):

| element | tap 3, code 2, 0.8 GHz | tap 4, code 13, 0.5 GHz | tap 1, code 0, 0.8 GHz |
|---|---|---|---|
| R at 1.8 V, ps | 620 | 977 | 395 |
| input buffer | -0.13 (8 %) | -0.11 (7 %) | -0.25 (15 %) |
| stage drivers | -0.83 (52 %) | -1.01 (61 %) | -0.39 (24 %) |
| bank switches | +0.01 (-1 %) | +0.06 (-4 %) | 0 (no switch on) |
| multiplexers and selects | -0.53 (33 %) | -0.51 (31 %) | -0.84 (51 %) |
| fine delays | -0.11 (7 %) | -0.07 (4 %) | -0.17 (10 %) |
| all five together | -1.60 | -1.64 | -1.64 |

The whole figure fell by 10 % at the 0.8 GHz point and by 19 % at the 0.5 GHz point. On tap 4 the
multiplexers now carry a third, because the own-rail inverter adds a falling edge with the
multiplexer's own supply on its gate where the other rail's node used to be read. The stage
drivers keep their PMOS at standard threshold (the low-Vt PMOS starts at L = 0.35 um and was
slower, attempt 17 to 26 table), and their rising edges carry most of what is left.

A series poly resistor in the stage, the thesis' element, would make part of the delay
independent of the supply. It was not added: R(1, 0) at ss is 579 ps in place against its 580 ps
limit, and about 24 ps a kohm a stage at ss (two stages in R(1, 0)) leaves no resistor the reach
allows.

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
