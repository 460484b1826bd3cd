Design review
=============

The plan was reviewed once before any circuit was designed, by reviewers who had no part in it,
and a second set of cases came from reading the plan against the specification. Each row gives
the failing case, its severity, the fix that the design carries, and the test or run that covers
it now. A row whose cover is "not yet" is listed in ``signoff/pending``.

Plan review
-----------

.. list-table::
   :header-rows: 1
   :widths: 6 8 34 30 22

   * - id
     - severity
     - failing case
     - fix
     - covered by
   * - DR1
     - serious
     - Stage and tap multiplexer both invert, so tap 2 passed an odd number of inversions: at
       ss and 0.5 GHz, where the search picks tap 2, A and B swap rails and ck90 - ck0 reads
       -90 deg with done set.
     - Tap 2's multiplexer takes the other rail's stage-2 node, so every tap keeps one parity.
     - ``make bench-dly-tune`` checks the output polarity at every tap and code; the
       ``polarity`` row of ``signoff/crossings.toml``; the taps bench forces each tap (RV9).
   * - DR2
     - serious
     - The detector's outputs were named the wrong way round, so the search shortened the line
       on an early answer and ended in err at tt, 0.8 GHz.
     - early is the sense amplifier clocked by N0 sampling D; late is the one clocked by D
       sampling N0.
     - ``make bench-pd`` (D stepped against N0, both thresholds); the function rows.
   * - DR3
     - serious
     - With the code applied at edge k and a two-flop synchroniser, each decision used the
       previous trial's answer.
     - First synchroniser flop at k+2, second on the falling edge, decision at k+3.
     - ``logic_bench`` row: the detector model answers only 5 to 8 ns after each code change and
       every trial is compared with an ideal search; ``lock_cycles`` row.
   * - DR4
     - serious
     - Three taps and a 5-bit code could not reach 100 to 800 ps with a small enough step, and
       missed 0.5 GHz at ff.
     - 6-bit code; reach and step rules stated on the replica R(k, c) with the corner spread.
     - The rows of ``signoff/crossings.toml`` (reach, step, overlap) at the corners and
       crossings; the function rows at ff and 0.5 GHz.
   * - DR5
     - serious
     - The input buffer's rail skew enters ck90 - ck0 at half weight and was not budgeted: an
       unequal detector load on N0 and P0, unlike gates on the two rails, and unequal edge rates
       of N0 and B.
     - The detector loads N0 and P0 alike, both rails use the same gate, and inbuf's output stage
       is a copy of the fine delay loaded like B.
     - ``make bench-inbuf`` (N0 - P0 - T/2, edge rates of N0 and B).
   * - DR6
     - serious
     - The bang-bang detector reads the residue's sign only while R < T; a search from the long
       end could lock at R = 3T/2 with I and Q swapped.
     - No-aliasing rules: R(3, 0) at ss stays below one period at 0.8 GHz, and each tap's code
       span stays below twice its code-0 delay.
     - ``no_alias`` and ``span`` rows of ``signoff/crossings.toml``; ``function`` and
       ``function_tt`` rows (quad_ok) at every corner and both frequencies.
   * - DR7
     - serious
     - Gating the detector's clocks in series made each sense amplifier sample one gate delay
       late, so the search ended 36 to 60 ps early.
     - Matched gates on clock and data inputs; residue budget of threshold + 3 sigma + one step
       at most half the fine delay.
     - ``make bench-pd`` (both thresholds and the tie zone); ``lock_valid`` row.
   * - DR8
     - serious
     - Without an enable in the logic, a search released while the macro was off read power-up
       latch states and ended done on a wrong code.
     - en synchronised into cal_fsm and holding it in reset; detector latches cleared while
       pd_en is low; a search with no non-tie answer ends in err.
     - ``logic_bench`` cases: en low at reset release, en pulsed low mid-search (four clocks,
       and two clocks at four phases of the divider), silent detector. Top-bench variants 2
       (rst_n released while en is low) and 3 (en pulsed low mid-search), run once at tt and
       0.8 GHz (variant record in ``doc/``); variant 3 found a monitor fault, mended.
   * - DR9
     - minor
     - The CPU time of one CI run could exceed 240 core-minutes.
     - Top bench timed; the detector's offset search runs in one ngspice session per sample;
       faults aimed at short benches.
     - CPU times recorded in the README (see RV4).
   * - DR10
     - serious
     - The reverse search never applied all-ones, so a line too short for the clock ended done
       with err clear.
     - When every code trial read early, all-ones is tested once more; early again sets err.
     - ``logic_bench`` cases always early and always late.
   * - DR11
     - minor
     - A stopped clock with en high leaves the ck90 and ck270 interpolators' inputs at opposite
       levels.
     - The datasheet tells the user to pull en low when the clock stops; the figure is printed.
     - ``pwrdn`` bench, istop_ua (no limit).
   * - DR12
     - minor
     - idd read only avdd while the logic kept toggling after done.
     - After done the search clock is stopped by the kit's clock gate; only the synchronisers
       and the input clock monitor stay on cal_clk, and en low stops those too. The logic's
       power while searching comes from the flow's report and is stated in the datasheet.
     - ``flow`` bench (report_power at the slow and fast corners); datasheet line.
   * - DR13
     - minor
     - ss is slower cold than hot, with the widest rise/fall ratio there.
     - The ss corner is cold (-20 C); keeper pairs and duty cycle are checked there.
     - ``duty_i`` and ``duty_q`` rows at ss.

