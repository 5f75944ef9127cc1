`timescale 1ns / 1ps

module trim_search
  import channel_pkg::*;
#(
    parameter int SETTLE_CYCLES = 256,
    parameter int PRIME_PASSES = 10
) (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       q,
    input  logic       busy,
    input  logic       deciding,
    output logic       start,
    output window_t    window,
    output logic [4:0] code,
    output logic       done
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
  logic [4:0] result;
  logic [4:0] bit_mask;
  logic       waiting;

  always_comb begin
    if (state == SEARCH) window = TRIAL;
    else window = PRIME;
  end

  // trial code is the result so far with the bit under test set
  assign code = state == SEARCH ? (result | bit_mask) : result;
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

        // one bit a trial, most significant first; q high means the pedestal is too large
        SEARCH: begin
          if (!waiting && !busy && !start) begin
            start <= 1'b1;
            waiting <= 1'b1;
          end else if (waiting && deciding) begin
            waiting <= 1'b0;
            if (!q) result <= result | bit_mask;
            bit_mask <= bit_mask >> 1;
            if (bit_mask == 5'b00001) state <= FINISHED;
          end
        end

        default: ;
      endcase
    end
  end

endmodule
