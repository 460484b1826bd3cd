// The model's figures at a tap and code given from outside, as after a calibration made
// elsewhere. Plusargs: +params=FILE, +fclk=HZ, +tap=1..4 and +code=0..63.

`timescale 1ns / 1ps

module vq_model_hold;

  real fclk, period;  // Hz, ps
  int tap, code;

  vq_model model ();

  initial begin
    real spacing_i, spacing_q;
    if (!$value$plusargs("fclk=%f", fclk)) $fatal(1, "vq_model_hold: no +fclk=HZ");
    if (!$value$plusargs("tap=%d", tap)) $fatal(1, "vq_model_hold: no +tap=N");
    if (!$value$plusargs("code=%d", code)) $fatal(1, "vq_model_hold: no +code=N");
    if (tap < 1 || tap > 4 || code < 0 || code > 63)
      $fatal(1, "vq_model_hold: tap %0d, code %0d out of range", tap, code);
    period = 1e12 / fclk;
    wait (model.ready);

    spacing_i = model.delay(model.Dt, model.Rise, tap, code);
    spacing_q = model.edge_n0(model.Rise, period) - model.edge_c(model.Rise, tap, code, period);
    $display("hold_tap = %0d", tap);
    $display("hold_code = %0d", code);
    $display("hold_phase_err_deg = %.4f", model.phase_error(tap, code, period));
    $display("hold_duty_i_pct = %.4f", model.duty_i(tap, code, period));
    $display("hold_duty_q_pct = %.4f", model.duty_q(tap, code, period));
    $display("hold_replica_ps = %.3f", model.replica(tap, code));
    $display("hold_residue_ps = %.3f", model.residue(tap, code, period));
    $display("hold_spacing_i_ps = %.3f", spacing_i);
    $display("hold_spacing_q_ps = %.3f", spacing_q);
    $display("hold_term_elements_deg = %.4f", model.term_elements(tap, code, period));
    $display("hold_term_e_deg = %.4f", model.term_e(tap, code, period));
    $finish;
  end

endmodule
