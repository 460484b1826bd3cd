# Drift bench (drift): records

The code is found once. A later change of temperature or supply moves the replica R by dR while
N0 stays where the input clock puts it, so the Q interpolator's spacing moves from Dt' - r to
Dt' - r - dR. The I interpolator's spacing (B - A = Dt) moves only with the fine delay itself. The
phase error picks up E(Dt' - r - dR) - E(Dt) (architecture, section 1), so the drift bench
measures how far E carries a held code.

## Bench

`benches/drift.py` is a command bench built like the taps bench. Every deck includes
$SIGNOFF_HEADER, $SIGNOFF_NETLIST and copies of the SPICE parents taken once at its start, and
runs in ngspice on one thread in $SIGNOFF_DIR. The deck holds quad_core with the detector gated
off (pd_en low), the tap and code bits driven from parameters, the same input clock and loads as
the top bench, and every source at the parameter `supply`.

A run has two ngspice sessions. The first holds every search of the run (cold and hot, and at
tt also low and high supply), the second every path:

1. At each end the search of cal_fsm runs on the measured residue D - N0. Taps 4, 3 and 2 are
   tested at code 0 going shorter while D is late, then the taps bench's binary search sets the
   code on the chosen tap, and the tested code with the smallest |D - N0| is kept. The searches
   run on quad_line (`vq/decks.py`), which is quad_core without the detector and its divider but
   with the detector's input gating, built at run time from quad_core's own netlist, so it carries
   every load the line sees in place. A trial reads the first N0 edge after 3.5 periods and stops
   one period later. On the same netlist every trial's residue agreed with the whole core's to
   0.001 ps, and every code was the same (CI time record).
2. The path runs at each end with its own code (cases at_cold, at_hot, at_low, at_high). The
   held code must be calibrated there (|D - N0| below half of B - A), or the bench fails.
3. The path runs at each end with the other end's tap and code held (temp_up: found at -20 C,
   run at 100 C; temp_down: the reverse; supply_up: found at 1.62 V, run at 1.98 V;
   supply_down: the reverse).
4. At tt one more search finds the code at 1.8 V and 27 C (at_nominal), and the path runs with
   it held at 1.71 V (window_down) and at 1.89 V (window_up). The worse of the two is the row
   drift_supply_window_phase_error, with its duty rows beside it.

Paths run on the whole quad_core with the codes found written in, six periods long and measured
over the last two (ten and six before; the figures moved by at most 0.02 deg and 0.022 %). Temperature cases run at the
corner's process and supply. At tt the supply cases run at 27 C.

