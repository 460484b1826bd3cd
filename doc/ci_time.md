# CI time

One CI run must finish on the nominal machine, which has two cores and stops CI at 120 minutes.
We budget 180 CPU minutes a run, so that `taskset -c 0,1 bash .ci/run` ends within 100 minutes,
and we split that budget by bench (the architecture's CI budget, RV14 and RV20 of the design
review). The clean-clone CI run of commit f105e7a took 445 CPU minutes on eight cores. This
revision keeps every row, corner, frequency and mismatch sample, and gets there by simulating
less.

## What changed

| bench | change |
|---|---|
| every transient | ngspice's KLU solver (`.options klu`): in `vq/decks.py` for the command benches, in each plain deck |
| top | the transient stops two settling and eight measured periods after cal_done rises (`stop when`), instead of running to the end of the longest possible search, 26 to 40 periods after lock; this cuts 13 to 21 % of the simulated time |
| mismatch | the held path runs five periods (two settling, three measured) instead of twelve; a detector trial runs three periods instead of six |
| drift | every trim search runs on `quad_line`, the delay line with the loads it sees in quad_core, built at run time from quad_core's own netlist; a trial stops one period after its probe edge; a held path runs six periods instead of ten |
| model | the line sweep runs on `quad_line`; the path at the model's code runs seven periods instead of ten |
| planted faults | df2_without_dummy_loads is judged by the new row fine_mismatch on the fine bench (four periods of the line in place, about 25 CPU s a corner) instead of the model bench (about 730 s a corner) |
| taps | a trial stops one period after its probe edge; the path runs eight periods instead of twelve |
| noise | KLU for the transient, the operating points and the interpolator's sweep, and Sparse again before `.noise`, which KLU breaks; the sweep covers 0.4 to 0.6 of the supply, where the trip lies at every corner, and stops the deck if the trip falls outside it; the transient runs six periods instead of eight |
| delay-line rules, pwrdn, interp | KLU alone |

No window was cut below what its figure reads. A trial of a trim search still reads the first N0
edge after 3.5 periods, because the residue of the old runs still moved by 0.1 to 0.3 ps between
2.5 and 3.5 periods. At tt, 0.8 GHz and 100 C the two best trials of the drift search are only
0.008 ps apart, so a change of a search's netlist, window or solver must reproduce the residues
themselves, not only the codes.

Every deck and command bench prints its own CPU seconds last (`cpu_s`, from
`tools/cpu_seconds.sh` for a deck and `vq/cpu.py` for a command bench), and
`tools/ci_times.py` sums them by bench over a sign-off run's folders.

## Each change against the old bench, on the same netlist

Each pair below comes from `signoff sim` at one corner on this revision's netlist (schematic blocks,
pi_quad from its C-only extraction). "Old" is the bench of commit 3ffedd8 with KLU, except for
the top bench, whose old figures come from the CI run of f105e7a with the default solver (the
same circuit and logic). CPU seconds are user and system time of the whole `signoff sim` on a
shared eight-core machine, where the same deck varied by up to 50 % between runs.

