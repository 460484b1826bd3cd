// Calibration of the vicinal-quad delay line by a reverse binary search.
// The search starts from the longest delay (tap 4, all ones), tests taps 4, 3 and 2 at code 0
// going shorter while the replica reads late, then clears code bits from the top and restores a
// bit whenever the replica reads early. Each decision takes three calibration clocks because
// the code must settle through the delay line and the detector's answer passes a two-flop
// synchroniser. After done (or err) the logic holds still, with the detector gated off.

`timescale 1ns / 1ps

module cal_fsm (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       en,
    input  logic       early,
    input  logic       late,
    input  logic       ref_div,
    output logic [3:0] tap,
    output logic [5:0] cap,
    output logic       pd_en,
    output logic       done,
    output logic       err
);

  localparam int IdleClocks = 4;
  localparam logic [3:0] TapLongest = 4'b1000;
  localparam logic [3:0] TapShortest = 4'b0001;

  typedef enum logic [2:0] {
    Idle,
    TapTest,
    CodeTrial,
    OnesTest,
    Locked,
    Failed
  } state_t;

  state_t state;
  logic [1:0] phase;
  logic [2:0] bit_index;
  logic [5:0] code;
  logic       any_answer;
  logic       all_early;

  // reset: asserted asynchronously, released on the clock
  logic [1:0] rst_sync;
  logic       rst_int_n;

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) rst_sync <= 2'b00;
    else        rst_sync <= {rst_sync[0], 1'b1};

  assign rst_int_n = rst_sync[1];

  // enable synchroniser
  logic [1:0] en_sync;

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) en_sync <= 2'b00;
    else            en_sync <= {en_sync[0], en};

  // detector synchroniser: first flop on the rising edge, second on the falling edge
  logic early_meta, late_meta, early_s, late_s;

  always_ff @(posedge clk or negedge rst_int_n)
    if (!rst_int_n) {early_meta, late_meta} <= 2'b00;
    else            {early_meta, late_meta} <= {early, late};

  always_ff @(negedge clk or negedge rst_int_n)
    if (!rst_int_n) {early_s, late_s} <= 2'b00;
    else            {early_s, late_s} <= {early_meta, late_meta};

  // input clock activity: an edge of the divided clock within the last few calibration clocks
  logic [2:0] ref_sync;
  logic [2:0] idle_count;
  logic       active;

  always_ff @(posedge clk or negedge rst_int_n)
    if (!rst_int_n) begin
      ref_sync   <= 3'b000;
      idle_count <= 3'(IdleClocks);
    end else begin
      ref_sync <= {ref_sync[1:0], ref_div};
      if (ref_sync[2] != ref_sync[1])  idle_count <= '0;
      else if (idle_count != 3'(IdleClocks)) idle_count <= idle_count + 3'd1;
    end

  // An edge seen this clock counts at once, so the first trial waits one clock less.
  assign active = (ref_sync[2] != ref_sync[1]) || (idle_count != 3'(IdleClocks));

  // decision of the current trial
  logic searching, was_active, tie, reads_early, reads_late, decide, answered;
  logic [5:0] next_code;

  assign searching   = (state == TapTest) || (state == CodeTrial) || (state == OnesTest);
  assign reads_early = early_s && !late_s;
  assign reads_late  = late_s && !early_s;
  assign tie         = (early_s == late_s);
  assign decide      = (phase == 2'd2) && active;
  assign answered    = any_answer || !tie;
  assign next_code   = reads_early ? code : code & ~(6'b1 << bit_index);

  // search
  always_ff @(posedge clk or negedge rst_int_n) begin
    if (!rst_int_n) begin
      state      <= Idle;
      phase      <= '0;
      tap        <= TapLongest;
      code       <= '1;
      cap        <= '1;
      bit_index  <= 3'd5;
      any_answer <= 1'b0;
      all_early  <= 1'b1;
      was_active <= 1'b0;
      pd_en      <= 1'b0;
      done       <= 1'b0;
      err        <= 1'b0;
    end else if (!en_sync[1]) begin
      state      <= Idle;
      phase      <= '0;
      tap        <= TapLongest;
      code       <= '1;
      cap        <= '1;
      bit_index  <= 3'd5;
      any_answer <= 1'b0;
      all_early  <= 1'b1;
      was_active <= 1'b0;
      pd_en      <= 1'b0;
      done       <= 1'b0;
      err        <= 1'b0;
    end else if (searching && was_active && !active) begin
      // the input clock stopped during the search
      state <= Failed;
      pd_en <= 1'b0;
      err   <= 1'b1;
    end else begin
      // a trial waits at its last clock until the input clock is seen running
      if (searching && phase != 2'd2) phase <= phase + 2'd1;
      if (searching && active) was_active <= 1'b1;

      case (state)
        Idle: begin
          state <= TapTest;
          phase <= '0;
          tap   <= TapLongest;
          cap   <= '0;
          pd_en <= 1'b1;
        end

        TapTest:
          if (decide) begin
            any_answer <= answered;
            phase      <= '0;
            if (reads_late && !tap[1]) begin
              tap <= tap >> 1;
            end else begin
              // tap 1 is never tested at code 0: its last code trial is that test
              state     <= CodeTrial;
              tap       <= reads_late ? TapShortest : tap;
              code      <= '1;
              bit_index <= 3'd5;
              cap       <= 6'b011111;
            end
          end

        CodeTrial:
          if (decide) begin
            any_answer <= answered;
            all_early  <= all_early && reads_early;
            phase      <= '0;
            code       <= next_code;
            if (bit_index != 3'd0) begin
              bit_index <= bit_index - 3'd1;
              cap       <= next_code & ~(6'b1 << (bit_index - 3'd1));
            end else if (all_early && reads_early && tap == TapLongest) begin
              // A shorter tap is only searched after the next longer one read late at code 0,
              // and the taps overlap, so all ones is tested on tap 4 alone.
              state <= OnesTest;
              cap   <= next_code;
            end else if (!answered || (tap == TapShortest && next_code == 6'b0 && reads_late)) begin
              // silent detector, or too short even at the shortest setting
              state <= Failed;
              err   <= 1'b1;
              pd_en <= 1'b0;
              cap   <= next_code;
            end else begin
              state <= Locked;
              done  <= 1'b1;
              pd_en <= 1'b0;
              cap   <= next_code;
            end
          end

        OnesTest:
          if (decide) begin
            if (reads_early) state <= Failed;
            else             state <= Locked;
            done  <= !reads_early;
            err   <= reads_early;
            pd_en <= 1'b0;
          end

        Locked, Failed: ;

        default: state <= Idle;
      endcase
    end
  end

endmodule
