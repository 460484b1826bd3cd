# vicinal-quad datasheet

vicinal-quad is a SKY130 hard macro that turns one differential clock of 0.5 to 0.8 GHz into
four clocks at 0, 90, 180 and 270 degrees. It is meant to sit beside each DDR-style
memory-interface slice or serializer lane, so that one clock is routed to the lane instead of two
skew-matched quadrature clocks. It runs on the 1.8 V devices from 1.62 to 1.98 V and -20 to
100 C.

The macro is an open-loop quadrature generator that calibrates itself once. A tunable RC delay
line is set by a reverse binary search so that a replica of it spans half a period. Voltage-mode
interpolators then take I and Q as the midpoints of delayed taps. No loop runs after calibration,
so the outputs carry no loop jitter and the macro draws no calibration power in normal
operation. The technique is the one of "Power Efficient LO Distribution and I/Q-Phase Generation
for Wireless Transceiver Systems" (master's thesis, Graz University of Technology), chapters 4
and 5. The changes we made to it are listed at the end.

Every figure here names the run that made it and says what it comes from: the model, the
schematic, or the extracted layout. "Transistors" means the whole circuit with the drawn
interpolator core from its C-only extraction and every other block from its schematic, with
the calibration logic in d_cosim. Runs named "CI" are the sign-off run of the release commit
(README, section CI).

## How it works

```
               P0, N0          A, A'          B, B'          C, C'          D, D'
clk_p, clk_n -> inbuf --+--> DT1 --+--> DF1 --+--> DT2 --+--> DF2 --+--> pd --> early, late
                        |          |          |          |          |                |
                        |          v          v          v          |                v
                        +-------> pi_quad -> ck0, ck90, ck180, ck270 |            cal_fsm
                        |                                           |                |
                        +---------------- N0, P0 -------------------+   tap, cap to DT1 and DT2
```