A `reset` restores the deck's own `.temp`, so every transient is preceded by `alterparam supply`
(before the reset) and `option temp` (after it). This was checked on a four-inverter chain of the
kit's devices at tt: `option temp=100` after a reset gave exactly the delay of a deck with
`.temp 100` (147.696 ps), a reset alone fell back to 27 C (146.784 ps, equal to `.temp 27`), and
`alterparam supply=1.62`, reset, `option temp=-20` gave exactly the delay of a separate deck at
1.62 V and -20 C (177.609 ps). ngspice prints the temperature of every analysis ("Doing analysis
at TEMP"), and every temperature session's log of the runs below holds nine to eleven transients
at each end (the tap tests, six code trials and the paths).

Control vectors that the searches change are made before the first transient, because a vector
first made after a transient lives in that transient's plot and is gone after the next one.

| figure | meaning |
|---|---|
| phase_err_deg_CASE | worst \|ck90 - ck0 - T/4\| over the measured periods |
| duty_i_pct_CASE, duty_q_pct_CASE | duty cycle of ck0 and ck90 |
| lock_tap_CASE, lock_code_CASE | the tap and code held in the case |
| residue_ratio_CASE | D - N0 at the measuring end over half of B - A, signed (D late is positive) |
| drift_ps_CASE | D - N0 at the measuring end minus D - N0 at the end where the code was found (dR) |
| spacing_i_ps_CASE, spacing_q_ps_CASE | B - A and N0 - C on rising edges at the measuring end |
| temp_phase_err_deg, supply_phase_err_deg | the larger phase error of the two directions |
| temp_duty_i_pct, temp_duty_q_pct, supply_duty_i_pct, supply_duty_q_pct | the duty cycle farthest from 50 % of the two directions, as the value itself |
| cpu_s_search, cpu_s_path, cpu_s | CPU seconds of the search session, the path session and the whole bench |

The rows of the project's own configuration hold the temperature figures to the specification's
limits (phase error at most 4 deg, duty cycle 47 to 53 %) at tt, ss and ff, and the supply figures
at tt, at 0.5 and 0.8 GHz.

```
make bench-drift CORNER=tt FCLK=800e6
signoff sim signoff/vicinal_quad.toml drift --corner tt --at fclk=800e6 -j 1 --out build/runs/drift_tt_800
```

## Results

Each corner ran once at each frequency with the command above (`--corner ss`, `--corner ff`,
`--at fclk=500e6`), on the schematic blocks with pi_quad from its C-only extraction. The CPU time
is signoff's user time for the run, which is almost all ngspice.

| run | sessions | CPU (s) |
|---|---|---|
| tt, 0.8 GHz | temperature 694, supply 617 | 1312 |
| tt, 0.5 GHz | temperature 883, supply 863 | 1747 |
| ss, 0.8 GHz | temperature 567 | 570 |
| ss, 0.5 GHz | temperature 971 | 974 |
| ff, 0.8 GHz | temperature 495 | 498 |
| ff, 0.5 GHz | temperature 869 | 872 |

Every case of every run. "Held" is the tap and code in use, residue is D - N0 over half of
B - A at the measuring end, dR is the change of D - N0 from the end where the code was found, and
the spacings are B - A (I) and N0 - C (Q) on rising edges at the measuring end.

| corner, clock | case | held | phase error (deg) | duty I (%) | duty Q (%) | residue | dR (ps) | I spacing (ps) | Q spacing (ps) |
|---|---|---|---|---|---|---|---|---|---|
| tt, 0.8 GHz | at_cold | 3, 6 | 0.12 | 50.45 | 50.05 | +0.25 | 0 | 52 | 54 |
| | at_hot | 3, 3 | 1.78 | 50.40 | 49.28 | -0.35 | 0 | 35 | 83 |
| | temp_up | 3, 6 | 0.38 | 50.47 | 49.61 | +1.58 | +19 | 32 | 52 |
| | temp_down | 3, 3 | 1.15 | 50.44 | 50.27 | -1.06 | -22 | 52 | 88 |
| | at_low | 2, 4 | 1.48 | 50.06 | 48.69 | +0.13 | 0 | 72 | 46 |
| | at_high | 4, 1 | 3.53 | 50.57 | 48.02 | -0.36 | 0 | 35 | 11 |
| | supply_up | 2, 4 | 15.55 | 50.36 | 50.09 | -8.90 | -192 | 42 | 206 |
| | supply_down | 4, 1 | 13.70 | 50.07 | 49.92 | +7.74 | +290 | 73 | -229 |
| tt, 0.5 GHz | at_cold | 4, 17 | 0.63 | 50.23 | 49.66 | -0.17 | 0 | 58 | 48 |
| | at_hot | 4, 19 | 3.09 | 50.16 | 48.00 | -0.30 | 0 | 45 | 9 |
| | temp_up | 4, 17 | 3.32 | 50.15 | 48.17 | -1.75 | -35 | 46 | 42 |
| | temp_down | 4, 19 | 0.59 | 50.24 | 49.47 | +1.05 | +37 | 57 | 12 |
| | at_low | 4, 6 | 0.84 | 50.04 | 49.21 | +0.16 | 0 | 75 | 48 |
| | at_high | 4, 29 | 2.69 | 50.44 | 48.47 | -0.13 | 0 | 31 | -3 |
| | supply_up | 4, 6 | 18.86 | 50.38 | 50.30 | -18.75 | -325 | 34 | 321 |
| | supply_down | 4, 29 | 21.43 | 50.08 | 50.68 | +13.16 | +485 | 73 | -431 |
| ss, 0.8 GHz | at_cold | 1, 0 | 0.07 | 50.34 | 49.95 | +0.07 | 0 | 77 | 85 |
| | at_hot | 1, 0 | 2.32 | 50.30 | 48.81 | -0.13 | 0 | 43 | 111 |
| | temp_up | 1, 0 | 2.32 | 50.30 | 48.81 | -0.13 | -5 | 43 | 111 |
| | temp_down | 1, 0 | 0.07 | 50.34 | 49.95 | +0.07 | +5 | 77 | 85 |
| ss, 0.5 GHz | at_cold | 3, 8 | 0.02 | 50.18 | 50.01 | -0.17 | 0 | 81 | 95 |
| | at_hot | 3, 10 | 1.44 | 50.41 | 49.26 | -0.02 | 0 | 29 | 109 |
| | temp_up | 3, 8 | 3.17 | 50.38 | 48.94 | -2.52 | -33 | 32 | 149 |
| | temp_down | 3, 10 | 0.48 | 50.12 | 49.98 | +0.98 | +42 | 85 | 47 |
| ff, 0.8 GHz | at_cold | 4, 14 | 2.60 | 50.77 | 48.63 | +0.23 | 0 | 29 | 2 |
| | at_hot | 4, 11 | 3.60 | 50.26 | 47.64 | -0.28 | 0 | 34 | 7 |
| | temp_up | 4, 14 | 3.99 | 50.26 | 47.34 | +1.35 | +20 | 34 | -22 |
| | temp_down | 4, 11 | 2.72 | 50.76 | 49.20 | -1.74 | -21 | 29 | 32 |
| ff, 0.5 GHz | at_cold | 4, 54 | 2.41 | 50.62 | 48.74 | +0.26 | 0 | 21 | -13 |
| | at_hot | 4, 51 | 2.98 | 50.27 | 48.17 | -0.33 | 0 | 28 | -6 |
| | temp_up | 4, 54 | 3.45 | 50.28 | 47.91 | +1.85 | +24 | 29 | -39 |
| | temp_down | 4, 51 | 2.39 | 50.62 | 49.16 | -2.50 | -23 | 22 | 19 |

The rows' figures (worst of both directions):

| row | tt 0.8 GHz | tt 0.5 GHz | ss 0.8 GHz | ss 0.5 GHz | ff 0.8 GHz | ff 0.5 GHz |
|---|---|---|---|---|---|---|
| drift_temp_phase_error (deg, at most 4) | 1.15 | 3.32 | 2.32 | 3.17 | 3.99 | 3.45 |
| drift_temp_duty_i (%, 47 to 53) | 50.47 | 50.24 | 50.34 | 50.38 | 50.76 | 50.62 |
| drift_temp_duty_q (%, 47 to 53) | 49.61 | 48.17 | 48.81 | 48.94 | 47.34 | 47.91 |
| drift_supply_phase_error (deg, at most 4) | **15.55** | **21.43** | - | - | - | - |
| drift_supply_duty_i (%, 47 to 53) | 50.36 | 50.39 | - | - | - | - |
| drift_supply_duty_q (%, 47 to 53) | 50.09 | 50.68 | - | - | - | - |

`signoff sim` with `--corner ss` or `--corner ff` also lists the three supply rows as not
measured, because it runs every row of the bench at the corner it is given. In `signoff run`
those rows run at tt alone.

### Temperature

Every temperature row is met. Over -20 to 100 C the held replica moves by 5 to 42 ps, which is
less than the 50 ps that the kit's Liberty suggested, and at ss and 0.8 GHz the search takes
tap 1, code 0 at both ends, so there the drift cases repeat the at_cold and at_hot paths.
The residue after drift reaches 1.0 to 2.5 times half of B - A, so a held code is no longer
"calibrated" by the lock rule, but the Q spacing stays within the interpolator's linear range.

Most of each temperature figure is static. The path at 100 C with the code found at 100 C
already gives 3.60 deg at ff and 3.09 deg at tt, 0.5 GHz, both on tap 4, where the rising-edge Q
spacing is 2 to 11 ps against an I spacing of 28 to 45 ps. ff at 0.8 GHz is the closest case:
3.99 deg, of which drift adds 0.39 deg.

### Supply

The supply row misses by a factor of four at 0.8 GHz and five at 0.5 GHz. The analysis, at tt:

- R moves far more than planned. At 0.8 GHz the code found at 1.62 V (tap 2, code 4) gives
  R = T/2 - 192 ps at 1.98 V, 31 % short, and the code found at 1.98 V (tap 4, code 1) gives
  T/2 + 290 ps at 1.62 V, 46 % long. At 0.5 GHz the same changes are -325 ps (32 %) and +485 ps
  (48 %). The search even picks a different tap at the two ends at 0.8 GHz.
- The Q interpolator's spacing N0 - C moves by -dR: from 46 to 206 ps going up, and from 11 to
  -229 ps going down (C then rises after N0). At 0.5 GHz it reaches 321 and -431 ps.
- The interpolator is linear only up to about 70 ps of spacing. Its block bench at tt gives
  E = 0.4 ps at 52 ps, 2.1 ps at 72 ps, 6.8 ps at 102 ps and 18.7 ps at 150 ps. The phase limit
  of 4 deg is 13.9 ps at 0.8 GHz, so E(s) - E(Dt) uses up the whole budget by about 130 ps of
  spacing. 200 to 430 ps is far beyond that, and the measured errors of 13.7 to 21.4 deg
  (48 to 119 ps) are what an interpolator gives when one input arrives after the mix node has
  nearly settled on the other.

The duty cycle holds (50.1 to 50.7 %), because both rails of each interpolator see the same
spacing.

### Attempts on the supply row

Each attempt is a design change made in a copy of the run's netlist (tt, 0.8 GHz, both
directions), run through the drift bench's own session with the search at each end. None is in
the product.

