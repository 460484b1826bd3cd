// Reverse binary search of the vicinal-quad delay line, on the gated calibration clock.
// The search starts from the longest delay (tap 4, all ones), tests taps 4, 3 and 2 at code 0
// going shorter while the replica reads late, then clears code bits from the top and restores a
// bit whenever the replica reads early. Each decision takes three clocks because the code must
// settle through the delay line and the detector's answer passes a two-flop synchroniser.
// A restart reruns the search from the top, and a load holds the given tap and code for test.

`timescale 1ns / 1ps

module cal_search (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       restart,
    input  logic       load,
    input  logic [3:0] load_tap,
    input  logic [5:0] load_code,
    input  logic       early,
    input  logic       late,
    input  logic       active,
    output logic [3:0] tap,
    output logic [5:0] cap,
    output logic       pd_en,
    output logic       done,
    output logic       err,
    output logic       held
);

  localparam logic [3:0] TapLongest = 4'b1000;
  localparam logic [3:0] TapShortest = 4'b0001;

  typedef enum logic [2:0] {
    Idle,
    TapTest,
    CodeTrial,
    OnesTest,
    Locked,
    Failed,
    Held
  } state_t;

  // registers of the search, with the three that no answer decides first
  typedef struct packed {
    logic [1:0] phase;
    logic [2:0] bit_index;
    logic       was_active;
    state_t     state;
    logic       any_answer;
    logic       all_early;
    logic [3:0] tap;
    logic [5:0] cap;
    logic       pd_en;
    logic       done;
    logic       err;
  } search_t;

  localparam int Bits = $bits(search_t);
  localparam int Undecided = 2 + 3 + 1;  // phase, bit_index, was_active

  // detector synchroniser: first flop on the rising edge, second on the falling edge
  logic early_meta, late_meta, early_s, late_s;

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) {early_meta, late_meta} <= 2'b00;
    else        {early_meta, late_meta} <= {early, late};

  always_ff @(negedge clk or negedge rst_n)
    if (!rst_n) {early_s, late_s} <= 2'b00;
    else        {early_s, late_s} <= {early_meta, late_meta};

  // state at reset and on a restart
  function automatic search_t start();
    search_t s;
    s.state      = Idle;
    s.phase      = '0;
    s.bit_index  = 3'd5;
    s.any_answer = 1'b0;
    s.all_early  = 1'b1;
    s.was_active = 1'b0;
    s.tap        = TapLongest;
    s.cap        = '1;
    s.pd_en      = 1'b0;
    s.done       = 1'b0;
    s.err        = 1'b0;
    return s;
  endfunction

  // next state for one answer of the detector
  function automatic search_t step(search_t r, logic early_now, logic late_now,
                                   logic restarting, logic loading, logic [3:0] given_tap,
                                   logic [5:0] given_code, logic running);
    search_t n = r;
    logic searching, tie, reads_early, reads_late, decide, answered;
    logic [5:0] code, next_code;

    searching   = (r.state == TapTest) || (r.state == CodeTrial) || (r.state == OnesTest);
    reads_early = early_now && !late_now;
    reads_late  = late_now && !early_now;
    tie         = (early_now == late_now);
    decide      = (r.phase == 2'd2) && running;
    answered    = r.any_answer || !tie;
    // In a code trial the bit under test is the only one cleared in cap that the code keeps.
    code        = r.cap | (6'b1 << r.bit_index);
    next_code   = reads_early ? code : code & ~(6'b1 << r.bit_index);

    if (restarting) begin
      n = start();
    end else if (loading) begin
      n.state = Held;
      n.tap   = given_tap;
      n.cap   = given_code;
      n.pd_en = 1'b0;
      n.done  = 1'b0;
      n.err   = 1'b0;
    end else if (searching && r.was_active && !running) begin
      // the input clock stopped during the search
      n.state = Failed;
      n.pd_en = 1'b0;
      n.err   = 1'b1;
    end else begin
      // a trial waits at its last clock until the input clock is seen running
      if (searching && r.phase != 2'd2) n.phase = r.phase + 2'd1;
      if (searching && running) n.was_active = 1'b1;

      case (r.state)
        Idle: begin
          n.state = TapTest;
          n.phase = '0;
          n.tap   = TapLongest;
          n.cap   = '0;
          n.pd_en = 1'b1;
        end

        TapTest:
          if (decide) begin
            n.any_answer = answered;
            n.phase      = '0;
            if (reads_late && !r.tap[1]) begin
              n.tap = r.tap >> 1;
            end else begin
              // Tap 1 is never tested at code 0: its last code trial is that test. bit_index is
              // still 5 from the start, since only the start leads into the tap tests.
              n.state = CodeTrial;
              n.tap   = reads_late ? TapShortest : r.tap;
              n.cap   = 6'b011111;
            end
          end

        CodeTrial:
          if (decide) begin
            n.any_answer = answered;
            n.all_early  = r.all_early && reads_early;
            n.phase      = '0;
            if (r.bit_index != 3'd0) begin
              n.bit_index = r.bit_index - 3'd1;
              n.cap       = next_code & ~(6'b1 << (r.bit_index - 3'd1));
            end else if (r.all_early && reads_early && r.tap == TapLongest) begin
              // A shorter tap is only searched after the next longer one read late at code 0,
              // and the taps overlap, so all ones is tested on tap 4 alone.
              n.state = OnesTest;
              n.cap   = next_code;
            end else if (!answered || (r.tap == TapShortest && next_code == 6'b0 && reads_late)) begin
              // silent detector, or too short even at the shortest setting
              n.state = Failed;
              n.err   = 1'b1;
              n.pd_en = 1'b0;
              n.cap   = next_code;
            end else begin
              n.state = Locked;
              n.done  = 1'b1;
              n.pd_en = 1'b0;
              n.cap   = next_code;
            end
          end

        OnesTest:
          if (decide) begin
            if (reads_early) n.state = Failed;
            else             n.state = Locked;
            n.done  = !reads_early;
            n.err   = reads_early;
            n.pd_en = 1'b0;
          end

        Locked, Failed, Held: ;

        default: n.state = Idle;
      endcase
    end
    return n;
  endfunction

  // search
  // The detector's answer reaches the decision half a clock after the falling edge that
  // samples it, so we compute the next state for each answer from registers that settled a
  // whole clock earlier and let the answer pick one in a module that synthesis keeps apart.
  // Only the fields that an answer can decide pass through it.
  search_t now, after_early, after_late, after_tie, next;

  assign after_early = step(now, 1'b1, 1'b0, restart, load, load_tap, load_code, active);
  assign after_late  = step(now, 1'b0, 1'b1, restart, load, load_tap, load_code, active);
  assign after_tie   = step(now, 1'b0, 1'b0, restart, load, load_tap, load_code, active);

  assign next[Bits-1 -: Undecided] = after_tie[Bits-1 -: Undecided];

  (* keep_hierarchy *)
  cal_answer #(
      .Width(Bits - Undecided)
  ) answer (
      .early      (early_s),
      .late       (late_s),
      .after_early(after_early[Bits-Undecided-1:0]),
      .after_late (after_late[Bits-Undecided-1:0]),
      .after_tie  (after_tie[Bits-Undecided-1:0]),
      .next       (next[Bits-Undecided-1:0])
  );

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) now <= start();
    else        now <= next;

  assign tap   = now.tap;
  assign cap   = now.cap;
  assign pd_en = now.pd_en;
  assign done  = now.done;
  assign err   = now.err;
  assign held  = (now.state == Held);

endmodule

// Picks the next state of the search by the detector's synchronised answer: early, late, or a
// tie when both or neither are set. Each state bit passes two levels of the kit's inverting
// multiplexers selected by the synchroniser's flops themselves: late picks between the tie and
// one answer on each side, then early picks the side. No gate stands between a flop and a select,
// and a metastable flop can only turn an answer into its own reading or into a tie.
module cal_answer #(
    parameter int Width = 1
) (
    input  logic             early,
    input  logic             late,
    input  logic [Width-1:0] after_early,
    input  logic [Width-1:0] after_late,
    input  logic [Width-1:0] after_tie,
    output logic [Width-1:0] next
);

  // The multiplexers are instantiated because synthesis otherwise folds the answer into a deeper
  // tree, which missed setup at the slow corner: this path has half a clock.
  logic [Width-1:0] if_early_n, if_not_early_n;

  for (genvar i = 0; i < Width; i++) begin : bits
    // early set: early alone, or a tie when late is set too
    sky130_fd_sc_hd__mux2i_1 with_early (
        .A0(after_early[i]),
        .A1(after_tie[i]),
        .S (late),
        .Y (if_early_n[i])
    );

    // early clear: late alone, or a tie when late is clear too
    sky130_fd_sc_hd__mux2i_1 without_early (
        .A0(after_tie[i]),
        .A1(after_late[i]),
        .S (late),
        .Y (if_not_early_n[i])
    );

    sky130_fd_sc_hd__mux2i_1 side (
        .A0(if_not_early_n[i]),
        .A1(if_early_n[i]),
        .S (early),
        .Y (next[i])
    );
  end

endmodule