| bench | corner | old CPU s | new CPU s | old figures | new figures |
|---|---|---|---|---|---|
| top | tt, 0.8 GHz | 1088 (default solver) | 533 | 0.49078 deg, 50.494 / 49.764 %, 27.5 clocks, tap 3 code 5, 2.72 mA | 0.48719 deg, 50.494 / 49.765 %, 27.54 clocks, tap 3 code 5, 2.720 mA |
| top | tt, 0.5 GHz | | 291 | 1.89 deg, 50.24 / 48.81 %, 24.5 clocks, tap 4 code 18 | 1.8852 deg, 50.245 / 48.813 %, 24.54 clocks, tap 4 code 18 |
| top | ss, 0.8 GHz | | 536 | 0.20 deg, 50.35 / 49.95 %, 30.5 clocks, tap 1 code 0 | 0.19974 deg, 50.349 / 49.950 %, 30.54 clocks, tap 1 code 0 |
| top | ff, 0.8 GHz | | 448 | 3.74 deg, 50.24 / 47.48 %, 24.5 clocks, tap 4 code 12 | 3.7433 deg, 50.245 / 47.474 %, 24.53 clocks, tap 4 code 12 |
| mismatch, samples 1 to 4 | tt, 0.8 GHz | 349 | 129 | path error 0.23791, -0.20839, 0.89208, 0.10123 deg; held residue 0.192, 0.014, 0.069, 0.023 | 0.22546, -0.21902, 0.87897, 0.09136 deg; 0.213, 0.028, 0.051, 0.010; detector offsets identical |
| mismatch, 30 samples | tt, 0.8 GHz | about 4380 (default solver) | 998 | sigma 0.83 deg | sigma 0.812 deg |
| drift | ff, 0.8 GHz | 421 | 147 | codes 4/14 cold, 4/11 hot; 3.9901 deg, 50.756 / 47.345 % | the same codes; 3.9901 deg, 50.756 / 47.343 % |
| drift | ss, 0.8 GHz | 383 | 203 | codes 1/0, 1/0; 2.3172 deg, 50.335 / 48.806 % | the same codes; 2.3093 deg, 50.332 / 48.803 % |
| drift | ss, 0.5 GHz | 519 | 273 | codes 3/8, 3/10; 3.1739 deg, 50.377 / 48.939 % | the same codes; 3.1609 deg, 50.375 / 48.939 % |
| drift | ff, 0.5 GHz | 358 | 223 | codes 4/54, 4/51; 3.4509 deg, 50.615 / 47.91 % | identical |
| drift | tt, 0.8 GHz | 669 | 352 | codes 3/6 cold, 3/3 hot, 2/4 low, 4/1 high; temperature 1.1546 deg, 50.468 / 49.609 %; supply 15.555 deg, 50.357 / 50.090 % | the same codes; 1.1482 deg, 50.465 / 49.608 %; 15.544 deg, 50.357 / 49.894 % |
| model | tt, 0.8 GHz | 482 | 357 | tap 3 code 5; path 0.54056 deg; err_deg 0.60977 | tap 3 code 5; path 0.53657 deg; err_deg 0.60577; every model figure identical |
| model | ss, 0.8 GHz | 314 | 274 | tap 1 code 1; err_deg 0.264609 | identical |
| model | ff, 0.8 GHz | 284 | 301 | tap 4 code 12; err_deg 0.02254; path 3.6752 deg | identical |
| taps | tt | 576 | 371 | codes 41/21/5/8; 0.7189 / 1.9721 / 0.5398 / 2.0740 deg; duty Q 49.744 / 48.557 / 49.768 / 48.632 % | the same codes; 0.7183 / 1.9721 / 0.5357 / 2.0729 deg; 49.744 / 48.556 / 49.767 / 48.630 % |
| noise | tt / ss / ff | 205 / 235 / 198 | 73 / 75 / 74 | -150.8 / -155.9 / -148.3 dBc/Hz | every figure and spectrum file identical |
| delay-line rules | ff_rc_high / ss_hot | 90 / 68 | 70 / 59 | | every printed point identical |
| pwrdn | ff, both clock levels | 113 | 68 | ipd 16.9091, istop 2190.22 uA | identical (before the change of ipd's window below) |
| interp | tt, ss, ff at 0.5 and 0.8 GHz | | | | every figure identical to ten digits |
| fine (new) | tt / ss / ff | | 28 / 25 / 28 | model_fine_mismatch -4.50 / -5.64 / -5.27 ps at the model's code | fine_mismatch -4.68 / -4.75 / -3.83 ps at tap 3, code 5 |
| fine, DF2 without its dummy loads (patched copy) | tt / ss / ff | model bench 518 at tt | 22 / 21 / 16 | model_fine_mismatch -25.7 ps at tt | -25.65 / -30.06 / -24.06 ps, caught |

The drift supply row's duty of Q at tt, 0.8 GHz changes its printed number from 50.09 to 49.90 %
although neither case moved by more than 0.022 %: the row prints the case farthest from 50 %, and
the two cases (50.090 and 49.916 before, 49.894 for the second after) changed places.

The ipd figure moves from 16.9 to 17.7 uA in this revision for another reason: its averaging
window used to end at the midpoint of en's rising edge, so it took in the charge that the edge
couples into the supply. It now ends where en leaves its low level (design failures, power-down
current).

### Model bench: shorter line points and lighter output loads

Three changes cut the model bench's block runs. The line run reads each point's falling edges on
P0's third fall instead of its fourth, so a point stops half a period earlier, after D's fourth
rise (109.6 instead of 122.1 ns of simulated time over the 20 points at tt). The line and
detector decks replace each output's four load flip-flops by their clock pins' capacitance
(4 x 1.79 fF beside the 20 fF wire), since neither deck reads an output clock. The detector
sweep starts after two periods at its first skew instead of four. The path keeps its flip-flops
and its seven periods, and every tap, code, spacing and skew stays.

In a hand run at tt (tap 1 at code 0, tap 3 at code 0, tap 4 at code 32) the capacitive loads
moved the line's edges by 0.009 ps at most. Read from the stored waveforms of the CI run of ec3d919, the third fall lies within 0.09 ps
of the fourth at tt and ff on every point, and within 0.76 ps at ss, where tap 4 above code 8
and tap 3 at code 32 have not settled by then. The search tests tap 4 only at code 0 at
0.8 GHz, and no figure of a row moved by more than 0.005 deg or 0.04 ps.

The runs are `signoff sim signoff/vicinal_quad.toml model --corner C --at fclk=800e6 -j 1` on
this revision's netlist (schematic blocks, pi_quad from its extraction). The old tt run
(model_base_tt) and the new one (model_new_tt) ran on the same shared machine. The old ss
figures come from the CI run of ec3d919 on the same netlist, whose CPU times were taken on two
cores, so the ss pair compares figures only.

| corner | figure | old | new |
|---|---|---|---|
| tt | model tap, code | 3, 2 | 3, 2 |
| tt | err_deg (model_agreement) | 0.722504 deg | 0.722804 deg |
| tt | model_fine_mismatch | -4.106 ps | -4.094 ps |
| tt | model phase error, duty I / Q | 0.1438 deg, 50.2548 / 49.8769 % | 0.1435 deg, 50.2574 / 49.8801 % |
| tt | model residue | -0.852 ps | -0.846 ps |
| tt | detector early, late threshold | 4.931, -2.030 ps | 4.931, -2.030 ps |
| tt | path figures | 0.866304 deg, 50.1187 / 49.0897 % | identical |
| tt | worst move of a fitted parameter | | 0.065 ps (Dx2 falling, tap 3, code-0 term, 242.69 to 242.75 ps) |
| tt | CPU s: line, pi, pd_offset, pd, path | 397, 24, 24, 150, 40 | 232, 14, 18, 128, 44 |
| tt | CPU s: whole bench (cpu_s) | 634 | 435 |
| ss | model tap, code | 1, 4 | 1, 4 |
| ss | err_deg (model_agreement) | 0.675946 deg | 0.680946 deg |
| ss | model_fine_mismatch | -5.223 ps | -5.259 ps |
| ss | model phase error, duty I / Q | -0.6207 deg, 50.3974 / 50.3883 % | -0.6257 deg, 50.3927 / 50.3851 % |
| ss | model residue | 3.470 ps | 3.517 ps |
| ss | detector early, late threshold | 8.625, 2.540 ps | 8.620, 2.534 ps |
| ss | path figures | 0.0552457 deg, 49.3378 / 48.9267 % | identical |
| ss | worst move of a fitted parameter | | 0.20 ps (Dx2 falling, tap 4, odd term, -1.48 to -1.69 ps) |

The path and pi decks did not change, and their CPU times moved by 10 to 40 % between the two tt
runs, so only the line deck's cut (42 %) stands well above the machine's spread. Scaled onto the
CI run's decks at tt (265, 93, 14, 11 and 25 s), the bench comes to about 300 CPU s a corner and
15 CPU minutes for its three runs, against 20.9 before and a budget of 12. The rest of the way
needs levers that move figures. A point read on the third rises moves R by up to 0.18 ps at tt
and 4.2 ps at ss (tap 4, code 32), and a time step of 20 ps instead of 10 moved the line's edges by
up to 3.8 ps. The detector sweep could stop a few periods after its last flip. From the thresholds of the CI
run that saves 4 to 26 % of that deck by corner, but the sweep would no longer show that neither
output flips back above it, so we left it.

### Drift: trials without a reset

The drift bench used to set each trial's tap and code with alterparam and a reset, and did the
same for the supply at each lock point and path. A reset re-reads the whole deck. The bench now
sets those sources with alter, including the corners of the input clock's pwl, and sets the
temperature with option temp, so neither session resets. A trial of the search also halts at the
first time point after its probe where N0 and D are both high, instead of running a whole period
past the probe. It checks that the rises of N0 and D that it reads lie in the part that has run,
and if one does not it resumes to the old end. The transient up to a halt is the same one that
used to run to the end, so no residue moves. The probe stays at 3.5 periods and paths keep their
six periods.

Each row below compares the two benches on this revision's netlist, as vicinal_quad.toml simulates
it (schematic blocks, pi_quad from its C-only extraction). At tt and ss, 0.8 GHz both benches ran
under `signoff sim` on this machine. At tt, 0.5 GHz the old figures come from the last two-core CI
run, whose netlist files are byte-identical to this revision's.

| corner | figure | old bench | new bench |
|---|---|---|---|
| tt, 0.8 GHz | tap / code at cold, hot, low, high, nominal | 3/3, 3/0, 1/31, 3/11, 3/2 | the same |
| | lock residues | 3.519, -4.134, -1.504, -3.254, 0.065 ps | the same, and all 41 trial residues of the search log |
| | temperature row | 1.4402 deg, 50.283 / 49.083 % | the same |
| | supply row | 16.809 deg, 50.507 / 51.288 % | the same |
| | window row | 3.2519 deg, 50.3 / 49.289 % | the same, with every printed figure of the 11 cases; path waveforms within 1 pV |
| | CPU s (search / path) | 1109.5 (783.5 / 325.4) | 817.5 (540.2 / 276.6) |
| ss, 0.8 GHz | tap / code at cold, hot | 1/3, 1/6 | the same, and all 18 trial residues |
| | temperature row | 3.3607 deg, 49.62 / 47.908 % | the same, with every printed figure |
| | CPU s (search / path) | 404.0 (284.2 / 119.3) | 320.4 (242.3 / 77.7), and 419.9 (304.1 / 115.4) in a second run |
| tt, 0.5 GHz | tap / code at cold, hot, low, high, nominal | 4/13, 4/12, 4/1, 4/23, 4/13 (CI run) | the same, and all 35 trial residues |
| | rows: temperature, supply, window | 0.523, 16.805, 3.1457 deg; duty 49.85 / 49.34, 49.912 / 51.741, 49.925 / 49.614 % | the same, with every printed figure of the 11 cases |
| | CPU s (search / path) | 899.8 (589.7 / 309.6) on the CI machine | 1290.4 (786.6 / 503.1) on this machine, not comparable |

CPU seconds on this shared machine vary widely between runs. The same new deck at ss, 0.8 GHz took
320 s in one run and 420 s in another, and the old bench took 404 s between them. So we estimate
the saving from counts instead. Under signoff's start-up file a reset costs about 2 s: a search
deck that only loads took 3.7 s, and the same deck with three resets took 9.7 s. A halted trial
runs 527 of the 619 time points of a full one (tt, 0.8 GHz, -20 C, tap 4, code 0). At tt, 0.8 GHz that
removes 52 resets and about 15 % of the search's transient a run, so we expect the drift bench
to take about a fifth less CPU time in CI, some 40 of its 50.4 minutes. That still misses its
budget of 30.

The obvious next lever, an earlier probe, moves residues. We read the residue at the N0 edges
after 2.5 and 3.5 periods in the same transients of all 41 trials at tt, 0.8 GHz. The residue
after 2.5 periods is later by 0.03 to 0.53 ps, and by 0.03 to 0.33 ps on the code trials. No code
would change at that corner, but the lock residues printed in the rows would move by up to 0.33
ps, so an earlier probe has to be shown at every corner before it is taken. We did not make that
change here.

### ngspice's bypass

`bypass=1` lets ngspice skip a device's model evaluation while its terminal voltages have not
moved since the last iteration. It now stands in the `[spice]` options of vicinal_quad.toml, so
every bench of that configuration takes it, and in the rules deck's own options. Each pair below
ran on the same netlist (attempt 45 of the delay-line record, which was not kept, with pi_quad
extracted) at
the same time on this shared machine, under `signoff sim`.

| bench, corner | figure | without | with |
|---|---|---|---|
| top, tt, 0.8 GHz | tap / code, lock clocks | 3 / 5, 27.536 | the same |
| | phase error, duty I / Q, idd | 0.0636 deg, 49.002 / 48.583 %, 2.9311 mA | 0.0643 deg, 49.000 / 48.583 %, 2.9314 mA |
| | CPU s | 637.6 | 514.2 |
| top, ss, 0.8 GHz | tap / code, lock clocks | 1 / 9, 30.542 | the same |
| | phase error, duty I / Q, idd | 1.7891 deg, 47.767 / 48.126 %, 2.8162 mA | 1.7915 deg, 47.768 / 48.126 %, 2.8166 mA |
| | CPU s | 598.4 | 563.6 |
| noise, tt | phase-noise floor | -149.3 dBc/Hz | -149.3 dBc/Hz, slew rates within 0.02 % |
| rules deck, tt | R(1, 0), R(4, 63), overlap margin | 391.469, 1798.31, 0.321 ps | 391.456, 1798.15, 0.288 ps |
| rules deck, ss | R(1, 0), R(4, 63), step ratio | 573.093, 3154.72 ps, 0.6662 | 573.088, 3154.58 ps, 0.6652 |

Every figure stays within 0.003 deg, 0.002 % and 0.2 ps. The top bench took 6 to 19 % less CPU
time. The rules deck's times (367 and 451 s without, 389 and 393 s with) moved both ways on the
loaded machine, so they show no saving by themselves.

## The CI run

`taskset -c 0,1 bash .ci/run` in a clean clone of commit 244dbde, with an empty HOME, CI=true
and a copy of the locked limits beside the clone, exited 0 after 71.2 minutes of wall time and
141.4 CPU minutes (8485 s of user and system time, from GNU time around the whole run). crossings
ended SIGNOFF OPEN on its listed step row, pi_quad SIGNOFF PASS, and vicinal_quad SIGNOFF OPEN on
drift_supply_phase_error alone, with its three planted faults caught (90 s) and pi_quad's layout
fault caught by LVS (18 s): the same verdicts as the run of f105e7a. Its figures come from
transistors with the logic in d_cosim, pi_quad from its C-only extraction and every other block
from its schematic. `make ci-times` in that
clone gave each bench's CPU time:

| bench | runs | f105e7a (CPU min) | budget | this run (CPU min) |
|---|---|---|---|---|
| top | 7 | 140 | 75 | 43.6 |
| mismatch | 30 | 73 | 20 | 15.7 |
| drift | 6 | about 100 | 30 | 35.3, over |
| model | 3 | 37 | 12 | 12.4, over |
| planted faults | 3 simulated, 1 LVS | 40 | 5 | 2.4 and the LVS |
| taps, noise, delay-line rules, interp, pwrdn, logic, flow, fine | 1, 3, 8, 6, 2, 1, 1, 3 | 55 | 38 | 5.9, 3.9, 12.7, 0.9, 1.2, 0.0, 5.2, 1.1: 30.9 |
| all simulations | | 445 | 180 | 140.4 |

The build, pytest, DRC, LVS and extraction take the other minute. Drift and model miss their own
budgets by 5.3 and 0.4 minutes while the whole run keeps 39 minutes in hand, so both stand in
`signoff/pending` under keys of the project's own. Two thirds of drift's time is its searches
(four lock points at tt, two elsewhere, up to nine trials each); the levers left there change
figures, since a probe before 3.5 periods moves residues by 0.1 to 0.3 ps where two trials at tt,
0.8 GHz and 100 C lie 0.008 ps apart, and five-period paths move the temperature row at ff,
0.8 GHz (3.9901 deg against 4) by up to 0.028 deg. The same drift run at ff, 0.8 GHz took 147 CPU
s alone under `signoff sim` and 248 s in CI, where it shared two cores with other runs.

Every row's figure of this run against the run of f105e7a (the README's figures of that run):