| attempt | change | dR up / down (ps) | Q spacing up / down (ps) | supply_up / supply_down (deg) | static at 1.62 / 1.98 V (deg) | CPU (s) |
|---|---|---|---|---|---|---|
| product | - | -192 / +290 | 206 / -229 | 15.55 / 13.70 | 1.48 / 3.53 | 617 |
| 1 | a 4 x 4 um cap_mim_m3_1 from each interpolator's mix node to vss | -191 / +298 | 207 / -249 | 14.05 / 13.71 | 1.79 / 3.67 | 701 |
| 2 | a 10 x 10 um cap_mim_m3_1 on each mix node | -189 / +296 | 209 / -247 | 8.43 / 6.24 | 3.35 / 4.40 | 632 |
| 3 | dly_stage's driver on low-Vt devices (nfet_01v8_lvt 1.6 / 0.15 um, pfet_01v8_lvt 9.6 / 0.35 um) | -172 / +220 | 243 / -123 | 15.69 / 3.52 | 1.17 / 0.98 | 660 |

Attempts 1 and 2 slow the mix node so that one input takes longer to carry it alone, which
widens the linear range. The large capacitor halves the error but still misses by a factor of
two, and it breaks the static figure at 1.98 V (4.40 deg) and moves the duty cycle of I to
52.3 %. Attempt 3 goes at dR itself. On a short inverter chain of the kit's devices with 60 fF
loads, the low-Vt driver is 24 % slower at 1.62 V than at 1.98 V, against 39 % for the standard
one, and in the line it cuts dR by 10 to 24 %. That brings the downward case within the limit (3.52 deg) but not the
upward one, whose spacing stays at 243 ps. It also speeds up the line so much that tt, 0.8 GHz
locks on tap 1 at 1.62 V, which would have to be retuned against the reach rules at ss.

