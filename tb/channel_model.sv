`timescale 1ns / 1ps

module channel_model #(
    parameter real STEP_MV = 0.2,
    parameter real DRIVER_DELAY_NS = 2.0,
    parameter real TAP_DELAY_NS = 100.0,
    parameter real COMPARATOR_DELAY_NS = 20.0
) (
    input  logic       az,
    input  logic       track,
    input  logic       cmp_clk,
    input  logic [4:0] code,
    output logic       q
);

  // residual input offset after auto-zero, set by the bench
  real offset_mv = 0.0;

  real tap_mv = 0.0;
  real vp_mv = 0.0;

  function automatic real pedestal_mv(input logic [4:0] level);
    return ($itor(level) - 15.5) * STEP_MV;
  endfunction

  logic sp;

  assign #(DRIVER_DELAY_NS) sp = track;

  // ladder tap, the centre while az is high
  always @(az or code) tap_mv <= #(TAP_DELAY_NS) (az ? 0.0 : pedestal_mv(code));

  // Cp follows the tap through Sp and holds it once Sp opens
  always @(sp or tap_mv) if (sp === 1'b1) vp_mv = tap_mv;

  // the open-loop ramp leaves h with the sign of the offset plus the held pedestal, and the latch keeps the
  // decision until the next strobe. q powers up unknown, so the logic must not read it before a strobe.
  always @(posedge cmp_clk) q <= #(COMPARATOR_DELAY_NS) (offset_mv + vp_mv > 0.0);

endmodule