| row | f105e7a | this run |
|---|---|---|
| function_tt, function, lock_valid | 1 at every corner | 1 at every corner |
| phase_error (tt, ss, ff at 0.5 / 0.8 GHz) | 1.89 / 0.49, 0.28 / 0.20, 3.02 / 3.74 deg | 1.8852 / 0.4872, 0.2791 / 0.1997, 3.0155 / 3.7433 deg |
| duty_i | 50.24 / 50.49, 50.16 / 50.35, 50.27 / 50.24 % | 50.245 / 50.494, 50.162 / 50.349, 50.271 / 50.245 % |
| duty_q | 48.81 / 49.76, 49.97 / 49.95, 48.16 / 47.48 % | 48.813 / 49.765, 49.968 / 49.951, 48.159 / 47.474 % |
| lock_cycles | 24.5 / 27.5, 27.5 / 30.5, 24.5 / 24.5 | 24.54 / 27.54, 27.54 / 30.54, 24.53 / 24.53 |
| lock tap, code (printed) | 4, 18 / 3, 5; 3, 9 / 1, 0; 4, 51 / 4, 12 | the same |
| idd | 2.72 mA | 2.720 mA |
| ipd | 16.9 uA | 17.68 uA (the window ends before en's edge now) |
| sigma, sigma_stretch | 0.83 deg | 0.812 deg |
| model_agreement | 0.61, 0.26, 0.02 deg | 0.6058, 0.2646, 0.0225 deg |
| phase_noise (stretch) | -150.8, -155.9, -148.3 dBc/Hz | the same |
| logic_bench, logic_reset | 0, 0 | 0, 0 |
| flow_violations, flow_setup, flow_hold | 0, 0.023 ns, 0.098 ns | 0, 0.0231 ns, 0.0979 ns |
| held_residue | 0.014 to 0.277 | 0.010 to 0.296 |
| taps_* (phase error, taps 1 to 4) | 0.72, 1.97, 0.54, 2.07 deg; duty 48.56 to 50.63 % | 0.718, 1.972, 0.536, 2.073 deg; 48.556 to 50.626 % |
| function_ss_tap2, phase_error_ss_tap2 | 1; 0.31 deg (tap 2, code 2) | 1; 0.3107 deg (tap 2, code 2) |
| drift_temp_phase_error, drift_temp_duty_i, drift_temp_duty_q | 3.99 deg; 50.76 %; 47.34 % | 3.9901 deg; 50.756 %; 47.343 % |
| drift_supply_phase_error (pending) | 15.55 / 21.43 deg | 15.544 / 21.43 deg |
| drift_supply_duty_i, drift_supply_duty_q | 50.07 to 50.68 % | 50.357 to 50.671 %; 49.894 at tt, 0.8 GHz, see above |
| model_fine_mismatch | -4.50, -5.64, -5.27 ps | -4.503, -5.638, -5.268 ps |
| fine_mismatch (new) | | -4.679, -4.749, -3.829 ps |
| crossings (reach_short at ss, reach_long at ff_cold, step at ff_rc_high, power_tap) | 591 ps, 1064 ps, 1.06 (pending), 555 ps | 590.7 ps, 1063.1 ps, 1.0636 (pending), 555.5 ps |
| pi_quad phase_error | 0.0017 deg at most | 0.00173 deg at most |

The top bench's waveforms of this run were read at every corner and frequency after lock. The four
outputs swing rail to rail (-0.06 to 1.70 V at ss, to 2.04 V at ff) with one rise and one fall a
period and no extra crossing. The interpolators' mix nodes switch in 48 to 97 ps (20 to 80 %),
with no plateau of contention. The detector's outputs sit between 20 and 80 % of the supply for
less than 1 % of the run, on their own transitions, so the latches resolve. At ss, 0.8 GHz the
last trial (tap 1, code 0, residue 7.5 ps) reads neither early nor late, the tie named in
`signoff/pending` under reach_in_place.

## Power-down bench with the logic on transistors

The power-down bench now runs the calibration logic as the kit's cells on transistors (343 to 359
cells, about 4,000 more devices than the analog core's), because its current in power-down counts
towards the ipd row. With d_cosim the pair of runs took 68 CPU s alone (1.4 CPU minutes in the
CI run of 66cf317). With the logic on transistors the transient has no XSPICE device, but a
timepoint costs about four times as much. The bench's step limit went from 100 to 500 ps, on the
netlist of the root gate with two multiplexers a bit, at ff with the clock stopped low (ngspice's
own analysis time of one run, by hand under signoff's start-up settings):

| max step | timepoints | analysis time | ipd | istop |
|---|---|---|---|---|
| 100 ps | 1561 | 170 s | 18.6436 uA | 2371.04 uA |
| 500 ps | 823 | 107 s | 18.7342 uA | 2369.79 uA |

ipd moves by 0.09 uA (0.5 %), upwards, and istop by 0.05 %. The cal_clk edges and every pulse
corner of the sources are still breakpoints of the transient.

The first two-core CI run with the logic on transistors (a clean clone of 01ea0f5) took 120.5
minutes and 236 CPU minutes, with every figure as in the run of 66cf317 but ipd. The power-down
bench took 4.5 CPU minutes and its planted fault, which reruns it, 5.1. The bench was then cut
again. en rises at 40 instead of 60 ns and the transient ends at 90 instead of 120 ns, and the
four load flip-flops of each output are one instance with m = 4, as in the top bench. On the same
run's netlist the same transient shows that nothing moves. ipd averages 18.7357 uA over 20 to
40 ns and 18.7353 uA over 40 to 60 ns, and istop 2369.79 uA both 30 to 50 ns and 40 to 60 ns
after en rises, against 2375.5 uA only 20 to 40 ns after it. Under `signoff sim` at ff, both
clock levels:

| bench | CPU s a run | ipd | istop |
|---|---|---|---|
| en at 60 ns, 120 ns, four load instances | 140.6, 139.5 | 18.7338 uA | 2369.8 uA |
| en at 40 ns, 90 ns, loads with m = 4 | 91.5, 88.5 | 18.7343 uA | 2369.8 uA |


## The CI run of 329e6ba

`taskset -c 0,1 bash .ci/run` in a clean clone of 329e6ba (empty HOME, CI=true, nothing else
running) exited 0 after 106.1 minutes and 208.9 CPU minutes, with the benches at 207.3 (each in
the README's CI table). Every row of vicinal_quad, crossings and pi_quad gave the figure of the
run of 66cf317, to the digits that both print, except ipd (18.7343 uA) and istop (2369.81 uA),
and every lock tap and code is the same. The planted interpolator fault read 1105 uA, the logic
fault 33 failures. In the power-down bench's waveform at ff with the clock stopped low, the supply
current averages 18.5 to 18.9 uA over each calibration clock from reset release to en's rise,
with spikes of -17 to +138 uA at cal_clk's edges. In the seven top runs, from cal_done plus two
periods to the end, every output swings from no more than 0.06 V below ground to within 0.1 V of the
supply with one rise a period, and each interpolator mix node spends 5 to 14 % of the time
between 20 and 80 % of the supply, never more than 95 ps at a stretch, so there is no contention
plateau. Before cal_done the detector's early and late outputs sit between 20 and 80 % for under
0.5 % of the time, so the latches resolve (read from the run's waveforms with `vq.measure`).

## The CI run of 66cf317

`taskset -c 0,1 bash .ci/run` in a clean clone of 66cf317 (empty HOME, CI=true, nothing else
running) exited 0 after 98.7 minutes and 196.0 CPU minutes, with the benches at 194.2 (each in the
README's CI table). The design is the same as in the run of ec3d919, with the rules deck on the
extracted interpolator core. Every row of vicinal_quad and pi_quad lies within 0.003 deg, 0.01 %
and 0.01 mA of that run, and every lock tap and code is the same. The phase_error_ss_tap2 row,
now at 0.6 GHz in CI, gave 0.37 deg. In the last eight periods of the top bench at tt, ss and ff
at 0.8 GHz and at tt, 0.5 GHz, every output swings from below 0.05 V to within 0.1 V of the
supply with one rise a period (read from the run's waveforms with `vq.measure`).
From cal_done plus two periods to the end of the same top runs (tt, ss, ff at 0.8 GHz, ff at
0.5 GHz), the four interpolator mix nodes swing rail to rail. Each spends 5 to 14 % of the time
between 20 and 80 % of the supply, and never more than 95 ps at a stretch, which is one edge and
no contention plateau. During the search the detector's early and late outputs sit between 20
and 80 % for under 0.5 % of the time, on their own transitions, so the latches resolve.
