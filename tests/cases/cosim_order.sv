// Stand-in for cal_fsm with its ports: a walking one over the outputs, for d_cosim's bit order
`timescale 1ns / 1ps

module cosim_order (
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
  logic [3:0] count;
  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) count <= 4'd15;
    else count <= (count == 4'd12) ? 4'd0 : count + 4'd1;
  // tap[3] goes high at the first clock after reset, err at the thirteenth
  assign {tap, cap, pd_en, done, err} = (count == 4'd15) ? 13'b0 : (13'b1 << (4'd12 - count));
endmodule
