// cal_fsm searching against the model's detector on a 200 MHz calibration clock, then the
// model's figures at the code it finds. Plusargs: +params=FILE (the model's parameters) and
// +fclk=HZ (the input clock).

`timescale 1ns / 1ps

module vq_model_top;

  localparam real CalPeriod = 5.0;  // ns
  localparam real Release = 5.0;  // ns, as in the top bench
  localparam real Settle = 3.0;  // ns from a new setting to the detector's answer
  localparam int MaxClocks = 64;

  real fclk, period;  // Hz, ps
  logic clk = 1'b0;
  logic rst_n = 1'b0;
  logic en = 1'b1;
  logic early = 1'b0;
  logic late = 1'b0;
  logic ref_div = 1'b0;
  logic [3:0] tap;
  logic [5:0] cap;
  logic pd_en, done, err;
  logic [1:0] rb_tap;
  logic [5:0] rb_code;

  vq_model model ();

  // The override and recalibration inputs stay low for a normal search.
  cal_fsm dut (
      .clk     (clk),
      .rst_n   (rst_n),
      .en      (en),
      .recal   (1'b0),
      .ovr_load(1'b0),
      .ovr_tap (2'b00),
      .ovr_code(6'b000000),
      .early   (early),
      .late    (late),
      .ref_div (ref_div),
      .tap     (tap),
      .cap     (cap),
      .pd_en   (pd_en),
      .done    (done),
      .err     (err),
      .rb_tap  (rb_tap),
      .rb_code (rb_code)
  );

  always #(CalPeriod / 2) clk = ~clk;

  // detector: the answer to the present setting, cleared while pd_en is low
  always @(tap, cap, pd_en) begin
    int answer;
    answer = pd_en && model.ready ? model.answer(model.tap_number(tap), cap, period) : 0;
    early <= #(Settle) answer == 1;
    late <= #(Settle) answer == -1;
  end

  // input clock divided by eight while the search runs
  initial begin
    wait (model.ready);
    forever begin
      #(4 * period / 1000.0);
      ref_div = pd_en ? ~ref_div : 1'b0;
    end
  end

  initial begin
    real released, locked;
    int tap_found, code;
    if (!$value$plusargs("fclk=%f", fclk)) $fatal(1, "vq_model_top: no +fclk=HZ");
    period = 1e12 / fclk;
    wait (model.ready);
    #(Release) rst_n = 1'b1;
    released = $realtime;

    for (int n = 0; n < MaxClocks && !done && !err; n++) @(posedge clk);
    #1;
    locked = $realtime;
    tap_found = model.tap_number(tap);
    code = cap;
    $display("model_done = %0d", done);
    $display("model_err = %0d", err);
    if (!done || err || tap_found == 0) begin
      $display("vq_model_top: the search did not lock (done %0d, err %0d, tap %b)", done, err, tap);
      $finish;
    end
    $display("model_tap = %0d", tap_found);
    $display("model_code = %0d", code);
    $display("model_readback_tap = %0d", rb_tap + 1);
    $display("model_readback_code = %0d", rb_code);
    $display("model_lock_clocks = %.2f", (locked - 1.0 - released) / CalPeriod);
    $display("model_phase_err_deg = %.4f", model.phase_error(tap_found, code, period));
    $display("model_duty_i_pct = %.4f", model.duty_i(tap_found, code, period));
    $display("model_duty_q_pct = %.4f", model.duty_q(tap_found, code, period));
    $display("model_replica_ps = %.3f", model.replica(tap_found, code));
    $display("model_residue_ps = %.3f", model.residue(tap_found, code, period));
    $display("model_term_elements_deg = %.4f", model.term_elements(tap_found, code, period));
    $display("model_term_input_deg = %.4f", model.term_input(period));
    $display("model_term_e_deg = %.4f", model.term_e(tap_found, code, period));
    $display("model_term_pi_deg = %.4f", model.term_pi(period));
    $display("model_dt_ps = %.3f", model.fine(model.Dt, model.Rise, tap_found, code));
    $display("model_dtp_ps = %.3f", model.fine(model.DtReplica, model.Rise, tap_found, code));
    $display("model_fine_mismatch_ps = %.3f", model.fine_mismatch(tap_found, code));
    $finish;
  end

endmodule