The best figure is 8.43 deg (attempt 2), which is not in the product because it changes the
interpolators' static figures. The product's figures stay 15.55 deg at 0.8 GHz and 21.43 deg
at 0.5 GHz. Closing the row would take a delay line whose delay moves by less than about 10 %
over the supply range, or an interpolator that stays linear over +-450 ps, and the attempts came nowhere near
either. So the row stays in `signoff/pending` with these figures, and the
datasheet states the supply window within which the code holds.

## Recalibration window

`make drift-window` (CORNER=tt by default, both frequencies) runs the same bench with
DRIFT_WINDOW=1. One search finds the code at 27 C and the corner's supply, and the path then
runs with that code held at each step of supply (-0.18, -0.10, -0.05, +0.05, +0.10 and
+0.18 V at tt; +0.09 V at ss and -0.09 V at ff, toward the other end of the range; all at 27 C)
and at -20 and 100 C. `signoff sim` exits 1 on these runs because the
window prints none of the rows' figures, so the target takes the bench's last line
(cpu_s) as its success.

It ran once at tt with the target's own command for each frequency
(`DRIFT_WINDOW=1 signoff sim signoff/vicinal_quad.toml drift --corner tt --at fclk=800e6 -j 1
--out build/runs/drift_window_tt_800e6`; window session 564 CPU s at 0.8 GHz and 800 CPU s at
0.5 GHz). The code
found at 1.8 V and 27 C is tap 3, code 5 at 0.8 GHz, the same code that the top bench locks on,
and tap 4, code 18 at 0.5 GHz.

