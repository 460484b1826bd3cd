// Calibration logic of vicinal-quad: the reverse binary search (cal_search) behind a clock gate,
// with a recalibration request, a test override of tap and code, and a read-back of both.
// en low is the macro's power-down: it stops cal_clk at the logic's root gate and resets every
// register, so nothing toggles while the macro is off. recal and ovr_load pass two-flop
// synchronisers, and a request acts on its rising edge. A second gate stops the search's clock
// once it holds done, err or an override, and opens again for the clock that carries a request.

`timescale 1ns / 1ps

module cal_fsm (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       en,
    input  logic       recal,
    input  logic       ovr_load,
    input  logic [1:0] ovr_tap,
    input  logic [5:0] ovr_code,
    input  logic       early,
    input  logic       late,
    input  logic       ref_div,
    output logic [3:0] tap,
    output logic [5:0] cap,
    output logic       pd_en,
    output logic       done,
    output logic       err,
    output logic [1:0] rb_tap,
    output logic [5:0] rb_code
);

  // power-down: en low stops clk at the root and resets every register
  // en is asynchronous to clk. The kit's clock gate latches it while clk is low, so en moving
  // while clk is high cuts no pulse. Only the synchronisers leave reset with en itself, so only
  // they can meet the first edge after it rises.
  logic run_clk, run_rst_n;

  sky130_fd_sc_hd__dlclkp_1 run_gate (
      .CLK (clk),
      .GATE(en),
      .GCLK(run_clk)
  );

  assign run_rst_n = rst_n && en;

  // reset: asserted asynchronously by rst_n or en, released on the clock
  logic [1:0] rst_sync;
  logic       rst_int_n;

  always_ff @(posedge run_clk or negedge run_rst_n)
    if (!run_rst_n) rst_sync <= 2'b00;
    else            rst_sync <= {rst_sync[0], 1'b1};

  assign rst_int_n = rst_sync[1];

  // request synchronisers, with a third flop for the rising edge
  logic [2:0] recal_sync, load_sync;
  logic       recal_rise, load_rise;

  always_ff @(posedge run_clk or negedge run_rst_n)
    if (!run_rst_n) begin
      recal_sync <= 3'b000;
      load_sync  <= 3'b000;
    end else begin
      recal_sync <= {recal_sync[1:0], recal};
      load_sync  <= {load_sync[1:0], ovr_load};
    end

  assign recal_rise = recal_sync[1] && !recal_sync[2];
  assign load_rise  = load_sync[1] && !load_sync[2];

  // input clock activity: an edge of the divided clock within the last few calibration clocks
  // The monitor runs ahead of the search's gate, so that a search that restarts after the gate
  // was closed sees the same history of the input clock as one that never stopped. An edge
  // seen this clock counts at once, so the first trial waits one clock less. A stage of the
  // edge detector counts only once it holds a sample of ref_div, because its reset value
  // against a divider stopped high would look like an edge. We register active from the next
  // values of the edge detector and the idle count, which gives the same flag a clock's worth
  // of logic earlier.
  localparam int IdleClocks = 4;

  logic [2:0] ref_sync, ref_sampled;
  logic [2:0] idle_count, next_idle_count;
  logic       active;

  assign next_idle_count = (ref_sampled[2] && ref_sync[2] != ref_sync[1]) ? 3'd0 :
                           (idle_count != 3'(IdleClocks))                  ? idle_count + 3'd1 :
                                                                             idle_count;

  always_ff @(posedge run_clk or negedge rst_int_n)
    if (!rst_int_n) begin
      ref_sync    <= 3'b000;
      ref_sampled <= 3'b000;
      idle_count  <= 3'(IdleClocks);
      active      <= 1'b0;
    end else if (!pd_en) begin
      // The divider is held in reset while pd_en is low, so its output carries nothing, and
      // the edge it makes on entering reset must not count for the next search.
      ref_sync    <= {ref_sync[1:0], ref_div};
      ref_sampled <= 3'b000;
      idle_count  <= 3'(IdleClocks);
      active      <= 1'b0;
    end else begin
      ref_sync    <= {ref_sync[1:0], ref_div};
      ref_sampled <= {ref_sampled[1:0], 1'b1};
      idle_count  <= next_idle_count;
      active      <= (ref_sampled[1] && ref_sync[1] != ref_sync[0]) ||
                     (next_idle_count != 3'(IdleClocks));
    end

  // search clock gate
  // A request opens the gate for the one clock that carries its rising edge, so a request held
  // high does not keep the search clock running. The gate's latch holds the enable while clk is
  // high, so the enable may come from registers on either clock without cutting a runt pulse.
  logic held, gate_open, search_clk;

  assign gate_open = recal_rise || load_rise || !(done || err || held);

  sky130_fd_sc_hd__dlclkp_1 clock_gate (
      .CLK (run_clk),
      .GATE(gate_open),
      .GCLK(search_clk)
  );

  // search
  cal_search search (
      .clk      (search_clk),
      .rst_n    (rst_int_n),
      .restart  (recal_rise),
      .load     (load_rise),
      .load_tap (4'b0001 << ovr_tap),
      .load_code(ovr_code),
      .early    (early),
      .late     (late),
      .active   (active),
      .tap      (tap),
      .cap      (cap),
      .pd_en    (pd_en),
      .done     (done),
      .err      (err),
      .held     (held)
  );

  // read-back
  assign rb_tap  = {tap[3] || tap[2], tap[3] || tap[1]};
  assign rb_code = cap;

endmodule
