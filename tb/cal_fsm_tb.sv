// Self-checking bench of cal_fsm around the real-number model (vq_model) at one corner, whose
// parameter file is given by +params. Each case is compared trial by trial with an ideal search
// of the same model.

`timescale 1ns / 1ps

module cal_fsm_tb;

  localparam real CalPeriod = 5.0;
  localparam real LockClocks = 32.0;
  localparam real SequencePeriod = 1470.0;  // ps, 0.68 GHz, where the model locks at every corner

  // expected end of a case
  localparam int ExpectErr = 0;
  localparam int ExpectLock = 1;
  localparam int ExpectIdeal = 2;  // whatever the ideal search of the model reaches

  // dut
  logic       clk = 1'b0, rst_n, en;
  logic       recal = 1'b0, ovr_load = 1'b0;
  logic [1:0] ovr_tap = 2'd0;
  logic [5:0] ovr_code = 6'd0;
  logic       early, late, ref_div;
  logic [3:0] tap;
  logic [5:0] cap;
  logic       pd_en, done, err;
  logic [1:0] rb_tap;
  logic [5:0] rb_code;

  cal_fsm dut (.*);

  always #(CalPeriod / 2) clk = ~clk;

  // model at the corner of its parameter file
  vq_model model ();

  // input clock in ps, and the detector's mode
  real    period_ps = 1250.0;
  real    span_scale = 0.03;
  int     mode = 0;               // 0 model, 1 always early, 2 always late, 3 silent, 4 narrow
  bit     clock_on = 1'b1;
  int     failures = 0;
  int     unknown_outputs = 0;
  int     seed = 7;

  // The narrow line keeps the model's code-0 delays and cuts every code span to span_scale, so
  // a shorter tap can read early at all ones after the longer one read late at code 0.
  function automatic real narrow_residue(int k, int c);
    return model.residue(k, 0, period_ps) + span_scale * (model.replica(k, c) - model.replica(k, 0));
  endfunction

  // answer of the detector for one setting: +1 early, -1 late, 0 tie
  function automatic int answer(logic [3:0] t, logic [5:0] c);
    real r;
    bit  reads_early, reads_late;
    if (mode == 1) return 1;
    if (mode == 2) return -1;
    if (mode == 3 || !clock_on) return 0;
    if (mode == 0) return model.answer(model.tap_number(t), c, period_ps);
    r = narrow_residue(model.tap_number(t), c);
    reads_early = r < model.pd_early_threshold;
    reads_late = r > model.pd_late_threshold;
    if (reads_early && !reads_late) return 1;
    if (reads_late && !reads_early) return -1;
    return 0;
  endfunction

  // the detector answers only 5 to 8 ns after the last change of the setting
  int shown = 0;
  int change_count = 0;

  task automatic show_after_settling(int stamp, int wait_ps);
    #(wait_ps * 1ps);
    if (stamp == change_count) shown = pd_en ? answer(tap, cap) : 0;
  endtask

  always @(tap, cap, pd_en, mode) begin
    change_count++;
    fork
      show_after_settling(change_count, 5000 + $urandom(seed) % 3001);
    join_none
  end

  // Once the input clock starts or stops, the detector follows within one of its periods,
  // well before the divided clock's first edge reaches the clock monitor.
  always @(clock_on) begin
    change_count++;
    fork
      show_after_settling(change_count, int'(period_ps));
    join_none
  end
  assign early = (shown == 1);
  assign late  = (shown == -1);

  // the input clock divided by eight, as quad_core's divider: held at 0 while pd_en is low, and
  // still while the clock is stopped or en is low (the input buffer is parked then); its first
  // edge comes four periods after it is released
  initial ref_div = 1'b0;
  always begin
    wait (clock_on && en && pd_en);
    #(period_ps * 4.0 * 1ps);
    if (clock_on && en && pd_en) ref_div = ~ref_div;
  end
  always @(negedge pd_en) ref_div = 1'b0;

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

  // search clock: edges, and high pulses shorter than half a calibration clock on it and on the
  // clock that en gates. en is asynchronous, so a fall on a clock edge can cut that clock's pulse
  // (the kit's gate latches it in the same instant); such a pulse comes with the reset of every
  // register and is not counted.
  int      gated_edges = 0;
  int      runt_pulses = 0;
  realtime gated_rise = 0, run_rise = 0;

  always @(posedge dut.search_clk) begin
    gated_rise = $realtime;
    gated_edges++;
  end

  always @(negedge dut.search_clk)
    if ($realtime - gated_rise < CalPeriod / 2.0 - 0.01) runt_pulses++;

  always @(posedge dut.run_clk) run_rise = $realtime;

  always @(negedge dut.run_clk)
    if ($realtime - run_rise < CalPeriod / 2.0 - 0.01 && en) runt_pulses++;

  // After done or err the setting must hold, the search clock must stay stopped and the
  // read-back must show the tap index and code in use.
  task automatic check(string name, int outcome, int max_clocks, real release_ns);
    bit  expect_done;
    real lock_clocks;
    logic [9:0] setting;
    int edges;
    fork
      wait (done || err);
      #(max_clocks * CalPeriod * 4);
    join_any
    disable fork;
    #1;
    lock_clocks = ($realtime - release_ns) / CalPeriod;
    setting = {tap, cap};
    edges = gated_edges;
    #(8 * CalPeriod);
    ideal_search();
    expect_done = (outcome == ExpectIdeal) ? ideal_done : (outcome == ExpectLock);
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
    end else if (expect_done && lock_clocks > LockClocks) begin
      $display("FAIL %s: lock took %0.1f clocks", name, lock_clocks);
      failures++;
    end else if (gated_edges != edges || {tap, cap} != setting) begin
      $display("FAIL %s: %0d search clock edges in 8 clocks after %s, setting %b to %b", name,
               gated_edges - edges, done ? "done" : "err", setting, {tap, cap});
      failures++;
    end else if (rb_tap !== 2'(tap_number(tap) - 1) || rb_code !== cap) begin
      $display("FAIL %s: read-back tap index %0d code %0d, in use tap %0d code %0d", name,
               rb_tap, rb_code, tap_number(tap), cap);
      failures++;
    end else begin
      $display("pass %s: done=%b err=%b tap %0d cap %0d after %0.1f clocks, residue %0.1f ps", name,
               done, err, tap_number(tap), cap, lock_clocks,
               mode == 4 ? narrow_residue(tap_number(tap), cap) :
                           model.residue(tap_number(tap), cap, period_ps));
    end
  endtask

  // a request must clear done and err within a few clocks
  task automatic wait_restart(string name);
    fork
      wait (!(done || err));
      #(10 * CalPeriod);
    join_any
    disable fork;
    if (done || err) begin
      $display("FAIL %s: done=%b err=%b 10 clocks after the request", name, done, err);
      failures++;
    end
  endtask

  // an override must hold its tap and code with the search clock stopped
  task automatic check_override(string name, int index, logic [5:0] code);
    logic [9:0] setting;
    int edges;
    #(4 * CalPeriod);
    setting = {tap, cap};
    edges = gated_edges;
    #(10 * CalPeriod);
    if (tap !== 4'b0001 << index || cap !== code || pd_en !== 1'b0 || done !== 1'b0 ||
        err !== 1'b0) begin
      $display("FAIL %s: tap %b cap %0d pd_en=%b done=%b err=%b, loaded tap index %0d code %0d",
               name, tap, cap, pd_en, done, err, index, code);
      failures++;
    end else if (rb_tap !== 2'(index) || rb_code !== code) begin
      $display("FAIL %s: read-back tap index %0d code %0d, loaded %0d and %0d", name, rb_tap,
               rb_code, index, code);
      failures++;
    end else if (gated_edges != edges || {tap, cap} != setting) begin
      $display("FAIL %s: %0d search clock edges while held", name, gated_edges - edges);
      failures++;
    end else begin
      $display("pass %s: tap %0d cap %0d held, read back %0d and %0d", name, tap_number(tap), cap,
               rb_tap, rb_code);
    end
  endtask

  task automatic restart(real period, int detector_mode, bit en_at_release);
    rst_n = 1'b0;
    en = en_at_release;
    period_ps = period;
    mode = detector_mode;
    clock_on = 1'b1;
    seen_trials.delete();
    #(3 * CalPeriod + 1.3);
    rst_n = 1'b1;
  endtask

  real release_ns;

  // outputs that are X or Z, bit by bit
  task automatic count_unknown();
    logic [20:0] outputs = {tap, cap, pd_en, done, err, rb_tap, rb_code};
    for (int i = 0; i < 21; i++)
      if (outputs[i] === 1'bx || outputs[i] === 1'bz) unknown_outputs++;
  endtask

  initial begin
    // reset test: every output known while and after reset, with rst_n and en low from power-up
    rst_n = 1'b0;
    en = 1'b0;
    #2;
    count_unknown();
    wait (model.ready);

    restart(1250.0, 0, 1); release_ns = $realtime;
    #(2 * CalPeriod);
    count_unknown();
    check("0.8 GHz", ExpectIdeal, 40, release_ns);

    restart(1470.0, 0, 1); release_ns = $realtime;
    check("0.68 GHz", ExpectIdeal, 40, release_ns);

    restart(1667.0, 0, 1); release_ns = $realtime;
    check("0.6 GHz", ExpectIdeal, 40, release_ns);

    restart(2000.0, 0, 1); release_ns = $realtime;
    check("0.5 GHz", ExpectIdeal, 40, release_ns);

    // code spans cut to 3 %: a shorter tap can stay early at all ones, locking at code 63
    // without the all-ones test
    restart(1250.0, 4, 1); release_ns = $realtime;
    check("narrow line 0.8 GHz", ExpectIdeal, 40, release_ns);

    restart(1250.0, 1, 1); release_ns = $realtime;
    check("always early", ExpectErr, 40, release_ns);

    restart(1250.0, 2, 1); release_ns = $realtime;
    check("always late", ExpectErr, 40, release_ns);

    restart(1250.0, 3, 1); release_ns = $realtime;
    check("silent detector", ExpectErr, 40, release_ns);

    // The sequences run at 0.68 GHz and move to 0.5 GHz, which every corner's model locks at.

    // en low at reset release: nothing starts until en rises
    restart(SequencePeriod, 0, 0);
    #(20 * CalPeriod);
    if (pd_en || done || err) begin
      $display("FAIL en low at release: pd_en=%b done=%b err=%b", pd_en, done, err);
      failures++;
    end
    seen_trials.delete();
    en = 1'b1; release_ns = $realtime;
    check("en low at reset release", ExpectLock, 40, release_ns);

    // en pulsed low mid-search: the search starts again
    restart(SequencePeriod, 0, 1);
    #(12 * CalPeriod);
    en = 1'b0;
    #(4 * CalPeriod);
    seen_trials.delete();
    en = 1'b1; release_ns = $realtime;
    check("en pulsed low mid-search", ExpectLock, 40, release_ns);

    // en pulsed low for two clocks mid-search, at several phases of the divider: with the input
    // buffer parked and the divider reset, the divider's last edges must not count as the
    // input clock for the restarted search
    for (int offset = 10; offset < 14; offset++) begin
      restart(SequencePeriod, 0, 1);
      #(offset * CalPeriod);
      en = 1'b0;
      #(2 * CalPeriod);
      seen_trials.delete();
      en = 1'b1; release_ns = $realtime;
      check($sformatf("en low for two clocks, %0d clocks into the search", offset), ExpectLock, 40,
            release_ns);
    end

    // input clock starting 27 ns into the search at 0.5 GHz
    rst_n = 1'b0; en = 1'b1; period_ps = 2000.0; mode = 0;
    clock_on = 1'b0;
    seen_trials.delete();
    #(3 * CalPeriod + 1.3);
    rst_n = 1'b1; release_ns = $realtime;
    #27;
    clock_on = 1'b1;
    check("clock starting late", ExpectLock, 60, release_ns + 27.0);

    // input clock stopping mid-search
    restart(SequencePeriod, 0, 1); release_ns = $realtime;
    #(10 * CalPeriod);
    clock_on = 1'b0;
    check("clock stopping mid-search", ExpectErr, 40, release_ns);

    // after lock: input clock stopped, en low, clock restarted at 0.5 GHz, en high
    restart(SequencePeriod, 0, 1); release_ns = $realtime;
    check("lock before en low", ExpectLock, 40, release_ns);
    clock_on = 1'b0;
    #(3 * CalPeriod);
    en = 1'b0;
    #(10 * CalPeriod);
    if (done || err || pd_en) begin
      $display("FAIL en low after lock: done=%b err=%b pd_en=%b", done, err, pd_en);
      failures++;
    end
    period_ps = 2000.0;
    clock_on = 1'b1;
    #(6 * CalPeriod);
    seen_trials.delete();
    en = 1'b1; release_ns = $realtime;
    check("en low and high after lock, clock restarted at 0.5 GHz", ExpectLock, 40, release_ns);

    // after lock: input clock stopped, en low for two clocks, the clock back at 0.5 GHz 20
    // clocks later; the search must wait for it rather than end in err
    restart(SequencePeriod, 0, 1); release_ns = $realtime;
    check("lock before en low with the clock stopped", ExpectLock, 40, release_ns);
    clock_on = 1'b0;
    #(3 * CalPeriod);
    en = 1'b0;
    #(2 * CalPeriod);
    seen_trials.delete();
    en = 1'b1;
    #(20 * CalPeriod);
    if (done || err) begin
      $display("FAIL en high with the clock stopped: done=%b err=%b", done, err);
      failures++;
    end
    period_ps = 2000.0;
    clock_on = 1'b1; release_ns = $realtime;
    check("en high before the clock restarted at 0.5 GHz", ExpectLock, 40, release_ns);

    // recalibration after lock, the input clock now at 0.5 GHz
    restart(SequencePeriod, 0, 1); release_ns = $realtime;
    check("lock before recalibration", ExpectLock, 40, release_ns);
    period_ps = 2000.0;
    #(4 * CalPeriod + 1.7);
    seen_trials.delete();
    recal = 1'b1; release_ns = $realtime;
    #(2 * CalPeriod);
    recal = 1'b0;
    wait_restart("recalibration after lock");
    check("recalibration after lock", ExpectLock, 40, release_ns);

    // recalibration held high: one search, then the logic holds still
    period_ps = SequencePeriod;
    seen_trials.delete();
    recal = 1'b1; release_ns = $realtime;
    wait_restart("recalibration held high");
    check("recalibration held high", ExpectLock, 40, release_ns);
    recal = 1'b0;

    // recalibration after err clears it without a reset
    restart(SequencePeriod, 1, 1); release_ns = $realtime;
    check("err before recalibration", ExpectErr, 40, release_ns);
    mode = 0;
    seen_trials.delete();
    recal = 1'b1; release_ns = $realtime;
    #(2 * CalPeriod);
    recal = 1'b0;
    wait_restart("recalibration after err");
    check("recalibration after err", ExpectLock, 40, release_ns);

    // recalibration mid-search: trials count from the restart, when pd_en falls for a clock
    restart(SequencePeriod, 0, 1);
    #(14 * CalPeriod + 0.4);
    recal = 1'b1; release_ns = $realtime;
    fork
      wait (!pd_en);
      #(10 * CalPeriod);
    join_any
    disable fork;
    seen_trials.delete();
    #(2 * CalPeriod);
    recal = 1'b0;
    check("recalibration mid-search", ExpectLock, 40, release_ns);

    // override after lock: every tap index, then a recalibration
    restart(SequencePeriod, 0, 1); release_ns = $realtime;
    check("lock before override", ExpectLock, 40, release_ns);
    for (int index = 0; index < 4; index++) begin
      ovr_tap = 2'(index);
      ovr_code = 6'(19 + 13 * index);
      #(0.9);
      ovr_load = 1'b1;
      #(3 * CalPeriod);
      ovr_load = 1'b0;
      check_override($sformatf("override tap index %0d after lock", index), index, ovr_code);
    end
    seen_trials.delete();
    recal = 1'b1; release_ns = $realtime;
    #(2 * CalPeriod);
    recal = 1'b0;
    check("recalibration after override", ExpectLock, 40, release_ns);

    // override mid-search, then en low and high
    restart(SequencePeriod, 0, 1);
    #(11 * CalPeriod + 2.2);
    ovr_tap = 2'd1;
    ovr_code = 6'd42;
    ovr_load = 1'b1;
    #(2 * CalPeriod);
    ovr_load = 1'b0;
    check_override("override mid-search", 1, 6'd42);
    en = 1'b0;
    #(6 * CalPeriod);
    seen_trials.delete();
    en = 1'b1; release_ns = $realtime;
    check("en low and high after override", ExpectLock, 40, release_ns);

    // requests that change on the calibration clock's rising edge
    period_ps = 2000.0;
    seen_trials.delete();
    @(posedge clk) recal = 1'b1;
    release_ns = $realtime;
    @(posedge clk);
    @(posedge clk) recal = 1'b0;
    wait_restart("recalibration on the clock edge");
    check("recalibration on the clock edge", ExpectLock, 40, release_ns);
    ovr_tap = 2'd2;
    ovr_code = 6'd5;
    @(posedge clk) ovr_load = 1'b1;
    @(posedge clk);
    @(posedge clk) ovr_load = 1'b0;
    check_override("override on the clock edge", 2, 6'd5);
    @(posedge clk) en = 1'b0;
    @(posedge clk);
    @(posedge clk) en = 1'b1;
    seen_trials.delete();
    release_ns = $realtime;
    check("en low for two clocks on the clock edge", ExpectLock, 40, release_ns);

    if (runt_pulses != 0) begin
      $display("FAIL gated clocks: %0d high pulses shorter than half a calibration clock",
               runt_pulses);
      failures++;
    end

    $display("failures = %0d", failures);
    $display("unknown_outputs = %0d", unknown_outputs);
    $finish;
  end

endmodule