| step from 1.8 V, 27 C | held | phase error (deg) | duty I (%) | duty Q (%) | residue | dR (ps) | I spacing (ps) | Q spacing (ps) |
|---|---|---|---|---|---|---|---|---|
| 0.8 GHz, none | 3, 5 | 0.54 | 50.49 | 49.77 | +0.04 | 0 | 43 | 66 |
| -0.18 V | 3, 5 | 0.22 | 50.48 | 50.38 | +4.92 | +135 | 55 | -54 |
| -0.10 V | 3, 5 | 0.35 | 50.49 | 49.95 | +2.79 | +67 | 49 | 7 |
| -0.05 V | 3, 5 | 0.26 | 50.50 | 49.87 | +1.42 | +32 | 46 | 39 |
| +0.05 V | 3, 5 | 1.91 | 50.48 | 49.77 | -1.29 | -28 | 41 | 91 |
| +0.10 V | 3, 5 | 3.61 | 50.46 | 49.85 | -2.58 | -53 | 40 | 113 |
| +0.18 V | 3, 5 | **6.56** | 50.45 | 50.03 | -4.51 | -87 | 38 | 143 |
| -20 C | 3, 5 | 0.29 | 50.46 | 50.12 | -0.28 | -8 | 52 | 68 |
| 100 C | 3, 5 | 0.84 | 50.45 | 49.48 | +0.80 | +12 | 33 | 65 |
| 0.5 GHz, none | 4, 18 | 1.80 | 50.25 | 48.84 | -0.03 | 0 | 50 | 23 |
| -0.18 V | 4, 18 | **6.10** | 50.03 | 49.82 | +6.54 | +250 | 76 | -192 |
| -0.10 V | 4, 18 | 2.30 | 50.13 | 48.97 | +3.85 | +123 | 63 | -84 |
| -0.05 V | 4, 18 | 1.64 | 50.19 | 48.82 | +1.98 | +57 | 56 | -26 |
| +0.05 V | 4, 18 | 2.65 | 50.30 | 49.14 | -2.33 | -51 | 45 | 67 |
| +0.10 V | 4, 18 | **4.37** | 50.33 | 49.44 | -4.84 | -97 | 41 | 107 |
| +0.18 V | 4, 18 | **7.82** | 50.40 | 49.79 | -9.60 | -160 | 34 | 161 |
| -20 C | 4, 18 | 0.54 | 50.24 | 49.53 | +0.56 | +17 | 57 | 26 |
| 100 C | 4, 18 | 3.13 | 50.16 | 48.06 | -0.88 | -19 | 45 | 22 |

The same command at ss and ff (`--corner ss`, `--corner ff`, run once at 0.5 GHz alone, 478 and
462 CPU s) locks at 27 C and the corner's supply and steps the temperature only.

| corner, 0.5 GHz, step from 27 C | held | phase error (deg) | duty I (%) | duty Q (%) | residue | dR (ps) | I spacing (ps) | Q spacing (ps) |
|---|---|---|---|---|---|---|---|---|
| ss (1.62 V), none | 3, 9 | 0.67 | 50.33 | 49.64 | -0.18 | 0 | 57 | 102 |
| ss, -20 C | 3, 9 | 0.29 | 50.15 | 49.97 | +0.28 | +17 | 84 | 77 |
| ss, 100 C | 3, 9 | 2.45 | 50.40 | 49.05 | -1.63 | -20 | 30 | 134 |
| ff (1.98 V), none | 4, 53 | 2.73 | 50.50 | 48.48 | -0.05 | 0 | 23 | -11 |
| ff, -20 C | 4, 53 | 2.39 | 50.62 | 48.88 | -0.75 | -7 | 22 | -1 |
| ff, 100 C | 4, 53 | 3.21 | 50.27 | 48.01 | +1.06 | +16 | 28 | -27 |

The window is lopsided because the interpolator's error depends on the size of the Q spacing,
not its sign. At lock the Q spacing is already Dt' - r (23 to 66 ps), so a rising supply pushes
it out of the linear range after 50 to 90 ps of dR while a falling supply first brings it
through zero. At 0.8 GHz the limit is crossed between +0.10 and +0.18 V (about +0.11 V by linear
interpolation), and a fall of 0.18 V still holds. At 0.5 GHz, where dR is about 1.6 times larger
for the same step, it is crossed between +0.05 and +0.10 V (about +0.09 V) and between -0.10
and -0.18 V (about -0.14 V). The duty cycle holds at every step.

