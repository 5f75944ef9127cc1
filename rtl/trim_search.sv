`timescale 1ns / 1ps

module trim_search
  import channel_pkg::*;
#(
    parameter int CHANNELS = 1,
    parameter int SETTLE_CYCLES = 256,
    parameter int PRIME_PASSES = 10
) (
    input  logic                  clk,
    input  logic                  rst_n,
    input  logic [CHANNELS-1:0]   q,
    input  logic                  busy,
    input  logic                  deciding,
    output logic                  start,
    output window_t               window,
    output logic [5*CHANNELS-1:0] code,
    output logic                  done
);

  localparam int SETTLE_BITS = $clog2(SETTLE_CYCLES);
  localparam int PASS_BITS = $clog2(PRIME_PASSES + 1);

  typedef enum logic [1:0] {
    SETTLE,
    PRIMING,
    SEARCH,
    FINISHED
  } state_t;

  state_t state;
  logic [SETTLE_BITS-1:0] settle_count;
  logic [PASS_BITS-1:0] passes;
  logic [CHANNELS-1:0][4:0] result;
  logic [4:0] bit_mask;
  logic       waiting;

  always_comb begin
    if (state == SEARCH) window = TRIAL;
    else window = PRIME;
  end

  // each slice's trial code is its own result so far with the bit under test set
  for (genvar slice = 0; slice < CHANNELS; slice++) begin : slices
    assign code[5*slice+:5] = state == SEARCH ? (result[slice] | bit_mask) : result[slice];
  end

  assign done = state == FINISHED;

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      state <= SETTLE;
      settle_count <= '0;
      passes <= '0;
      result <= '0;
      bit_mask <= 5'b10000;
      waiting <= 1'b0;
      start <= 1'b0;
    end else begin
      start <= 1'b0;
      case (state)
        SETTLE: begin
          settle_count <= settle_count + 1'b1;
          if (settle_count == SETTLE_BITS'(SETTLE_CYCLES - 1)) state <= PRIMING;
        end

        // auto-zero passes with no decision, so h, vr and the vref buffer have settled from the first charge of ch and cr
        PRIMING: begin
          if (!waiting && !busy && !start) begin
            if (passes == PASS_BITS'(PRIME_PASSES)) begin
              state <= SEARCH;
            end else begin
              start <= 1'b1;
              waiting <= 1'b1;
            end
          end else if (waiting && busy) begin
            waiting <= 1'b0;
            passes <= passes + 1'b1;
          end
        end

        // one bit a trial, most significant first, for every slice at the same strobe; q high means the pedestal
        // is too large
        SEARCH: begin
          if (!waiting && !busy && !start) begin
            start <= 1'b1;
            waiting <= 1'b1;
          end else if (waiting && deciding) begin
            waiting <= 1'b0;
            for (int slice = 0; slice < CHANNELS; slice++)
              if (!q[slice]) result[slice] <= result[slice] | bit_mask;
            bit_mask <= bit_mask >> 1;
            if (bit_mask == 5'b00001) state <= FINISHED;
          end
        end

        default: ;
      endcase
    end
  end

endmodule