Second review of the plan
-------------------------

.. list-table::
   :header-rows: 1
   :widths: 6 8 34 30 22

   * - id
     - severity
     - failing case
     - fix
     - covered by
   * - SR1
     - serious
     - An input clock that starts during the search makes the first trials read as ties, and
       the search ends done with a code far from half a period (ff, 0.5 GHz: 726 ps against
       1000 ps).
     - A clock monitor (P0 divided by eight while the search runs) feeds cal_fsm, whose trials
       wait until an edge is seen; the clock stopping after it was seen raises err.
     - ``logic_bench`` cases: clock starting 27 ns into the search, clock stopping mid-search.
       Top-bench variant 1 (input clock starting 40 ns after reset release, during the first tap
       test; tt, 0.8 GHz).
   * - SR2
     - serious
     - The code is found once; a part that locks hot or at low supply and then runs cold or at
       high supply shortens R by more than the residue allowed.
     - Drift rows of the project's own configuration that find the code at one end of
       temperature or supply and hold it at the other (see RV5).
     - ``drift_temp_*`` rows met; ``drift_supply_phase_error`` unmet and listed in
       ``signoff/pending`` with three attempts.
   * - SR3
     - serious
     - In power-down both rails park at one level and the cross-coupled pairs of the delay
       elements and fine delays fight their drivers, eight static paths.
     - One keeper cell with an enable, used by inbuf and dly_fine, disabled while en is low. The
       tunable elements have no keeper since the four-stage line, so nothing there fights.
     - ``ipd`` row (ff, clock stopped high and low).

Review of the first landing
---------------------------

The first landing was read as netlists, bench records and CI figures, and the revised plan went
to one more reviewer. Every row below names what covers it now.