For the datasheet, from these runs: after calibration the limits hold through the whole
temperature swing of -20 to 100 C in either direction (the temperature rows at tt, ss and ff,
and the -20 and 100 C steps above), and through a supply change of -0.10 V to +0.05 V from
the supply at calibration (the steps above at tt). Beyond that the phase error
reached 4.37 deg at +0.10 V and 6.10 deg at -0.18 V (0.5 GHz), and 7.82 deg at +0.18 V. A supply
that moves further must be followed by a new calibration (the recalibration request of the
calibration logic). The supply window was measured at tt only. The slow and fast corners have not
been stepped in supply.

Note from the window, not run as an attempt: the interpolator is nearly linear up to 70 ps, so
locking with a Q spacing near zero instead of near Dt would cost little static error and center
the supply window. It would take a fine delay on the detector's N0 input matched to DF2 (or
removing DF2), which changes the calibrated point and the residue rules, so it needs its own
review.

## Supply window row, own-rail line

The line with own-rail taps, low-Vt pull-downs and the bottom-plate estimate (delay-line record,
Own-rail taps and reach in place) ran through the drift bench once at tt for each frequency
(`signoff sim signoff/vicinal_quad.toml drift --corner tt --at fclk=FCLK -j 1`, schematic, the
interpolator core extracted). Figures in deg, ps and %.

| case | 0.8 GHz: error | dR | Q spacing | 0.5 GHz: error | dR | Q spacing |
|---|---|---|---|---|---|---|
| at_nominal (tap 3, code 2 / tap 4, code 13) | 0.86 | 0 | 66 | 0.30 | 0 | 65 |
| window_down, 1.71 V | 0.04 | +54 | 19 | 0.12 | +90 | -18 |
| window_up, 1.89 V | 3.25 | -43 | 104 | 3.15 | -72 | 131 |
| supply_up, 1.62 to 1.98 V | 16.81 | -180 | 237 | 16.81 | -271 | 327 |
| supply_down, 1.98 to 1.62 V | 5.98 | +239 | -154 | 13.30 | +392 | -306 |

The window row is met at both frequencies, with its duty cycles within 49.3 and 50.3 %. The code
found at 1.8 V now holds a 5 % supply step either way, where the earlier line held -0.10 / +0.05
V. The rising step is still the tight side, because it shortens the line and pushes the Q
spacing out of the interpolator's linear range. The full-range row stays open: a held code moves R
by -180 to +392 ps across 1.62 to 1.98 V. The tt search CPU was 565 and 670 s and the paths 195
and 278 s at 0.8 and 0.5 GHz, on a machine shared with up to eleven other runs.

The window at ss and ff ran once with the make target (`make drift-window CORNER=ss` and
`CORNER=ff`, code found at the corner's own supply and 27 C, then the supply moved 0.09 V toward
the other end of the range; schematic). Phase error in deg, dR in ps.

| corner, frequency | lock (tap, code) | at the lock | supply step | error after the step | dR | -20 C / 100 C |
|---|---|---|---|---|---|---|
| ss, 0.8 GHz | 1, 5 | 0.95 | 1.62 to 1.71 V | 4.79 | -63 | 0.13 / 2.65 |
| ss, 0.5 GHz | 3, 7 | 0.58 | 1.62 to 1.71 V | 4.98 | -102 | 0.14 / 2.13 |
| ff, 0.8 GHz | 4, 4 | 0.25 | 1.98 to 1.89 V | 0.36 | +37 | 0.51 / 0.28 |
| ff, 0.5 GHz | 4, 49 | 0.23 | 1.98 to 1.89 V | 0.24 | +60 | 0.36 / 0.12 |

At ss the rising step misses 4 deg at both frequencies: the line is most sensitive at 1.62 V,
and the rising step is the side that pushes the Q spacing out of the linear range. At ff the
falling step lengthens the line and moves the Q spacing toward the I spacing, so it costs
little. The datasheet gives these windows with the tt one.

## Model predictions

The real-number model (model bench record) was asked to predict every temperature and supply
case above. These predictions were made after the transistor runs, with their figures already
in this record, so they test the model against known answers and are not an independent check.
No parameter was fitted to the drift figures.

For each case `tools/model_drift.py` takes the model's parameters at both ends. cal_fsm runs
against the model with the parameters of the end where the drift bench searched, exactly as in
the model bench (`model/vq_model_top.sv`), and the model's functions are then evaluated with the
other end's parameters at that tap and code held (`model/vq_model_hold.sv`). The model is also
evaluated at the tap and code that the drift bench held, which separates a miss of the search
from a miss of the path.

