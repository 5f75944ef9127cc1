`timescale 1ns / 1ps

module frame_sequencer
  import channel_pkg::*;
#(
    parameter int EMPTY_CYCLES = 3,
    parameter int AUTOZERO_CYCLES = 4,
    parameter int GAP_CYCLES = 1,
    parameter int RESET_CYCLES = 2,
    parameter int EVALUATE_CYCLES = 24
) (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       start,
    input  window_t    window,
    output logic       az,
    output logic       hold,
    output logic       rst,
    output logic       track,
    output logic       cmp_clk,
    output logic       busy,
    output logic       deciding
);

  typedef enum logic [2:0] {
    PARK,
    EMPTY,
    AUTOZERO,
    GAP,
    RESET,
    INTEGRATE,
    EVALUATE,
    STROBE
  } phase_t;

  // the counter spans the longest phase
  localparam int OPENING_LONGEST = EMPTY_CYCLES > AUTOZERO_CYCLES ? EMPTY_CYCLES : AUTOZERO_CYCLES;
  localparam int CLOSING_LONGEST = GAP_CYCLES > RESET_CYCLES ? GAP_CYCLES : RESET_CYCLES;
  localparam int WINDOW_LONGEST = OPENING_LONGEST > CLOSING_LONGEST ? OPENING_LONGEST : CLOSING_LONGEST;
  localparam int LONGEST_PHASE = EVALUATE_CYCLES > WINDOW_LONGEST ? EVALUATE_CYCLES : WINDOW_LONGEST;
  localparam int COUNT_BITS = $clog2(LONGEST_PHASE);

  phase_t phase, phase_next;
  window_t kind, kind_next;
  logic [COUNT_BITS-1:0] count, count_next;

  function automatic logic [COUNT_BITS-1:0] last_cycle(input phase_t p);
    case (p)
      EMPTY:    return COUNT_BITS'(EMPTY_CYCLES - 1);
      AUTOZERO: return COUNT_BITS'(AUTOZERO_CYCLES - 1);
      GAP:      return COUNT_BITS'(GAP_CYCLES - 1);
      RESET:    return COUNT_BITS'(RESET_CYCLES - 1);
      EVALUATE: return COUNT_BITS'(EVALUATE_CYCLES - 1);
      default:  return '0;
    endcase
  endfunction

  // phase order
  always_comb begin
    phase_next = phase;
    kind_next = kind;
    count_next = count + 1'b1;

    if (phase == PARK || phase == INTEGRATE) begin
      count_next = '0;
      if (start) begin
        phase_next = EMPTY;
        kind_next = window;
      end
    end else if (count == last_cycle(phase)) begin
      count_next = '0;
      case (phase)
        EMPTY:    phase_next = AUTOZERO;
        AUTOZERO: begin
          if (kind == PRIME) phase_next = PARK;
          else phase_next = GAP;
        end
        GAP: begin
          if (kind == TRIAL) phase_next = EVALUATE;
          else phase_next = RESET;
        end
        RESET:    phase_next = INTEGRATE;
        EVALUATE: phase_next = STROBE;
        default:  phase_next = PARK;
      endcase
    end
  end

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      phase <= PARK;
      kind <= FRAME;
      count <= '0;
    end else begin
      phase <= phase_next;
      kind <= kind_next;
      count <= count_next;
    end
  end

  // switch levels, registered from the next phase so that no decode glitch reaches a gate driver
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      az <= 1'b0;
      hold <= 1'b0;
      rst <= 1'b1;
      track <= 1'b1;
      cmp_clk <= 1'b0;
    end else begin
      az <= phase_next == AUTOZERO;
      hold <= phase_next == AUTOZERO || phase_next == EVALUATE || phase_next == STROBE ||
              (phase_next == GAP && kind_next == TRIAL);
      rst <= phase_next == PARK || phase_next == EMPTY || phase_next == RESET;
      track <= phase_next == PARK || phase_next == EMPTY || phase_next == AUTOZERO || phase_next == GAP;
      cmp_clk <= phase_next == STROBE;
    end
  end

  assign busy = phase != PARK && phase != INTEGRATE;
  assign deciding = phase == STROBE;

endmodule
