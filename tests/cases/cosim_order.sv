// Stand-in for cal_fsm with its ports: a walking one over the outputs, for d_cosim's bit order
`timescale 1ns / 1ps

module cosim_order (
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
  logic [4:0] count;
  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) count <= 5'd31;
    else count <= (count == 5'd20) ? 5'd0 : count + 5'd1;
  // tap[3] goes high at the first clock after reset, rb_code[0] at the twenty-first
  assign {tap, cap, pd_en, done, err, rb_tap, rb_code} =
      (count == 5'd31) ? 21'b0 : (21'b1 << (5'd20 - count));
endmodule
