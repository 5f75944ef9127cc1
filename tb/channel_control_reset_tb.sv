`timescale 1ns / 1ps

module channel_control_reset_tb #(
    parameter int CHANNELS = 1
);

  localparam real PERIOD_NS = 1000.0;
  localparam int TRIM_LIMIT_CYCLES = 2000;
  localparam int OUTPUTS = 6 + 5 * CHANNELS;

  // rst_n powers up unknown and falls at 1 ns, before the first clock edge
  logic clk = 1'b0;
  logic rst_n;
  logic frame = 1'b0;
  wire [CHANNELS-1:0] q;
  logic az, hold, rst, track, cmp_clk, trim_done;
  logic [5*CHANNELS-1:0] code;

  channel_control #(
      .CHANNELS(CHANNELS)
  ) dut (
      .*
  );

  // q comes from the models' latches, which power up unknown
  real offset_mv[CHANNELS];
  event offsets_set;

  for (genvar slice = 0; slice < CHANNELS; slice++) begin : slices
    channel_model channel (
        .az,
        .track,
        .cmp_clk,
        .code(code[5*slice+:5]),
        .q(q[slice])
    );

    always @(offsets_set) channel.offset_mv = offset_mv[slice];
  end

  // slices 0.45 mV apart
  task automatic set_offsets(input real first_mv);
    for (int slice = 0; slice < CHANNELS; slice++) offset_mv[slice] = first_mv - 0.45 * slice;
    ->offsets_set;
  endtask

  always #(PERIOD_NS / 2.0) clk = ~clk;

  // every output bit at every clock edge once rst_n has fallen, and 1 ns after it falls
  logic asserted = 1'b0;
  logic [OUTPUTS-1:0] outputs;
  logic [OUTPUTS-1:0] unknown = '0;
  realtime first_unknown_ns[OUTPUTS];
  string names[OUTPUTS];

  assign outputs = {az, hold, rst, track, cmp_clk, code, trim_done};

  task automatic look_for_unknowns();
    for (int bit_index = 0; bit_index < OUTPUTS; bit_index++) begin
      if (outputs[bit_index] !== 1'b0 && outputs[bit_index] !== 1'b1 && !unknown[bit_index]) begin
        unknown[bit_index] = 1'b1;
        first_unknown_ns[bit_index] = $realtime;
      end
    end
  endtask

  always @(clk) if (asserted) look_for_unknowns();

  always @(negedge rst_n) begin
    asserted = 1'b1;
    #1 look_for_unknowns();
  end

  task automatic release_reset();
    @(negedge clk);
    #(PERIOD_NS / 4.0) rst_n = 1'b1;
  endtask

  task automatic wait_for_trim();
    int waited;
    waited = 0;
    while (trim_done !== 1'b1 && waited < TRIM_LIMIT_CYCLES) begin
      @(posedge clk);
      waited++;
    end
    if (trim_done !== 1'b1) $fatal(1, "trim not finished after %0d cycles", TRIM_LIMIT_CYCLES);
  endtask

  task automatic request_frame();
    @(negedge clk);
    #(PERIOD_NS / 4.0) frame = 1'b1;
    repeat (3) @(negedge clk);
    #(PERIOD_NS / 4.0) frame = 1'b0;
    repeat (30) @(posedge clk);
  endtask

  initial begin
    int count;
    names[0] = "trim_done";
    for (int bit_index = 0; bit_index < 5 * CHANNELS; bit_index++)
      names[1+bit_index] = $sformatf("code[%0d]", bit_index);
    names[OUTPUTS-5] = "cmp_clk";
    names[OUTPUTS-4] = "track";
    names[OUTPUTS-3] = "rst";
    names[OUTPUTS-2] = "hold";
    names[OUTPUTS-1] = "az";
    set_offsets(0.7);

    // power-up reset, then a trim and two frames
    #1 rst_n = 1'b0;
    repeat (5) @(posedge clk);
    release_reset();
    wait_for_trim();
    request_frame();
    request_frame();

    // resets during an integration and in the middle of a trial
    set_offsets(-1.3);
    @(negedge clk);
    #(PERIOD_NS / 4.0) rst_n = 1'b0;
    repeat (3) @(posedge clk);
    release_reset();
    wait (track === 1'b0);
    @(negedge clk);
    #(PERIOD_NS / 4.0) rst_n = 1'b0;
    repeat (3) @(posedge clk);
    release_reset();
    wait_for_trim();
    request_frame();

    count = 0;
    for (int bit_index = OUTPUTS - 1; bit_index >= 0; bit_index--) begin
      if (unknown[bit_index]) begin
        count++;
        $display("%s unknown from %0.3f us", names[bit_index], first_unknown_ns[bit_index] / 1000.0);
      end
    end
    $display("unknown_outputs = %0d", count);
    $finish(0);
  end

endmodule
