`timescale 1ns / 1ps

module channel_control
  import channel_pkg::*;
#(
    parameter int CHANNELS = 1
) (
    input  logic                  clk,
    input  logic                  rst_n,
    input  logic                  frame,
    input  logic [CHANNELS-1:0]   q,
    output logic                  az,
    output logic                  hold,
    output logic                  rst,
    output logic                  track,
    output logic                  cmp_clk,
    output logic [5*CHANNELS-1:0] code,
    output logic                  trim_done
);

  logic [2:0] frame_sync;
  logic       frame_rise;
  logic       busy, deciding;
  logic       trim_start;
  window_t    trim_window;
  logic       sequence_start;
  window_t    sequence_window;

  // frame synchroniser
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) frame_sync <= '0;
    else frame_sync <= {frame_sync[1:0], frame};
  end

  assign frame_rise = frame_sync[1] && !frame_sync[2];

  trim_search #(
      .CHANNELS(CHANNELS)
  ) search (
      .clk,
      .rst_n,
      .q,
      .busy,
      .deciding,
      .start(trim_start),
      .window(trim_window),
      .code,
      .done(trim_done)
  );

  // a frame that leaves the synchroniser before the trim is done is ignored, so one that rises in the last
  // strobe is served right after the trim
  always_comb begin
    if (trim_done) begin
      sequence_start = frame_rise;
      sequence_window = FRAME;
    end else begin
      sequence_start = trim_start;
      sequence_window = trim_window;
    end
  end

  frame_sequencer sequencer (
      .clk,
      .rst_n,
      .start(sequence_start),
      .window(sequence_window),
      .az,
      .hold,
      .rst,
      .track,
      .cmp_clk,
      .busy,
      .deciding
  );

endmodule
