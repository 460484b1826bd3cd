# Top bench (top): records

The top bench runs the whole macro with the calibration logic. A 50 % differential clock from
PWL sources (100 ps edges, 200 ohm and 30 fF at each pin) drives vicinal_quad, rst_n is
released at 5 ns, cal_fsm searches on a 200 MHz cal_clk through d_cosim (Icarus), and the
transient ends ten clock periods and 1 ns after cal_done rises (`stop when` in the control block),
or ten periods after the 32nd calibration clock when it never does. `vq.measure top` then takes
the figures from the periods after cal_done, two settling and eight measured. Every figure here comes from the transistor-level
schematic (xschem leaves, hand-written SPICE parents, estimated wire loads), run by
`signoff sim signoff/vicinal_quad.toml top` under signoff's own .spiceinit. No layout is in
these runs.

| figure | meaning |
|---|---|
| quad_ok | four outputs rail to rail at the clock's period, in the order 0-90-180-270, each step 90 +- 22.5 deg |
| phase_err_deg | worst \|ck90 - ck0 - T/4\| over the measured periods |
| duty_i_pct, duty_q_pct | duty cycle of ck0 and ck90 |
| lock_cycles | calibration clocks from the release of rst_n to cal_done |
| code_valid | done, no err, and \|D - N0\| within half of B - A after lock |
| idd_ma | avdd + dvdd current over the whole periods after lock (loads on their own supply) |
| lock_tap, lock_code | the search's result, tap 1 to 4 and code 0 to 63 |

## Simulator settings

The deck uses ngspice's KLU solver (`.options klu`). With KLU and the stop at lock, a top run
took 310 to 440 CPU s in the two-core CI run of 244dbde, against 1100 to 1300 s before, with
every figure within 0.004 deg, 0.006 % and the same lock codes (CI time record). The earlier
end alone cuts 13 to 21 % of the simulated time; before it, 26 to 40 periods were measured after
lock.

ngspice cuts the truncation tolerance (trtol) to 1 for the whole circuit as soon as an XSPICE
device is present. The control block sets `xtrtol=7` before `tran`, which restores the default
(the log prints "Override trtol to 7 for xspice 'A' devices"). The four load flip-flops of each
output are one sky130_fd_sc_hd__dfxtp_1 instance with m = 4. The loads need no mismatch, and
m = 4 gives the same capacitance as four copies. The 10 ps step limit stays.

Both settings were compared on one netlist, the first four-stage delay line (tap_mux leaf, no
output keeper), with both runs started together so that both read the same sources. The old
settings are the same deck without `xtrtol` and with four separate load instances.

| tt, 0.8 GHz | old settings | new settings | difference |
|---|---|---|---|
| lock_tap, lock_code | 3, 1 | 3, 1 | |
| phase_err_deg (signed) | 2.970 (-2.970) | 3.007 (-3.007) | 0.037 deg |
| duty_i_pct | 48.893 | 48.937 | 0.044 % |
| duty_q_pct | 49.848 | 49.896 | 0.048 % |
| lock_cycles | 27.54 | 27.54 | |
| code_valid, residue_ratio | 1, 0.0047 | 1, 0.0015 | |
| idd_ma | 2.098 | 2.086 | 0.012 mA |
| CPU (user + system) | 1809 s | 1082 s | -40 % |

The change stays within 0.1 deg of phase error and 0.1 % of duty cycle, so the new settings are
kept. CPU times are those of `signoff sim` as a whole (about a minute of it is the kit's model
expansion), measured with `/usr/bin/time` while four to six other ngspice runs shared the
machine. The four-stage delay line made the bench larger than the one that took 654 s with the
same settings, and 1082 s misses the budget of 10 CPU minutes a top run at tt, 0.8 GHz.

## d_cosim bit order

The output vector of cal_fsm reaches the XSPICE port list in declaration order with the MSB
first: tap[3] (tap 4) lands on the first port, d_tap4, then tap[2] to tap[0], cap[5] to cap[0],
pd_en, done and err. This was checked with a walking-one counter that has cal_fsm's ports
(`tests/cases/cosim_order.sv`). `tests/test_cosim_order.py` runs that check in ngspice and also
compares the port names in vicinal_quad.spice with the RTL's declarations, so a reordered
wiring fails pytest.