The input buffer gives P0 (the clk_p edge) and N0 (the clk_n edge, half a period later). Two
tunable elements DT1 and DT2 with the same tap and code, and two fine delays DF1 and DF2, make
A, B = A + Dt, C and D = C + Dt'. The phase detector compares D with N0. The search sets the
tap and code so that D lands on N0, which means the replica DT1 + DF1 + DT2 + DF2 spans half a
period. Then

    ck0 = PI(A, B)      ck90 = PI(C, N0)
    ck90 - ck0 - T/4 = (Dx2 - Dx1)/2 + (N0 - P0 - T/2)/2 + [E(Dt' - r) - E(Dt)] + (tpiQ - tpiI)

where r = D - N0 is the residue of the calibration and E is the interpolator's offset from the
midpoint as a function of its input spacing. The code itself does not appear. The calibration
keeps the Q interpolator's input spacing equal to the I interpolator's, so that their
nonlinearity cancels. ck180 and ck270 are made the same way from the other rails.

The delay element has four RC stages a rail (a 6-bit bank of cap_mim_m3_1 units behind each
inverter) and a transmission-gate multiplexer that picks the tap after stage 1, 2, 3 or 4. The
search tests taps 4, 3 and 2 at code 0, going shorter while the replica is late, and then
clears code bits from the top, restoring a bit whenever the replica reads early.

## Pins

| signal | direction | domain | description |
|---|---|---|---|
| clk_p, clk_n | in | avdd | differential input clock, 0.5 to 0.8 GHz, rail to rail |
| en | in | avdd | enable; low is power-down and resets the calibration logic as rst_n does |
| cal_clk | in | dvdd | calibration clock, 200 MHz, free-running; stopped inside the logic while en is low |
| rst_n | in | dvdd | reset of the calibration logic, asynchronous assertion; its release starts a calibration |
| cal_recal | in | dvdd | recalibration request: a rising edge reruns the search without a reset |
| cal_ovr | in | dvdd | override strobe: a rising edge loads cal_ovr_tap and cal_ovr_code and holds them |
| cal_ovr_tap[1:0] | in | dvdd | tap index of the override (0 is tap 1, 3 is tap 4) |
| cal_ovr_code[5:0] | in | dvdd | code of the override |
| ck0, ck90, ck180, ck270 | out | avdd | quadrature clocks, each for four sky130_fd_sc_hd flip-flop clock pins and 20 fF |
| cal_done | out | dvdd | the search ended with a valid code |
| cal_err | out | dvdd | the search failed: clock too fast for the shortest setting or too slow for the longest, silent detector, or the input clock stopped during the search. A clock above 0.8 GHz is not always flagged: at the slow corner it can end in cal_done with I and Q swapped. |
| cal_tap[1:0] | out | dvdd | read-back: index of the tap in use |
| cal_code[5:0] | out | dvdd | read-back: code in use |
| avdd, avss | supply | | analog supply, 1.62 to 1.98 V |
| dvdd, dvss | supply | | supply of the calibration logic and its buffers |

## Operation

**Start-up.** Apply the supplies, start the input clock, raise en and release rst_n with
cal_clk running. The search takes at most 32 calibration clocks (24.5 to 30.5 in CI at tt, ss and
ff, 0.5 and 0.8 GHz, transistors) and ends with cal_done. If the input clock is not running yet,
the search waits for it: a clock monitor (P0 divided by eight) holds each trial until an edge is
seen. With the clock starting 40 ns after reset release, during the first tap test, the lock
came 24.5 clocks after the first clock edge (top-bench variant 1, below).

**Normal operation.** After cal_done no loop runs and the logic's search clock is gated off by
the kit's clock-gate cell. Only the reset synchroniser, the synchronisers of cal_recal and cal_ovr
and the clock monitor stay on cal_clk.

**Recalibration.** Raise cal_recal for at least two calibration clocks. The search reruns from
the longest setting and cal_done drops for its duration (28.5 clocks from the request to
cal_done at tt and 0.8 GHz, variant 4 below). Recalibrate after a change of input frequency and after a change of supply
or temperature beyond the drift window below.

**Override and read-back.** For test, set cal_ovr_tap and cal_ovr_code, raise cal_ovr for two
clocks, and keep the data steady for four clocks after its rising edge. The macro then holds
that setting, with cal_done and cal_err low, until en goes low, cal_recal or a reset.
cal_tap and cal_code always show the setting in use, during a search as well.

**Power-down and a stopped clock.** en low parks the input buffer, switches off the keepers and
the detector, turns one branch of every interpolator off, stops cal_clk at the calibration
logic's first gate and resets the logic as rst_n does. cal_clk may keep running: in power-down
the macro then draws 18.7 uA at ff, 1.98 V and 100 C, the logic included (pwrdn bench,
transistors, the logic synthesised onto the kit's cells). Pull en low whenever the input clock
stops. With en high and the clock stopped, the 90 and 270 degree interpolators see their inputs
at opposite levels and draw contention current (2370 uA at ff, 1.98 V, 100 C, with the logic
searching; same bench). Because en low resets the logic at once, pulling it low after lock always
resets the search, even with cal_clk stopped, so raising it again recalibrates at whatever
frequency the clock then has (variant 5 below). A request on cal_recal or cal_ovr that is still
high when en rises counts as a rising edge, as after a reset.

## Electrical characteristics

Input clock 50 % duty with 100 ps edges through 200 ohm and 30 fF; each output loaded with four
sky130_fd_sc_hd__dfxtp_1 clock pins and 20 fF. Min and max are over tt (1.8 V, 27 C), ss (1.62 V,
-20 C, res and cap high) and ff (1.98 V, 100 C, res and cap low) at 0.5 and 0.8 GHz.

| parameter | min | typ | max | unit | run, source |
|---|---|---|---|---|---|
| input clock frequency | 0.5 | | 0.8 | GHz | |
| supply avdd, dvdd | 1.62 | 1.8 | 1.98 | V | |
| temperature | -20 | 27 | 100 | C | |
| I/Q phase error after calibration | | 0.85 | 0.85 | deg | CI top bench, transistors (max tt, 0.8 GHz) |
| duty cycle ck0 | 49.68 | 50.28 | 50.28 | % | CI top bench, transistors |
| duty cycle ck90 | 49.03 | 49.23 | 49.55 | % | CI top bench, transistors (min ff, 0.8 GHz) |
| I/Q phase-error sigma, tt, 0.8 GHz | | 0.77 | | deg | CI mismatch bench, 30 samples, transistors |
| lock time | 24.5 | 27.5 | 30.5 | cal_clk cycles | CI top bench, transistors |
| supply current, tt, 0.8 GHz (load flip-flops excluded) | | 2.76 | | mA | CI top bench, transistors |
| supply current over corners (0.5 to 0.8 GHz) | 1.64 | | 3.89 | mA | CI top bench, transistors (max ff, 0.8 GHz) |
| power-down current, ff, 1.98 V, 100 C, clock stopped high or low, cal_clk running | | 18.7 | 20 | uA | CI pwrdn bench, transistors, the logic included |
| current with en high and the clock stopped, ff | | 2370 | | uA | CI pwrdn bench, transistors, the logic included |
| calibration logic power while searching, 200 MHz | | 0.91 (slow corner) | 1.30 (fast corner) | mW | flow report (OpenROAD, routed, OpenSTA default activity), not in the supply current above |
| phase-noise floor at 100 MHz offset, 0.8 GHz | | -149.9 (tt) | -148.6 (ff) | dBc/Hz | CI noise bench, estimate from .noise (below) |

Every tap takes its edges from its own rail, so the complementary-edge skews of the input buffer
and of DF1 cancel between I and Q on every tap. The phase error stays within 0.85 deg and both
duty cycles within 49.0 and 50.3 % at every corner and both frequencies.

At ss and 0.8 GHz the macro locks on tap 1 at code 4 with the residue at 0.10 of half the fine
delay, outside the detector's tie zone. The shortest replica in place is 606.5 ps at ss on the
delay-line rules deck (quad_core with the extracted pi_quad and an estimate of the MIM bottom
plates), 18.5 ps short of half a period at 0.8 GHz. The architecture asks for 580 ps, so that a
slow part keeps 7 % of reach, and that is open: the drawn core's input wiring costs 27 ps, and
the fixes tried so far skew the rails (delay-line record).

Each tap was also forced at tt with a trimmed code (CI taps bench, transistors): phase error
0.90, 0.31, 0.87 and 0.30 deg on taps 1 to 4 (tap 1 at 0.9 GHz, tap 4 at 0.5 GHz), duty 49.14
to 50.50 %. At ss and 0.6 GHz, where the search takes tap 2, the phase error was 0.37 deg (CI
top bench, transistors).

![phase error and duty cycle over corners](datasheet_corners.png)

The datasheet's plots are made by `tools/plot_datasheet.py` (`make datasheet-plots`) from the
figures and waveforms of the two-core CI run of commit 66cf317. The electrical figures above
come from the same run unless a row says otherwise. The CI run of 329e6ba gave every one of them
again, and the power-down figures (power-down current and the current with the clock stopped)
come from that run.

## Calibration

One decision takes three calibration clocks: the code settles through the line, and the
detector's answer passes a two-flop synchroniser. The search makes at most three tap tests and
six code trials, plus an all-ones test that follows only a first tap test that read early, so a
search ends within 29 decisions' clocks plus the start-up of the synchronisers.

![search at tt and 0.8 GHz](datasheet_calibration.png)

![interpolator transfer](datasheet_interp.png)

The interpolator's offset from the midpoint grows with the input spacing (model bench's pi_quad
run at tt in CI, extracted core): under 0.2 ps up to 50 ps of spacing, 4 ps at 100 ps, 13 to
15 ps at 150 ps. The calibrated spacings lie between 0 and about 70 ps, where I and Q stay
close; drift of supply pushes Q past that range.

The plot (CI top bench at tt and 0.8 GHz, transistors) shows each trial's setting and the
residue D - N0 that the detector saw: tap 4 reads late at code 0 (+202 ps), tap 3 early
(-15 ps), and the code bits then close on code 2 (codes 31, 15, 7 and 3 late, code 1 early at
-6.7 ps, code 2 a tie at +3.1 ps). After lock the residue at code 2 is 0.01 of half the fine
delay.

## Start-up and control sequences on transistors

Each sequence ran once as a variant of the top bench at tt and 0.8 GHz (transistors with the
logic in d_cosim; the variant record has the method). All ended locked for the clock then
running. These variants ran on the previous landing's delay line, whose taps 2 and 4 read the
other rail, and were not rerun on this one. They also ran with the calibration logic as it was
before en stopped its clock, which took en through a two-flop synchroniser and started the search
on the same clock edge after en rose.

| variant | relock, cal_clk cycles from the event | tap, code | phase error (deg) |
|---|---|---|---|
| input clock starting 40 ns after reset release | 24.5 from the first clock edge | 3, 5 | 0.55 |
| rst_n released while en is low | 27.5 from en rising | 3, 5 | 0.55 |
| en pulsed low for 10 ns mid-search | 27.5 from en rising | 3, 5 | 0.51 |
| cal_recal after lock | 28.5 from the request | 3, 5 | 0.51 |
| clock stopped after lock, en low, clock back at 0.5 GHz, en high | 24.5 from en rising | 4, 18 | 1.90 (0.5 GHz) |

## Drift after calibration

The code is found once, so a later change of temperature or supply moves the replica by dR
while N0 stays where the input clock puts it. The Q interpolator's spacing then moves from
Dt' - r to Dt' - r - dR and the phase error picks up E(Dt' - r - dR) - E(Dt). The drift bench
(transistors, quad_core with the code held; every case is in the drift bench's record; CI run of
66cf317) finds the code by the search at
one end and runs the signal path at the other.

| change after calibration | tt 0.8 / 0.5 GHz | ss 0.8 / 0.5 GHz | ff 0.8 / 0.5 GHz |
|---|---|---|---|
| -20 to 100 C or back: phase error (deg) | 1.44 / 0.52 | 3.36 / 2.96 | 1.74 / 1.13 |
| -20 to 100 C or back: duty Q, farthest from 50 % | 49.08 / 49.34 | 47.91 / 48.52 | 49.46 / 49.65 |
| 1.8 V held at 1.71 and 1.89 V, 27 C: phase error (deg) | 3.25 / 3.15 | | |
| 1.62 to 1.98 V or back, 27 C: phase error (deg) | 16.81 / 16.81 | | |

The limits hold through the whole temperature range in either direction at every corner. Supply
is another matter. A held code moves the line's delay by -180 to +392 ps over 1.62 to 1.98 V,
far more than the interpolator's linear range of about 70 ps, and the phase error reaches
16.8 deg. Within a 5 % step it holds: at tt with the code found at 1.8 V and 27 C, the phase
error stays within 3.3 deg for 1.71 and 1.89 V at both frequencies (a row of the sign-off).
Measured once at the other corners with the code found at the corner's own supply, a 0.09 V
step toward the other end of the range gives 4.8 to 5.0 deg at ss (1.62 to 1.71 V) and 0.4 deg
at ff (1.98 to 1.89 V). **Raise cal_recal after a supply change of more than 5 % (0.09 V), and
after any change of the input frequency.** At the slow corner a rise of 0.09 V from 1.62 V is
already past the limit, and the smaller step that holds there was not measured. The rising side
is the tight one, because a shorter line pushes the Q spacing out of the linear range first.

## Input clock requirements

The input clock's own duty error and the skew between clk_p and clk_n enter the phase error
through N0 - P0 - T/2 at half weight, whatever the calibration does. In degrees, 1 % of input
duty error is 1.8 deg at any frequency, and 1 ps of clk_n lateness is 0.5 ps of error, which is
0.14 deg at 0.8 GHz and 0.09 deg at 0.5 GHz.

| input clock at tt, 0.8 GHz | model: phase error (deg) | transistors: phase error (deg) | transistors: duty I / Q (%) |
|---|---|---|---|
| 50 % duty, no skew (reference) | -0.07 | +0.55 | 50.49 / 49.77 |
| 51 % duty on both pins | +1.72 | +2.38 | 51.55 / 49.65 |
| clk_n 10 ps late | +1.31 | +1.17 | 50.62 / 49.81 |

The model's figures come from the model's parameters of tt (model bench, CI run) with the input
buffer's N0 edges moved by 12.5 ps (1 % of the period) and 10 ps, with cal_fsm's search run again
against the model; the search moved from code 5 to 6 in both. The transistor figures are
top-bench variants 6 and 7 (whole circuit with the logic, calibration included, code 6 in both),
against variant 1's 0.55 deg for the clean clock. Duty error agrees with the model (+1.83 deg
against +1.79 deg for 1 %); the transistors moved by only +0.62 deg for 10 ps of skew against the
model's +1.38 deg, which we have not explained yet, so the datasheet keeps the model's figure as
the bound. The variants ran on the previous landing's line, whose taps 2 and 4 read the other
rail; they were not rerun on this one. The macro itself now uses at most 0.85 deg of the 4 deg
limit (tt, 0.8 GHz), so the limits hold for an input duty within about 1.7 % of 50 % and clk_n
within about 22 ps of clk_p's complement at the pins (1.8 deg per % and 0.14 deg per ps). A lane's
clock distribution must deliver that, or its error adds to the figures above.

## Mismatch

Thirty fixed-seed mismatch samples at tt and 0.8 GHz (CI mismatch bench, transistors) give a
phase-error sigma of 0.77 deg, the signal path with the code held at the top bench's lock plus
the detector's timing offset found by bisection, added per sample. The held code stays within
0.30 of half the fine delay from N0 in every sample.

## Phase noise

ngspice has no periodic noise analysis, so the floor is an estimate from `.noise` of each stage
of the Q path at its trip point (the phase-noise bench's record has the method). We give two estimates. The first
integrates each stage's output noise over the whole band and counts a gain that a passing edge
never has: -138.5, -133.1 and -143.5 dBc/Hz at tt, ss and ff. The second integrates the noise
current of the devices that drive each node over the node's transition only: -149.9, -151.9 and
-148.6 dBc/Hz (CI noise bench, schematic noise copies, slews from the running circuit with the
extracted core). The sign-off row reads the second. The stretch goal of -150 dBc/Hz is met at
ss and missed at tt by 0.1 dB and at ff by 1.4 dB. Against the previous line the floor is 0.9
dB worse at tt and 4.0 dB worse at ss, and 0.3 dB better at ff; the held code of the running
circuit also moved (tap 3, code 0 before, code 2 now), and the cause has not been separated.

## Layout

The four interpolators and their output inverters (pi_quad) are drawn in Magic by one script,
89.8 x 20.1 um (1805 um2): a dummy, ck0, ck90, ck270, ck180 and a dummy in one row, so that I and
Q share a centroid, with the two branches of each interpolator interleaved finger by finger.
DRC (KLayout and Magic) is clean and LVS matches. The rest of the macro is not drawn yet.

![pi_quad layout](pi_quad_layout.png)

## Changes from the published technique

| change | reason |
|---|---|
| 0.5 to 0.8 GHz instead of 2 GHz | 1.8 V inverters interpolate with one fixed edge rate only where the input spacing stays within the edge; the range is set by what they can interpolate without driving against each other |
| 1.8 V devices in SKY130 instead of 28 nm core devices | the kit and the supply of the target SoC |
| capacitor banks of cap_mim_m3_1 | a switched MIM bank gives a capacitance that does not depend on the node's voltage, and the unit's spread is a known corner (1.98 to 3.46 fF) |
| RC stage without the series resistor of the thesis' element (5.2.1): an inverter with a low-Vt pull-down drives the MIM bank directly | the resistor would make part of each stage's delay independent of the supply, but it adds about 24 ps a kohm a stage at ss, and the shortest replica at ss already sits at its 580 ps limit; a resistor-set code step would also follow the resistor and MIM corners while the fine delay follows the transistors. The supply sensitivity is cut in the drivers instead (low-Vt NMOS), and the code found at one supply holds only within a window, stated below |
| every tap from its own rail, even taps through a NAND with their select; stage 4 stopped by a header while tap 4 is off | reading the other rail put half the input buffer's and the fine delay's complementary-edge skews into the I/Q error; the gated parts keep the 0.8 GHz current within its limit once the MIM bottom plates are counted |
| disable switches in the interpolators | with the clock stopped and en low no branch drives against another, so power-down draws 18.7 uA at ff, the calibration logic included |
| a fourth stage and tap | the MIM spread makes a tap's span 3.3 times wider at ss than at ff, so three taps cannot reach from 0.5 GHz at ff to 0.8 GHz at ss without the first trial passing a whole period |
| a clock monitor, recalibration, override and read-back | the search must not start on a missing clock, and a tester must be able to set and read the code |
