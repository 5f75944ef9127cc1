`timescale 1ns / 1ps

// slice k's decision is q[k] and its code is code[5k+4:5k]
module quad_control (
    input  logic        clk,
    input  logic        rst_n,
    input  logic        frame,
    input  logic [3:0]  q,
    output logic        az,
    output logic        hold,
    output logic        rst,
    output logic        track,
    output logic        cmp_clk,
    output logic [19:0] code,
    output logic        trim_done
);

  channel_control #(
      .CHANNELS(4)
  ) control (
      .*
  );

endmodule
