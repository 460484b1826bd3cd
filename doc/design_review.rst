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
     - ``make bench-dly-tune`` checks the output polarity at every tap and code. The top bench
       with each tap forced is not yet built.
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
     - ``make bench-dly-tune`` (coverage, largest step) at tt, ss and ff; the function rows at ff
       and 0.5 GHz.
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
     - ``make bench-dly-tune`` rule checks; ``function`` and ``function_tt`` rows (quad_ok) at
       every corner and both frequencies.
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
     - ``logic_bench`` cases: en low at reset release, en pulsed low mid-search, silent
       detector. Top-bench variants are not yet built.
   * - DR9
     - minor
     - The CPU time of one CI run could exceed 240 core-minutes.
     - Top bench timed; the detector's offset search runs in one ngspice session per sample;
       faults aimed at short benches.
     - CPU times recorded in the README. Not met: a top run takes about 24 min of CPU alone
       (ngspice cuts trtol to 1 with XSPICE devices present), against the planned 15 min.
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
     - The logic holds still after done; its power is to come from the flow's report.
     - Not yet: the flow is not built.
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
   * - SR2
     - serious
     - The code is found once; a part that locks hot or at low supply and then runs cold or at
       high supply shortens R by more than the residue allowed.
     - Not built: drift is to be added to the residue budget, and rows that lock at one end of
       supply and temperature and measure at the other.
     - Not yet: listed in ``signoff/pending``.
   * - SR3
     - serious
     - In power-down both rails park at one level and the cross-coupled pairs of the delay
       elements and fine delays fight their drivers, eight static paths.
     - One keeper cell with an enable, used by inbuf, dly_fine and dly_tune, disabled while en
       is low.
     - ``ipd`` row (ff, clock stopped high and low).