.. list-table::
   :header-rows: 1
   :widths: 6 8 34 30 22

   * - id
     - severity
     - failing case
     - fix
     - covered by
   * - RV1
     - serious
     - The tri-state tap multiplexer and the real loads left R(1, 0) at 626 to 726 ps at ss
       against half a period of 625 ps: no lock at ss and 0.8 GHz.
     - Transmission-gate multiplexer into one output inverter a rail, no keeper on the element
       outputs, and a faster fine delay (Wn 2.4 / Wp 8.0 um, with inbuf's output stage).
       R(1, 0) is 591 ps at ss and 586 ps at ss_hot on the rules deck.
     - ``reach_short`` row of ``signoff/crossings.toml`` (ss, ss_hot, ss_rc_low); ``function``
       rows at ss and 0.8 GHz.
   * - RV2
     - serious
     - On taps 2 and 4 the A and C edges start from the other rail's falling edge, so the
       complementary-edge skews of inbuf and DF1 enter ck90 - ck0.
     - inbuf's output stage stays an exact copy of DF1 with equal loads; a taps bench.
     - ``taps_*`` rows (each tap forced at tt); ``function_ss_tap2`` and ``phase_error_ss_tap2``
       rows; the phase-error rows at ff, where the search stops on tap 4. Taps 2 and 4 still
       show several times the error of taps 1 and 3, within the limit: 3.74 deg at ff and
       0.8 GHz on tap 4 is the largest figure of the top bench.
   * - RV3
     - serious
     - At tt and 0.8 GHz the search took tap 1 with code 32: 3.66 mA.
     - R(3, 0) at tt between 540 and 620 ps, so that 0.8 GHz locks on tap 3 with a low code.
     - ``power_tap`` row of ``signoff/crossings.toml``; ``idd`` row; lock_tap and lock_code
       printed by the top bench.
   * - RV4
     - serious
     - A top run took 24 CPU minutes, one CI run 279 CPU minutes.
     - ``set xtrtol=7`` and the load flip-flops as one m = 4 instance, shown against the old
       settings on one netlist (0.037 deg, 0.05 %). The 10 ps step limit stays.
     - CPU times in the top bench's record and the README. Not met: a top run takes about
       1040 to 1080 CPU s at tt, 0.8 GHz against 600 s, because the four-stage line is larger.
   * - RV5
     - serious
     - Temperature and supply change after the single calibration move R by 50 to 200 ps.
     - Drift rows that lock at one end and measure at the other: temperature at tt, ss and ff,
       supply at tt, at 0.5 and 0.8 GHz. The temperature rows are met (worst 3.99 deg at ff,
       0.8 GHz). The supply row misses as expected (15.6 and 21.4 deg); three attempts are
       recorded (best 8.43 deg), and the datasheet states the supply window of -0.10 to
       +0.05 V within which a code holds, with cal_recal beyond it. Drift is not added to the
       residue budget of section 3: it is judged on its own rows.
     - ``drift_temp_*`` and ``drift_supply_*`` rows (drift bench); ``drift_supply_phase_error``
       in ``signoff/pending``; ``make drift-window``.
   * - RV6
     - serious
     - The mismatch bench held a code from an earlier netlist.
     - The held code is the top bench's lock at tt and 0.8 GHz on the same netlist, and every
       sample prints held_residue_ratio.
     - ``held_residue`` row (30 samples, at most 1).
   * - RV7
     - serious
     - Gating cal_clk after done would stop the en synchroniser, so a stopped and restarted
       clock keeps a stale code.
     - en, recalibration and override synchronised on the ungated clock; the gate opens while
       done is low or any request is active.
     - ``logic_bench`` cases after done: en low and high with the clock stopped and restarted
       at 0.5 GHz, recalibration, override, requests on the clock edge; the planted logic fault
       (en synchroniser on the gated clock) fails 18 of them. Top-bench variants 4
       (recalibration after done) and 5 (clock stopped with en low, restarted at 0.5 GHz).
   * - RV8
     - serious
     - With three taps the span at ss reaches 2.2 R(3, 0): the first code trial at 0.5 GHz
       passes one period.
     - A fourth stage and tap, stage 2 at half weight, and a load on the tap-4 input switched in
       with tap 4 alone, so that tap 4 stays out of the band at ss.
     - ``span``, ``no_alias`` and ``reach_long`` rows of ``signoff/crossings.toml``; function
       rows at ss and 0.5 GHz.
   * - RV9
     - serious
     - Only ss between about 0.54 and 0.7 GHz picks tap 2, which no row ran.
     - A taps bench forcing each tap at tt; top rows at ss where the search takes tap 2 (0.68 GHz with the kept delay line).
     - ``taps_*``, ``function_ss_tap2`` and ``phase_error_ss_tap2`` rows.
   * - RV10
     - minor
     - The crossings that were run were not the ones the specification names.
     - Every block's shortest bench run once at ss_hot, ff_cold, ff_hot_lowv, ss_rc_low and
       ff_rc_high; the delay line, mended at ss_hot, keeps its rules as a configuration of the
       crossings.
     - Block records (input buffer, detector, interpolator, delay line); ``signoff/crossings.toml``.
       One rule is unmet there: the largest chosen step at ff_rc_high (1.06 of Dt/2), listed.

Review of the second and third landings
---------------------------------------

The third landing was read as netlists, records, layout and waveforms, and timed, and the revised
plan went to one more reviewer. The first table holds the CI-time rows, answered in the fourth
landing; the second the delay-line rows, answered in the fifth. The drawn blocks (RV15) are for
the revisions that follow.

.. list-table::
   :header-rows: 1
   :widths: 6 8 34 30 22

   * - id
     - severity
     - failing case
     - fix
     - covered by
   * - RV14
     - serious
     - One CI run took 440 CPU minutes (81 minutes on eight cores); the nominal machine has two
       cores and CI stops at 120 minutes. The model fault reran a 730 s bench at three corners.
     - 180 CPU minutes a run with a budget for each bench; KLU in every transient; the top bench
       stops eight measured periods after lock; trim searches on the delay line alone; the DF2
       fault on the fine bench; every bench prints its CPU time.
     - The two-core CI run of this revision (``taskset -c 0,1 bash .ci/run`` in a clean clone),
       with its wall time, CPU minutes and each bench's CPU time in the README: 71.2 minutes
       and 141.4 CPU minutes for commit 244dbde. Drift (35.3) and model (12.4 CPU minutes)
       miss their own budgets and stand in ``signoff/pending``.
   * - RV20
     - serious
     - KLU alone leaves about 290 CPU minutes, 145 minutes on two cores.
     - Simulated time cut bench by bench: windows no longer than the figure needs, searches on
       the line alone, faults on short benches; the supply window and the top-bench variants
       stay make targets outside CI. Each change shown against the old bench on the same
       netlist (CI time record in ``doc/``).
     - The per-bench CPU table in the README and in the CI time record, from the two-core CI
       run of commit 244dbde.

.. list-table::
   :header-rows: 1
   :widths: 6 8 34 30 22

   * - id
     - severity
     - failing case
     - fix
     - covered by
   * - RV11
     - serious
     - Taps 2 and 4 read the other rail, so half the difference between inbuf's and DF1's
       complementary-edge skews entered ck90 - ck0: 3.74 deg at ff, 0.8 GHz on tap 4.
     - Every tap from its own rail. Taps 2 and 4 pass one more inversion inside the multiplexer,
       a NAND with their select, the same in DT1 and DT2.
     - The taps bench at tt, every tap forced and trimmed; the phase_error and duty rows of the
       top bench at tt, ss and ff (schematic runs of this revision: 0.04 to 0.85 deg, duty
       49.03 to 50.28 %).
   * - RV12
     - serious
     - The rules deck's replica chain gave R(1, 0) = 591 ps at ss where the line in quad_core
       gave 627 ps, so ss at 0.8 GHz locked inside the detector's tie zone.
     - The rules deck runs quad_core itself, with pi_quad from its extraction as in the top
       bench, and reads R on its inner nodes; R(1, 0) <= 580 ps at ss, ss_hot and ss_rc_low;
       low-Vt pull-downs in the stage drivers, the multiplexer and the fine delays' output stages
       bring it to 579 ps with the bottom plates counted and the core's schematic, but the drawn
       core's input wiring adds 27 ps. The fixes tried since trade that for skew between the
       rails (duty cycle, detector threshold), so the reach in place stays open.
     - ``signoff/crossings.toml`` (reach_short, reach_long, no_alias, span, step, overlap) at
       every corner and crossing, with the extracted interpolator core (CI run of 66cf317: R(1, 0) 606.5, 599.0 and 602.1 ps at ss, ss_hot and ss_rc_low); the top bench
       at ss, 0.8 GHz (tap 1, code 4, residue 0.10 of Dt/2 in the same run). reach_short is listed in signoff/pending.
   * - RV13
     - serious
     - A code found at 1.8 V held the limits only from -0.10 to +0.05 V at tt; d ln R / d ln V
       about -1.9.
     - A breakdown by element (stage drivers 51 to 69 %, multiplexers 5 to 49 %), then low-Vt
       NMOS where it was largest: -1.60 and -1.64 at the tt lock points against -1.78 and
       -2.02. The supply-window row drift_supply_window_phase_error at tt, +-0.09 V, both
       frequencies; the window at ss and ff as a make target.
     - ``make supply-breakdown`` (delay-line record); the drift bench's window rows; the
       full-range row stays pending with its best figure.
   * - RV16
     - serious
     - A series resistor that sets most of a stage's R moves R(1, 0) at ss past half a period
       at 0.8 GHz and doubles the step.
     - No resistor: R(1, 0) at ss is 579 ps in place against 580 ps, so the reach allows none.
       Only res_high_po would be used if one were.
     - reach_short at ss, ss_hot, ss_rc_low.
   * - RV17
     - serious
     - A resistor-set step follows the resistor and MIM spread while Dt follows the transistors.
     - No resistor sets any part of the step, so DF1, DF2 and inbuf's copy keep transistor
       loads; their output NMOS take the same low-Vt device as the stage drivers, so Dt follows
       the drivers.
     - The step rule at every corner and crossing, met at ff_rc_high (0.83 of Dt/2) where it
       missed at 1.06.
   * - RV18
     - serious
     - Centring the Q spacing at lock breaks lock_valid and model_fine_mismatch.
     - The lock point stays: DF2, its dummy loads and the detector are unchanged; the drift room
       comes from the smaller supply sensitivity alone.
     - lock_valid (code_valid) at tt, ss and ff; model_fine_mismatch and fine_mismatch.
   * - RV19
     - serious
     - The kit's cap_mim_m3_1 is a bare capacitor, so the schematic never saw the bottom plates
       (12 to 20 fF a stage node at code 0).
     - 0.3 fF a unit on every bit's plate node (Magic's sky130A met3 coefficients) and 1.2 fF on
       the tap-4 load, in the leaf schematics, so every bench sees them; the bottom plates face
       the switches. They cost about 0.33 mA at tt, 0.8 GHz, which the gated NANDs and the
       stage-4 header give back.
     - Every bench; the rules deck in place. The extracted line replaces the estimate once the
       line is drawn.
   * - PD1
     - serious
     - With en low the logic kept cal_clk running: 162 uA in power-down on transistors.
     - A root clock gate on en, and en in the logic's reset.
     - ``ipd`` row with the logic on transistors.