## Results on the present delay line

The delay line changed while these runs were made. Version A below has stage 2 on half-weight
codes and the tap multiplexer of that time. Version B is A with the last retune of tap_mux's
output inverter and of dly_stage's driver, the netlist that the taps and mismatch runs used.
Every run has the new settings.

| figure | tt, 0.8 GHz, A | ss, 0.6 GHz, A | tt, 0.8 GHz, B |
|---|---|---|---|
| lock_tap, lock_code | 3, 0 | 2, 2 | 3, 1 |
| quad_ok | 1 | 1 | 1 |
| phase_err_deg (signed) | 0.343 (-0.343) | 3.172 (-3.172) | 0.049 (+0.049) |
| duty_i_pct | 49.913 | 49.793 | 50.249 |
| duty_q_pct | 49.804 | 51.361 | 49.769 |
| lock_cycles | 27.54 | 30.54 | 27.54 |
| code_valid, residue_ratio | 1, 0.085 | 1, 0.103 | 1, 0.020 |
| idd_ma | 2.131 | 1.478 | 2.214 |
| CPU (user + system) | 1078 s | 1053 s | 1037 s |

At ss and 0.6 GHz the search takes tap 2 as planned. Its rising edges lock with D 7.0 ps after
N0, but D's falling edges come 36.9 ps before those of N0, which is about three quarters of
Dt/2 there. Tap 2 starts A and C from the other rail (RV2), so the rise and fall delays of the
input buffer and of DF1 no longer cancel. The Q outputs carry that difference: Q leads by
3.2 deg and ck90's duty cycle is 51.4 %. code_valid judges rising edges only.

## The search, read from the waveform

The bench writes the code and tap buses (decoded from the buffered nets), pd_en, the detector's
early and late outputs, A, B, C, D and N0, and the mix node of each interpolator.
`python3 -m vq.measure search FILE` lists every trial held for at least 1 ns with the
detector's outputs at its end and D - N0 on its last N0 edge. The table gives version A.

| trial | tt, 0.8 GHz: tap, code | early, late | D - N0 (ps) | ss, 0.6 GHz: tap, code | early, late | D - N0 (ps) |
|---|---|---|---|---|---|---|
| 1 | 4, 0 | 0, 1 | +100.2 | 4, 0 | 0, 1 | +272.4 |
| 2 | 3, 0 | 1, 1 | +3.1 | 3, 0 | 0, 1 | +71.8 |
| 3 | 3, 31 | 0, 1 | +385.6 | 2, 0 | 1, 0 | -15.2 |
| 4 | 3, 15 | 0, 1 | +181.0 | 2, 31 | 0, 1 | +427.6 |
| 5 | 3, 7 | 0, 1 | +82.9 | 2, 15 | 0, 1 | +212.3 |
| 6 | 3, 3 | 0, 1 | +34.6 | 2, 7 | 0, 1 | +86.1 |
| 7 | 3, 1 | 0, 1 | +11.3 | 2, 3 | 0, 1 | +24.1 |
| 8 | 3, 0 | 1, 1 | +2.5 | 2, 1 | 1, 0 | -6.1 |
| 9 | | | | 2, 2 | 0, 1 | +14.3 |

Every decision outside the tie agrees with the sign of the measured residue. At tt the line sits
on T/2 at code 0 of tap 3. Both flip-flops read 1 at +3.1 and +2.5 ps, which cal_fsm takes as a
tie: the tap test stays on tap 3, and the last trial keeps bit 0 cleared. The code steps seen
near the lock are 8.8 ps (tap 3, code 0 to 1, tt) and 20.4 ps (tap 2, code 1 to 2, ss), within
Dt/2 (about 40 and 50 ps). While the code bus changes, the buffered bits pass through other
codes for up to 50 ps. The detector's answer is taken three clocks later, so this does no harm.