The parameters come from the model bench's block runs at 0.8 GHz. At the corners' own points
(ss at -20 C, ff at 100 C) they are those of the model bench's signoff runs
(build/runs/model3_ss, build/runs/model3_ff). The other six ends (tt at -20 C, 100 C, 1.62 V and
1.98 V, ss at 100 C, ff at -20 C) were run by hand with `benches/model.py --blocks-only`, each
with the header of the corner's signoff run moved to the end's `.temp` and `.param vdd`, that
run's netlist and parents, and signoff's .spiceinit. Every run's log shows the compatibility
mode and the temperature of each analysis. The 0.5 GHz cases use the same 0.8 GHz parameters,
with the model's period set to 2 ns. At ff and 0.5 GHz the held codes (50 to 54) lie beyond
the swept codes (0 to 32), so the line's fit is extrapolated there.

The detector sweep of the ss, 100 C run stopped the bench, because late flipped three times
(it fired at +1.21 ps of skew, not at +0.95 or +1.47 ps, and from +1.73 ps on). Its parameters
were then taken from the saved waveforms of that run by the bench's own measurements, with the
late threshold set by hand to the middle of the band from +0.95 to +1.73 ps (+1.34 ps). The thresholds enter only the
search, so at ss only the model's codes found at 100 C (temp_down) depend on this.

```
make model-drift
python3 tools/model_drift.py ends --jobs 2     # block runs of the missing ends, two at a time
python3 tools/model_drift.py predict           # table in build/model_drift/predictions.md
```

| block run (0.8 GHz) | CPU (s) |
|---|---|
| tt, 1.8 V, -20 C | 723 |
| tt, 1.8 V, 100 C | 710 |
| tt, 1.62 V, 27 C | 581 |
| tt, 1.98 V, 27 C | 561 |
| ss, 1.62 V, 100 C | about 650 (stopped in the detector sweep) |
| ff, 1.98 V, -20 C | 648 |

