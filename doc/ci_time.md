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