On version B at tt the search ran the same trials with residues of +76.6, -2.6, +353.1,
+162.7, +71.4, +26.8, +5.1 and -3.2 ps, with no tie, and locked on code 1.

After lock at tt on version A, D - N0 is -3.3 ps (rising) and -2.4 ps (falling), while the
search read +2.5 ps at the same code. The run on the first four-stage line showed the same
shift: +5.5 to +5.9 ps at code 1 during the search, -0.2 to +0.1 ps after lock. D moves about 6 ps earlier relative to
N0 once pd_en falls and the detector's gates are disabled, so the lock is taken about 6 ps from
the operating point. That fits in the allowance at tt (ratio 0.085) but is a systematic residue
term that the residue budget does not list yet. Its cause was not analysed in these runs.

## Contention in the interpolators

The mix node of each interpolator is where the two branches fight while their inputs disagree.
The table gives the input spacing on each edge and the mix node's 80-20 % fall (inputs rising)
and 20-80 % rise (inputs falling), averaged after lock, in ps.

| run | I spacing B - A rise / fall | Q spacing N0 - C rise / fall | mix0 fall / rise | mix90 fall / rise |
|---|---|---|---|---|
| tt, 0.8 GHz, A | 80.6 / 76.9 | 85.4 / 72.5 | 57.8 / 70.9 | 61.0 / 68.5 |
| ss, 0.6 GHz, A | 138.0 / 68.6 | 148.1 / 79.5 | 87.0 / 78.6 | 90.8 / 83.6 |
| tt, 0.8 GHz, B | 70.8 / 89.7 | 84.7 / 69.9 | 53.2 / 80.3 | 60.3 / 67.8 |
| tt, 0.8 GHz, first four-stage line | 117.7 / 37.3 | (C not saved) | 87.9 / 52.4 | 58.5 / 66.0 |

On version A at tt the two spacings agree within 5 ps on either edge, and the mix transitions
of I and Q agree within 3.2 ps, with 0.34 deg of phase error. On version B the spacings differ
by 14 and 20 ps in opposite directions on the two edges (I wider on falling, Q wider on rising),
and the mix transitions by 7 and 12.5 ps, yet the phase error is 0.05 deg. The phase error is taken on rising output edges only, which
follow the mix node's falling transition, and a longer transition alone does not move its
midpoint. The mid-level crossing of mix was not measured. At ss on tap 2 the Q spacing is 10 to
11 ps wider than the I spacing on both edges and mix90's transitions are 3.8 to 5.0 ps longer. On the
first four-stage line, DF1 delayed A's rising edge 80 ps more than its falling edge, and mix0
and mix90 differed by 29 ps on the fall, with 3.0 deg of phase error. ck180 and ck270 repeat
ck0 and ck90 within 0.2 ps in every run.

## Held code of the mismatch bench

The mismatch bench holds the code that the top bench finds at tt and 0.8 GHz on the same
netlist (LOCK_TAP, LOCK_CODE in `benches/mismatch.py`), now tap 3, code 1 from the version B run
above. It prints held_residue_ratio, |D - N0| over half of B - A in each sample's signal path,
and a row of the project's own configuration holds every one of the 30 samples to at most 1.
Two samples were run while designing (`signoff sim ... mismatch --corner tt --at fclk=800e6
--samples 2`, schematic, 258 s of CPU for both):

| sample | path_err_deg | pd_offset_deg | iq_err_deg | held_residue_ratio |
|---|---|---|---|---|
| 1 | -0.238 | -0.849 | -1.087 | 0.011 |
| 2 | +0.086 | -0.176 | -0.091 | 0.058 |

The 30-sample rows (sigma, sigma_stretch, held_residue) were not run here. With the earlier hold
of tap 3, code 0 on the same netlist the ratio was 0.24 and 0.28, so a stale hold shows up in
that figure at once.

## Results on the final netlist

