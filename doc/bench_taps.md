# Taps bench (taps): records

The search picks a tap from the clock frequency and the corner, so a top run at one corner and
frequency exercises one tap. At 0.8 GHz and tt it takes tap 3, and it takes tap 2 only at ss
between about 0.63 and 0.72 GHz. A parity slip on one tap (DR1) or a complementary-edge skew over
budget on taps 2 and 4 (RV2) would therefore pass every top row. The taps bench forces each tap
in turn at tt instead.

`benches/taps.py` is a command bench. For each tap it writes one deck with $SIGNOFF_HEADER,
$SIGNOFF_NETLIST and copies of the SPICE parents taken once at its start, and runs it in
ngspice on one thread in $SIGNOFF_DIR/tapN. The deck holds quad_core with the tap forced, the
detector gated off (pd_en low), the code bits driven from parameters, and the same input clock
and loads as the top bench (four flip-flop clock pins as one m = 4 instance and 20 fF on each
output). In that one session a binary search sets the code. It clears bits from the top and
keeps a bit set while D rises before N0, like cal_fsm, but it reads D - N0 from the waveform:
a trial reads the first N0 edge after 3.5 periods and stops one period later, which is as far as
D can lie from it. The bench keeps the tested code with the smallest |D - N0|, runs eight periods
at that code and measures the last four. On the same netlist at tt every trial residue and trim
code matched the older six-period trials and twelve-period path, and the figures moved by at
most 0.004 deg and 0.002 %.

The I/Q error does not depend on the code, only on which edges the tap passes (architecture,
section 1), so the tap only has to reach T/2 somewhere in the band. Taps 1 to 3 run at 0.8 GHz.
Tap 4 runs at 0.6 GHz, because the delay-line rules deck at tt (on a version of the line one retune older) gave
R(4, 0) = 712 ps, beyond
T/2 = 625 ps at 0.8 GHz, and at 0.6 GHz T/2 = 833 ps lies between R(4, 0) and R(4, 63) = 1849
ps. The bench prints the frequency of each tap (fclk_ghz_tapN). It fails, with no figures, when
a search measure is missing or when the path at the trimmed code has |D - N0| beyond half of
B - A (residue_ratio_tapN above 1), which is what a tap that cannot reach T/2 at its frequency
gives.

| figure | meaning |
|---|---|
| phase_err_deg_tapN | worst \|ck90 - ck0 - T/4\| over four periods, tap N forced |
| duty_i_pct_tapN, duty_q_pct_tapN | duty cycle of ck0 and ck90 |
| trim_code_tapN, residue_ratio_tapN | the trimmed code and \|D - N0\| over half of B - A there |
| fclk_ghz_tapN | the clock at which tap N runs |

The rows of the project's own configuration hold each tap to the specification's limits (phase
error at most 4 deg, duty cycle 47 to 53 %) at tt only, because a forced tap is a design check
and at every corner the top rows run the tap that the search itself takes. Two more rows run the
top bench at ss and 0.68 GHz, where the search takes tap 2 (function and phase error).

## Results

Run `signoff sim signoff/vicinal_quad.toml taps --corner tt` on the schematic, with the delay
line as it stood after the last retune of tap_mux's output inverter and dly_stage's driver
(one run, CPU 894 s for the four taps, user and system, including signoff's own work).

| tap | clock | trimmed code | residue ratio | phase error (deg) | duty I (%) | duty Q (%) |
|---|---|---|---|---|---|---|
| 1 | 0.8 GHz | 32 | 0.013 | 0.174 | 50.43 | 49.74 |
| 2 | 0.8 GHz | 14 | 0.080 | 1.218 | 50.21 | 48.80 |
| 3 | 0.8 GHz | 1 | 0.029 | 0.114 | 50.26 | 49.78 |
| 4 | 0.6 GHz | 9 | 0.104 | 1.174 | 50.20 | 49.06 |

Every tap meets the limits at tt. The taps that start A and C from the other rail (2 and 4) have
seven to ten times the phase error of taps 1 and 3 and lower ck90 duty cycles, which is the RV2
term: the complementary-edge skews of the input buffer and DF1 enter ck90 - ck0 at half weight.
The top bench at ss and 0.6 GHz on the earlier netlist (tap 2, code 2, bench_top.md) shows the same term larger: 3.17
deg and 51.4 % on Q.

The four sessions take about 220 s of CPU each, most of it in the seven transients of quad_core.
That is too long to run at every corner, which is one more reason for tt only.

## Results on the final netlist

The same command on the kept delay line (fine delay Wn 2.4 / Wp 8.0 um, 71 fF tap-4 load) with
pi_quad from its C-only extraction (one run, 1023 CPU s for the four taps).

| tap | clock | trimmed code | residue ratio | phase error (deg) | duty I (%) | duty Q (%) |
|---|---|---|---|---|---|---|
| 1 | 0.8 GHz | 41 | 0.073 | 0.719 | 50.63 | 49.74 |
| 2 | 0.8 GHz | 21 | 0.068 | 1.972 | 50.23 | 48.56 |
| 3 | 0.8 GHz | 5 | 0.047 | 0.540 | 50.49 | 49.77 |
| 4 | 0.6 GHz | 8 | 0.178 | 2.074 | 50.29 | 48.63 |

Every tap meets the limits. With the shorter fine delay the errors of taps 2 and 4 grew from
about 1.2 to about 2.0 deg: the RV2 term does not scale with Dt, while the interpolators'
spacing does. Tap 3 trims to code 5, the code the search finds at tt and 0.8 GHz in the top
bench.