The prediction itself takes 7 CPU s. In the table the model's phase error is signed (positive:
Q late), while the bench's is the worst magnitude over the measured periods. The last column
compares the model with the bench at the end where the search ran, each at its own code (the
drift bench's at_cold, at_hot, at_low and at_high cases).

| corner, clock | case | model: held | bench: held | model phase error (deg) | model at the bench's code (deg) | bench (deg) | model duty I / Q (%) | bench duty I / Q (%) | model Q spacing (ps) | bench Q spacing (ps) | at the search end, model / bench (deg) |
|---|---|---|---|---|---|---|---|---|---|---|---|
| tt, 0.8 GHz | temp_up | 3, 6 | 3, 6 | -0.01 | -0.01 | 0.38 | 50.33 / 49.93 | 50.47 / 49.61 | 53 | 52 | -0.36 / 0.12 |
| | temp_down | 3, 4 | 3, 3 | -0.12 | +0.14 | 1.15 | 50.62 / 50.54 | 50.44 / 50.27 | 77 | 88 | +0.44 / 1.78 |
| | supply_up | 2, 4 | 2, 4 | +12.22 | +12.22 | 15.55 | 50.37 / 49.21 | 50.36 / 50.09 | 206 | 206 | +1.71 / 1.48 |
| | supply_down | 4, 2 | 4, 1 | +8.60 | +7.67 | 13.70 | 50.36 / 49.54 | 50.07 / 49.92 | -250 | -229 | +3.63 / 3.53 |
| tt, 0.5 GHz | temp_up | 4, 18 | 4, 17 | +3.02 | +3.09 | 3.32 | 50.07 / 48.16 | 50.15 / 48.17 | 27 | 42 | +0.52 / 0.63 |
| | temp_down | 4, 20 | 4, 19 | +0.62 | +0.58 | 0.59 | 50.27 / 49.72 | 50.24 / 49.47 | -2 | 12 | +3.01 / 3.09 |
| | supply_up | 4, 6 | 4, 6 | +14.38 | +14.38 | 18.86 | 50.31 / 49.29 | 50.38 / 50.30 | 324 | 321 | +0.82 / 0.84 |
| | supply_down | 4, 30 | 4, 29 | +10.73 | +9.92 | 21.43 | 50.13 / 49.98 | 50.08 / 50.68 | -438 | -431 | +2.65 / 2.69 |
| ss, 0.8 GHz | temp_up | 1, 1 | 1, 0 | +0.41 | +0.61 | 2.32 | 50.48 / 50.05 | 50.30 / 48.81 | 104 | 111 | -0.56 / 0.07 |
| | temp_down | 1, 1 | 1, 0 | -0.56 | -0.62 | 0.07 | 50.85 / 50.80 | 50.34 / 49.95 | 76 | 85 | +0.41 / 2.32 |
| ss, 0.5 GHz | temp_up | 3, 9 | 3, 8 | +1.02 | +1.48 | 3.17 | 50.23 / 49.73 | 50.38 / 48.94 | 134 | 149 | -0.49 / 0.02 |
| | temp_down | 3, 11 | 3, 10 | -0.25 | -0.30 | 0.48 | 50.42 / 50.42 | 50.12 / 49.98 | 37 | 47 | +0.14 / 1.44 |
| ff, 0.8 GHz | temp_up | 4, 14 | 4, 14 | +3.86 | +3.86 | 3.99 | 50.01 / 47.32 | 50.26 / 47.34 | -21 | -22 | +2.69 / 2.60 |
| | temp_down | 4, 12 | 4, 11 | +2.65 | +2.67 | 2.72 | 50.58 / 48.87 | 50.76 / 49.20 | 22 | 32 | +3.70 / 3.60 |
| ff, 0.5 GHz | temp_up | 4, 53 | 4, 54 | +3.09 | +3.25 | 3.45 | 50.17 / 48.20 | 50.28 / 47.91 | -34 | -39 | +2.25 / 2.41 |
| | temp_down | 4, 50 | 4, 51 | +2.20 | +2.22 | 2.39 | 50.31 / 48.97 | 50.62 / 49.16 | 17 | 19 | +2.90 / 2.98 |

The model's search lands on the bench's tap in every case and on its code or one code off. The
bench keeps the tested code with the smallest |D - N0|, while cal_fsm keeps a bit on an early
answer and clears it on a tie, so one code of difference is expected. The held Q spacing is
predicted to within 15 ps in every case but one (21 ps, tt supply_down at 0.8 GHz), including the
supply cases' 206 to 438 ps, so the model carries dR correctly.

Where they agree: at ff at both clocks the predicted phase error is within 0.4 deg of the bench
(0.2 deg at the bench's codes), and at tt the temperature cases are within 0.3 deg at 0.5 GHz
and temp_up within 0.4 deg at 0.8 GHz. The duty cycles agree within 1.3 percentage points.
These are the cases whose Q spacing stays below about 90 ps, where E is small.

Where they do not:

- ss, temperature. The model predicts 1.9 to 2.2 deg less than the bench after a move to 100 C
  (temp_up), and it misses the static figure at 100 C (at_hot, in the temp_down rows) by 1.3 to
  1.9 deg. The miss is therefore mostly in the model at ss and 100 C, not in its drift. There the
  Q spacing is 104 to 149 ps, at the top of the E table, and the model's spacing is 7 to 15 ps
  short, but at the bench's own code the model still gives only 0.61 and 1.48 deg. The
  interpolator's block run is driven by bench drivers whose edges differ from the core's, which
  already accounted for most of the 0.61 deg of model bench disagreement at tt. We take this as
  the same cause, but have not confirmed it.
- tt, 0.8 GHz, temp_down. The model predicts 1.0 deg less than the bench (-0.12 against 1.15),
  and it also misses the static figure at 100 C by 1.3 deg. At the bench's code, with the Q
  spacing at 89 ps as in the bench, the model gives +0.14 deg, so the spacing explains only
  0.26 deg of the miss. The rest lies in the model's E at -20 C (under 1 ps at 89 ps of spacing) and
  its element term, against the core.
- Supply. The spacing is right but the phase error is 3.3 to 4.5 deg short going up and 5 to
  11.5 deg short going down. The model's E table ends at 150 ps and is extended as a straight
  line with its last slope (about 0.22 ps/ps at tt), while the measured E still steepens up to
  there. At 206 to 438 ps that underestimates E. Going down the Q spacing is negative (C after
  N0), and the model mirrors E from the positive side, which the interpolator's two unequal
  branches need not follow, so the miss there is larger (up to 11.5 deg at -438 ps). A pi run
  swept to about +-450 ps would be needed before the model can predict the supply cases. The
  model does predict that they miss the 4 deg limit by a wide margin.