The kept delay line (fine delay Wn 2.4 / Wp 8.0 um, 71 fF tap-4 load) with pi_quad from its C-only
extraction and every other block from its schematic. One run of
`signoff sim signoff/vicinal_quad.toml top --corner tt,ss,ff --at fclk=5e8,8e8 -j 6` and one
each at ss and 0.6 GHz and at ss and 0.68 GHz, with the settings above.

| figure | tt 0.5 | tt 0.8 | ss 0.5 | ss 0.6 | ss 0.68 | ss 0.8 | ff 0.5 | ff 0.8 |
|---|---|---|---|---|---|---|---|---|
| lock_tap, lock_code | 4, 18 | 3, 5 | 3, 9 | 3, 1 | 2, 2 | 1, 0 | 4, 51 | 4, 12 |
| quad_ok | 1 | 1 | 1 | 1 | 1 | 1 | 1 | 1 |
| phase_err_deg (signed) | 1.885 (+) | 0.491 (+) | 0.279 (-) | 0.261 (-) | 0.311 (-) | 0.200 (-) | 3.015 (+) | 3.743 (+) |
| duty_i_pct | 50.24 | 50.49 | 50.16 | 50.23 | 50.01 | 50.35 | 50.27 | 50.24 |
| duty_q_pct | 48.81 | 49.76 | 49.97 | 49.94 | 49.76 | 49.95 | 48.16 | 47.48 |
| lock_cycles | 24.54 | 27.54 | 27.54 | 27.54 | 30.54 | 30.54 | 24.53 | 24.53 |
| code_valid, residue_ratio | 1, 0.069 | 1, 0.050 | 1, 0.303 | 1, 0.344 | 1, 0.307 | 1, 0.068 | 1, 0.376 | 1, 0.301 |
| idd_ma | 2.38 | 2.72 | 1.68 | 1.65 | 1.93 | 2.15 | 3.52 | 3.87 |

Six runs shared the machine and took 6767 CPU s together (1128 s each on average, 1180 s of wall
time), against the 600 s budget. The extracted core adds coupling capacitors that the schematic
runs did not have, and the runs of version B took about 1040 s.

Every row passes. ss at 0.8 GHz now locks, on tap 1 at code 0, because the faster fine delay
brought R(1, 0) at ss below half a period. At 0.6 GHz ss takes tap 3, so the rows that exercise
tap 2 at ss moved to 0.68 GHz, where the search takes tap 2 at code 2 with 0.31 deg (1224 CPU s). The phase error is largest where the search stops on
tap 4 (ff at both frequencies, tt at 0.5 GHz): taps 2 and 4 start A and C from the other rail's
falling edge, so the complementary-edge skews of the input buffer and DF1 enter ck90 - ck0
(RV2). At ff and 0.8 GHz that gives 3.74 deg and 47.48 % on Q, the thinnest margins of the
macro. The reverse search takes tap 4 there because R(4, 0) at ff (515 ps) is already shorter
than half a period.

The search and the mix nodes of the final netlist at tt and 0.8 GHz, read with
`python3 -m vq.measure search` from that run's waveform:

| trial | tap, code | early, late | D - N0 (ps) |
|---|---|---|---|
| 1 | 4, 0 | 0, 1 | +96.1 |
| 2 | 3, 0 | 1, 0 | -42.5 |
| 3 | 3, 31 | 0, 1 | +308.1 |
| 4 | 3, 15 | 0, 1 | +116.4 |
| 5 | 3, 7 | 0, 1 | +26.7 |
| 6 | 3, 3 | 1, 0 | -15.1 |
| 7 | 3, 5 | 1, 1 | +4.7 |
| 8 | 3, 4 | 1, 0 | -3.6 |

Every decision outside the tie agrees with the sign of the residue, and the search ends on
code 5 (the tie at code 5 keeps bit 1 cleared, and the early answer at code 4 restores bit 0).
After lock the interpolators' spacings on rising edges are 43.6 ps (A to B) and 66.7 ps (C to
N0), and 81.0 and 45.8 ps on falling edges. The four mix nodes move from 20 % to 80 % of the
supply in 55 to 80 ps, about one edge, with no plateau.
