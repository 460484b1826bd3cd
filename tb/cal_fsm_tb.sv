// Self-checking bench of cal_fsm around a real-number model of the delay line and detector.
// Each case is compared trial by trial with an ideal search of the same model.

`timescale 1ns / 1ps

module cal_fsm_tb;

  localparam real CalPeriod = 5.0;

  // dut
  logic       clk = 1'b0, rst_n, en = 1'b0;
  logic       early, late, ref_div;
  logic [3:0] tap;
  logic [5:0] cap;
  logic       pd_en, done, err;

  cal_fsm dut (.*);

  always #(CalPeriod / 2) clk = ~clk;

  // delay line and input clock, in ps
  real    base_scale = 1.0;
  real    step_scale = 1.0;
  real    period_ps = 1250.0;
  real    tie_ps = 2.0;
  int     mode = 0;               // 0 model, 1 always early, 2 always late, 3 silent
  bit     clock_on = 1'b1;
  int     failures = 0;
  int     unknown_outputs = 0;
  int     seed = 7;

  // Replica R(tap, code) at typical: 2 ps a cap unit a stage, and tap k passes k stages in each
  // of the two elements. The code-0 delay and the code span scale apart across corners.
  function automatic real replica_ps(logic [3:0] t, logic [5:0] c);
    real base, step;
    case (t)
      4'b0001: begin base = 415.0; step = 4.0;  end
      4'b0010: begin base = 505.0; step = 8.0;  end
      4'b0100: begin base = 597.0; step = 12.0; end
      default: begin base = 690.0; step = 16.0; end
    endcase
    return base_scale * base + step_scale * step * c;
  endfunction

  // answer of the detector for one setting: +1 early, -1 late, 0 tie
  function automatic int answer(logic [3:0] t, logic [5:0] c);
    real r, residue;
    if (mode == 1) return 1;
    if (mode == 2) return -1;
    if (mode == 3 || !clock_on) return 0;
    r = replica_ps(t, c);
    residue = r - period_ps * $floor(r / period_ps) - period_ps / 2.0;
    if (residue < -tie_ps) return 1;
    if (residue > tie_ps) return -1;
    return 0;
  endfunction

  // the detector answers only 5 to 8 ns after a change of the code
  int shown = 0;
  int next_answer, wait_ps;
  always @(tap, cap, pd_en, mode, clock_on) begin
    next_answer = answer(tap, cap);
    wait_ps = 5000 + $urandom(seed) % 3001;
    #(wait_ps * 1ps);
    shown = pd_en ? next_answer : 0;
  end
  assign early = (shown == 1);
  assign late  = (shown == -1);

  // the input clock divided by eight
  initial ref_div = 1'b0;
  always begin
    #(period_ps * 4.0 * 1ps);
    if (clock_on) ref_div = ~ref_div;
  end

  // ideal search of the same model
  logic [9:0] ideal_trials[$];
  logic [9:0] seen_trials[$];
  bit         ideal_done, ideal_err;
  logic [9:0] ideal_final;

  task automatic ideal_search();
    logic [3:0] t = 4'b1000;
    logic [5:0] c;
    int a;
    bit any = 0, all_early = 1;
    ideal_trials.delete();
    ideal_done = 0;
    ideal_err = 0;
    a = -1;
    while (a == -1 && t != 4'b0001) begin
      ideal_trials.push_back({t, 6'b0});
      a = answer(t, 6'b0);
      any |= (a != 0);
      if (a == -1) t = t >> 1;
    end
    c = '1;
    for (int b = 5; b >= 0; b--) begin
      logic [5:0] trial = c & ~(6'b1 << b);
      ideal_trials.push_back({t, trial});
      a = answer(t, trial);
      any |= (a != 0);
      all_early &= (a == 1);
      if (a != 1) c = trial;
    end
    if (all_early && t == 4'b1000) begin
      ideal_trials.push_back({t, c});
      if (answer(t, c) == 1) begin ideal_err = 1; return; end
    end
    if (!any || (t == 4'b0001 && c == 6'b0 && a == -1)) begin ideal_err = 1; return; end
    ideal_done = 1;
    ideal_final = {t, c};
  endtask

  // trials applied by the dut
  always @(tap, cap, pd_en)
    if (pd_en) begin
      #1ps;
      if (pd_en && (seen_trials.size() == 0 || seen_trials[$] != {tap, cap}))
        seen_trials.push_back({tap, cap});
    end

  logic [9:0] trial;

  function automatic bit same_trials();
    if (ideal_trials.size() != seen_trials.size()) return 0;
    foreach (ideal_trials[i]) if (ideal_trials[i] != seen_trials[i]) return 0;
    return 1;
  endfunction

  function automatic int tap_number(logic [3:0] t);
    case (t)
      4'b0001: return 1;
      4'b0010: return 2;
      4'b0100: return 3;
      4'b1000: return 4;
      default: return 0;
    endcase
  endfunction

  // expect_tap 0 accepts any tap
  task automatic check(string name, bit expect_done, int max_clocks, real release_ns,
                       int expect_tap = 0);
    real start = $realtime;
    wait (done || err || ($realtime - start > max_clocks * CalPeriod * 4));
    #1;
    ideal_search();
    if (done !== expect_done || err !== !expect_done) begin
      $display("FAIL %s: done=%b err=%b, expected done=%b", name, done, err, expect_done);
      failures++;
    end else if (expect_done && !same_trials()) begin
      $display("FAIL %s: trials differ from the ideal search (%0d against %0d)", name,
               seen_trials.size(), ideal_trials.size());
      foreach (seen_trials[i]) begin
        trial = seen_trials[i];
        $display("  dut   %0d: tap %b cap %0d", i, trial[9:6], trial[5:0]);
      end
      foreach (ideal_trials[i]) begin
        trial = ideal_trials[i];
        $display("  ideal %0d: tap %b cap %0d", i, trial[9:6], trial[5:0]);
      end
      failures++;
    end else if (expect_done && {tap, cap} != ideal_final) begin
      $display("FAIL %s: locked at tap %b cap %0d", name, tap, cap);
      failures++;
    end else if (expect_done && expect_tap != 0 && tap_number(tap) != expect_tap) begin
      $display("FAIL %s: locked on tap %0d, expected tap %0d", name, tap_number(tap), expect_tap);
      failures++;
    end else if (expect_done && ($realtime - release_ns) / CalPeriod > 32.0) begin
      $display("FAIL %s: lock took %0.1f clocks", name, ($realtime - release_ns) / CalPeriod);
      failures++;
    end else begin
      $display("pass %s: done=%b err=%b tap %0d cap %0d after %0.1f clocks, residue %0.1f ps", name,
               done, err, tap_number(tap), cap, ($realtime - release_ns) / CalPeriod,
               replica_ps(tap, cap) - period_ps / 2.0);
    end
  endtask

  task automatic restart(real period, real line_base, real line_step, int model, bit en_at_release);
    rst_n = 1'b0;
    en = en_at_release;
    period_ps = period;
    base_scale = line_base;
    step_scale = line_step;
    mode = model;
    clock_on = 1'b1;
    seen_trials.delete();
    #(3 * CalPeriod + 1.3);
    rst_n = 1'b1;
  endtask

  real release_ns;

  // outputs that are X or Z, bit by bit
  task automatic count_unknown();
    logic [12:0] outputs = {tap, cap, pd_en, done, err};
    for (int i = 0; i < 13; i++)
      if (outputs[i] === 1'bx || outputs[i] === 1'bz) unknown_outputs++;
  endtask

  initial begin
    // reset test: every output known while and after reset
    rst_n = 1'b0;
    #2;
    count_unknown();

    restart(1250.0, 1.0, 1.0, 0, 1); release_ns = $realtime;
    #(2 * CalPeriod);
    count_unknown();
    check("typical 0.8 GHz", 1, 40, release_ns, 3);

    restart(2000.0, 1.0, 1.0, 0, 1); release_ns = $realtime;
    check("typical 0.5 GHz", 1, 40, release_ns, 4);

    // slow line: code-0 delay 1.44x, span 1.9x of typical; fast line 0.79x and 0.57x
    restart(1250.0, 1.44, 1.9, 0, 1); release_ns = $realtime;
    check("slow line 0.8 GHz", 1, 40, release_ns, 1);

    restart(1667.0, 1.44, 1.9, 0, 1); release_ns = $realtime;
    check("slow line 0.6 GHz", 1, 40, release_ns, 2);

    restart(2000.0, 0.79, 0.57, 0, 1); release_ns = $realtime;
    check("fast line 0.5 GHz", 1, 40, release_ns, 4);

    // tap 3 still early at all ones after tap 4 read late: lock at code 63, no all-ones test
    restart(1250.0, 1.0, 0.03, 0, 1); release_ns = $realtime;
    check("taps without overlap", 1, 40, release_ns, 3);

    restart(1250.0, 1.0, 1.0, 1, 1); release_ns = $realtime;
    check("always early", 0, 40, release_ns);

    restart(1250.0, 1.0, 1.0, 2, 1); release_ns = $realtime;
    check("always late", 0, 40, release_ns);

    restart(1250.0, 1.0, 1.0, 3, 1); release_ns = $realtime;
    check("silent detector", 0, 40, release_ns);

    // en low at reset release: nothing starts until en rises
    restart(1250.0, 1.0, 1.0, 0, 0);
    #(20 * CalPeriod);
    if (pd_en || done || err) begin
      $display("FAIL en low at release: pd_en=%b done=%b err=%b", pd_en, done, err);
      failures++;
    end
    seen_trials.delete();
    en = 1'b1; release_ns = $realtime;
    check("en low at reset release", 1, 40, release_ns, 3);

    // en pulsed low mid-search: the search starts again
    restart(1250.0, 1.0, 1.0, 0, 1);
    #(12 * CalPeriod);
    en = 1'b0;
    #(4 * CalPeriod);
    seen_trials.delete();
    en = 1'b1; release_ns = $realtime;
    check("en pulsed low mid-search", 1, 40, release_ns, 3);

    // input clock starting 27 ns into the search, fast line at 0.5 GHz
    rst_n = 1'b0; en = 1'b1; period_ps = 2000.0; base_scale = 0.79; step_scale = 0.57; mode = 0;
    clock_on = 1'b0;
    seen_trials.delete();
    #(3 * CalPeriod + 1.3);
    rst_n = 1'b1; release_ns = $realtime;
    #27;
    clock_on = 1'b1;
    check("clock starting late", 1, 60, release_ns + 27.0, 4);

    // input clock stopping mid-search
    restart(1250.0, 1.0, 1.0, 0, 1); release_ns = $realtime;
    #(10 * CalPeriod);
    clock_on = 1'b0;
    check("clock stopping mid-search", 0, 40, release_ns);

    $display("failures = %0d", failures);
    $display("unknown_outputs = %0d", unknown_outputs);
    $finish;
  end

endmodule
