`timescale 1ns / 1ps

module channel_control_tb #(
    parameter int CHANNELS = 1
);

  localparam real SLOW_PERIOD_NS = 1000.0 / 0.95;
  localparam real FAST_PERIOD_NS = 1000.0 / 1.05;

  localparam int SETTLE_CYCLES = 256;
  localparam int PRIME_PASSES = 10;
  localparam int TRIALS = 5;
  localparam int HANDOVER_CYCLES = 2;
  localparam int EMPTY_CYCLES = 3;
  localparam int AUTOZERO_CYCLES = 4;
  localparam int GAP_CYCLES = 1;
  localparam int RESET_CYCLES = 2;
  localparam int EVALUATE_CYCLES = 24;
  localparam int STROBE_CYCLES = 1;
  localparam int FRAME_LATENCY = 3;
  localparam real EVALUATE_MIN_NS = 22000.0;

  localparam int TRIM_LIMIT_CYCLES = 2000;
  localparam int WINDOW_LIMIT_CYCLES = 40;

  // rst_n powers up unknown, so its first fall is an edge that the asynchronous reset must act on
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

  // one channel model a slice
  real offset_mv[CHANNELS];
  real vp_mv[CHANNELS];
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
    always @(channel.vp_mv) vp_mv[slice] = channel.vp_mv;
  end

  function automatic real pedestal_mv(input logic [4:0] level);
    return slices[0].channel.pedestal_mv(level);
  endfunction

  // clock, stopped by clock_run at whatever level it has
  real period_ns = SLOW_PERIOD_NS;
  logic clock_run = 1'b0;

  always begin
    #(period_ns / 2.0);
    if (clock_run) clk = ~clk;
  end

  // failures
  int failures = 0;
  int trims = 0;
  int frames_run = 0;
  string scenario = "start";

  task automatic fail(input string message);
    failures++;
    $display("FAIL at %0.3f us, clock period %0.1f ns, %s: %s", $realtime / 1000.0, period_ns, scenario, message);
  endtask

  function automatic string codes_text(input logic [5*CHANNELS-1:0] codes);
    string text;
    text = $sformatf("%0d", codes[4:0]);
    for (int slice = 1; slice < CHANNELS; slice++) text = $sformatf("%s %0d", text, codes[5*slice+:5]);
    return text;
  endfunction

  function automatic logic [4:0] trial_code(input logic [4:0] final_code, input int trial);
    logic [4:0] decided;
    decided = final_code & ~(5'b11111 >> trial);
    return decided | (5'b10000 >> trial);
  endfunction

  // output levels of each phase; park has the levels of the empty phase
  typedef enum int {
    NONE,
    EMPTY,
    AUTOZERO,
    GAP,
    RESET,
    INTEGRATE,
    TRIAL_GAP,
    EVALUATE,
    STROBE,
    ILLEGAL
  } level_t;

  function automatic level_t classify();
    case ({az, hold, rst, track, cmp_clk})
      5'b00110: return EMPTY;
      5'b11010: return AUTOZERO;
      5'b00010: return GAP;
      5'b00100: return RESET;
      5'b00000: return INTEGRATE;
      5'b01010: return TRIAL_GAP;
      5'b01000: return EVALUATE;
      5'b01001: return STROBE;
      default:  return ILLEGAL;
    endcase
  endfunction

  // monitor state
  int edges = 0;
  realtime last_rise_ns = 0.0;
  logic monitoring = 1'b0;
  level_t level = NONE, current = NONE, preceding = NONE;
  int run_length = 0;
  int primes = 0, trials = 0, windows = 0;
  logic request_pending = 1'b0;
  int request_edge = 0;
  int az_fall_edge = 0;
  realtime track_fall_ns = 0.0;
  logic [5*CHANNELS-1:0] held_code = '0;
  logic code_slipped = 1'b0;
  logic [5*CHANNELS-1:0] expected_code = '0;
  logic [5*CHANNELS-1:0] frozen_code = '0;
  logic done_seen = 1'b0;

  always @(posedge clk) begin
    edges++;
    last_rise_ns = $realtime;
  end

  always @(negedge rst_n) begin
    monitoring = 1'b0;
    primes = 0;
    trials = 0;
    windows = 0;
    request_pending = 1'b0;
    done_seen = 1'b0;
  end

  task automatic expect_length(input string name, input int length, input int wanted);
    if (length != wanted) fail($sformatf("%s lasted %0d cycles, expected %0d", name, length, wanted));
  endtask

  task automatic expect_next(input string name, input level_t next, input level_t wanted);
    if (next != wanted) fail($sformatf("%s was followed by %s, expected %s", name, next.name(), wanted.name()));
  endtask

  // judges a finished run of equal levels by its length and by the level that ends it
  task automatic judge(input level_t prior, input level_t finished, input int length, input level_t next);
    case (finished)
      EMPTY: begin
        expect_next("empty", next, AUTOZERO);
        if (prior == NONE) begin
          if (length < SETTLE_CYCLES + EMPTY_CYCLES)
            fail($sformatf("first auto-zero came %0d cycles after the reset, expected at least %0d",
                           length, SETTLE_CYCLES + EMPTY_CYCLES));
        end else if (prior == INTEGRATE) begin
          expect_length("empty after integration", length, EMPTY_CYCLES);
        end else if (trim_done !== 1'b1 && trials == 0 && primes == PRIME_PASSES) begin
          // the search spends one more cycle leaving the priming passes
          expect_length("hand-over and empty before the first trial", length, HANDOVER_CYCLES + EMPTY_CYCLES + 1);
        end else if (trim_done !== 1'b1) begin
          expect_length("hand-over and empty between trim windows", length, HANDOVER_CYCLES + EMPTY_CYCLES);
        end
      end

      AUTOZERO: begin
        expect_length("auto-zero", length, AUTOZERO_CYCLES);
        case (next)
          EMPTY: begin
            if (trim_done === 1'b1) fail("auto-zero without a gap after the trim");
            else if (trials > 0) fail("priming pass after a trial");
            primes++;
          end
          GAP: begin
            if (trim_done !== 1'b1) fail("frame window during the trim");
            windows++;
          end
          TRIAL_GAP: begin
            if (trim_done === 1'b1) fail("trial after the trim");
            else if (trials == 0 && primes != PRIME_PASSES)
              fail($sformatf("%0d priming passes before the first trial, expected %0d", primes, PRIME_PASSES));
            for (int slice = 0; slice < CHANNELS; slice++) begin
              if (trials < TRIALS && code[5*slice+:5] !== trial_code(expected_code[5*slice+:5], trials))
                fail($sformatf("trial %0d tried code %0d on slice %0d, expected %0d", trials + 1, code[5*slice+:5],
                               slice, trial_code(expected_code[5*slice+:5], trials)));
            end
            trials++;
            held_code = code;
            code_slipped = 1'b0;
          end
          default: fail($sformatf("auto-zero was followed by %s", next.name()));
        endcase
      end

      GAP: begin
        expect_length("gap", length, GAP_CYCLES);
        expect_next("gap", next, RESET);
      end

      RESET: begin
        expect_length("reset", length, RESET_CYCLES);
        expect_next("reset", next, INTEGRATE);
      end

      INTEGRATE: expect_next("integration", next, EMPTY);

      TRIAL_GAP: begin
        expect_length("trial gap", length, GAP_CYCLES);
        expect_next("trial gap", next, EVALUATE);
      end

      EVALUATE: begin
        expect_length("evaluation", length, EVALUATE_CYCLES);
        expect_next("evaluation", next, STROBE);
      end

      STROBE: begin
        expect_length("strobe", length, STROBE_CYCLES);
        expect_next("strobe", next, EMPTY);
      end

      default: ;
    endcase
  endtask

  task automatic expect_pedestals(input string moment, input logic [5*CHANNELS-1:0] codes);
    for (int slice = 0; slice < CHANNELS; slice++) begin
      if (vp_mv[slice] != pedestal_mv(codes[5*slice+:5]))
        fail($sformatf("vp of slice %0d holds %0.2f mV %s, expected %0.2f mV for code %0d", slice, vp_mv[slice],
                       moment, pedestal_mv(codes[5*slice+:5]), codes[5*slice+:5]));
    end
  endtask

  // one sample a cycle, in the middle of the low phase
  always @(negedge clk) begin
    if (rst_n === 1'b1) begin
      level = classify();

      if (!monitoring) begin
        monitoring = 1'b1;
        preceding = NONE;
        current = level;
        run_length = 1;
        if (level == ILLEGAL) fail($sformatf("output levels %b after the reset", {az, hold, rst, track, cmp_clk}));
      end else if (level == current) begin
        run_length++;
      end else begin
        judge(preceding, current, run_length, level);
        if (level == ILLEGAL)
          fail($sformatf("output levels %b (az hold rst track cmp_clk)", {az, hold, rst, track, cmp_clk}));

        // a frame window starts a fixed number of cycles after its request
        if (level == AUTOZERO && trim_done === 1'b1) begin
          if (!request_pending) fail("frame window without a request");
          else if (edges - request_edge != FRAME_LATENCY + EMPTY_CYCLES)
            fail($sformatf("auto-zero started %0d cycles after the frame request, expected %0d",
                           edges - request_edge, FRAME_LATENCY + EMPTY_CYCLES));
          request_pending = 1'b0;
        end

        // the pedestal held on Cp is the code's
        if (level == INTEGRATE) expect_pedestals("in integration", code);
        if (level == STROBE) expect_pedestals("at the strobe", held_code);

        preceding = current;
        current = level;
        run_length = 1;
      end

      // trial code from the trial gap to the strobe
      if ((level == TRIAL_GAP || level == EVALUATE || level == STROBE) && code !== held_code && !code_slipped) begin
        fail($sformatf("code moved from %s to %s during a trial", codes_text(held_code), codes_text(code)));
        code_slipped = 1'b1;
      end

      // final code after the trim
      if (trim_done === 1'b1) begin
        if (!done_seen) begin
          done_seen = 1'b1;
          frozen_code = code;
        end else if (code !== frozen_code) begin
          fail($sformatf("code moved from %s to %s after the trim", codes_text(frozen_code), codes_text(code)));
          frozen_code = code;
        end
      end else if (trim_done !== 1'b0) begin
        fail("trim_done unknown");
      end

    end
  end

  // park levels while rst_n is low, clock running or not: S1 and S2 on, S3 off and Sp tracking
  task automatic expect_park(input string moment);
    if ({az, hold, rst, track, cmp_clk} !== 5'b00110 || code !== '0 || trim_done !== 1'b0)
      fail($sformatf("az hold rst track cmp_clk %b, code %s and trim_done %b %s, expected 00110, 0 and 0",
                     {az, hold, rst, track, cmp_clk}, codes_text(code), trim_done, moment));
  endtask

  always @(negedge rst_n) begin
    #1;
    if (rst_n === 1'b0) expect_park("1 ns after rst_n fell");
  end

  always @(negedge clk) if (rst_n === 1'b0) expect_park("with rst_n low");

  // the trim ends on the last strobe
  always @(posedge trim_done) begin
    if (rst_n === 1'b1) begin
      if (trials != TRIALS) fail($sformatf("trim ended after %0d trials, expected %0d", trials, TRIALS));
      if (current != STROBE) fail($sformatf("trim ended after %s, expected the last strobe", current.name()));
    end
  end

  always @(negedge trim_done) if (rst_n === 1'b1) fail("trim_done fell without a reset");

  // S1 and S3 both follow rst, so the logic keeps them apart as long as rst is known and moves only on a
  // rising edge; their break-before-make is in the drivers of the switches cell
  always @(az or hold or rst or track or cmp_clk or code or trim_done) begin
    if (rst_n === 1'b1 && $realtime != last_rise_ns) fail("an output moved away from a rising clock edge");
  end

  // track falls one cycle after az, and the evaluation that follows is long enough
  always @(negedge az) az_fall_edge = edges;

  always @(negedge track) begin
    track_fall_ns = $realtime;
    if (rst_n === 1'b1 && edges - az_fall_edge != 1)
      fail($sformatf("track fell %0d cycles after az, expected 1", edges - az_fall_edge));
  end

  always @(posedge cmp_clk) begin
    if (rst_n === 1'b1 && $realtime - track_fall_ns < EVALUATE_MIN_NS)
      fail($sformatf("evaluation lasted %0.2f us, expected at least %0.2f us", ($realtime - track_fall_ns) / 1000.0,
                     EVALUATE_MIN_NS / 1000.0));
  end

  // frame requests after the trim
  always @(posedge frame) begin
    if (rst_n === 1'b1 && trim_done === 1'b1) begin
      if (request_pending) fail("frame requested before the last one was served");
      request_pending = 1'b1;
      request_edge = edges;
    end
  end

  // trim cases: slice 0 takes them in order and slice k the list rotated by k times a CHANNELS-th of its length, so
  // every slice meets every case at each clock
  real case_offset_mv[$];
  logic [4:0] case_code[$];
  int case_index;
  int sweep_cases;

  task automatic add_case(input real case_mv, input logic [4:0] code_wanted);
    case_offset_mv.push_back(case_mv);
    case_code.push_back(code_wanted);
  endtask

  function automatic int slice_case(input int slice);
    return (case_index + slice * case_offset_mv.size() / CHANNELS) % case_offset_mv.size();
  endfunction

  function automatic string offsets_text();
    string text;
    text = $sformatf("%0.3f", case_offset_mv[slice_case(0)]);
    for (int slice = 1; slice < CHANNELS; slice++)
      text = $sformatf("%s, %0.3f", text, case_offset_mv[slice_case(slice)]);
    return {text, " mV"};
  endfunction

  task automatic set_offsets();
    for (int slice = 0; slice < CHANNELS; slice++) begin
      offset_mv[slice] = case_offset_mv[slice_case(slice)];
      expected_code[5*slice+:5] = case_code[slice_case(slice)];
      for (int other = 0; other < slice; other++)
        if (offset_mv[other] == offset_mv[slice]) fail($sformatf("slices %0d and %0d share an offset", other, slice));
    end
    ->offsets_set;
  endtask

  // stimulus
  task automatic start_trim();
    @(negedge clk);
    #(period_ns / 4.0) rst_n = 1'b0;
    set_offsets();
    repeat (3) @(negedge clk);
    #(period_ns / 4.0) rst_n = 1'b1;
  endtask

  task automatic finish_trim();
    int waited;
    waited = 0;
    while (trim_done !== 1'b1 && waited < TRIM_LIMIT_CYCLES) begin
      @(posedge clk);
      waited++;
    end
    if (trim_done !== 1'b1) begin
      fail($sformatf("trim not finished after %0d cycles", TRIM_LIMIT_CYCLES));
    end else begin
      for (int slice = 0; slice < CHANNELS; slice++) begin
        if (code[5*slice+:5] !== expected_code[5*slice+:5])
          fail($sformatf("final code %0d on slice %0d for %0.3f mV of offset, expected %0d", code[5*slice+:5], slice,
                         offset_mv[slice], expected_code[5*slice+:5]));
      end
    end

    // nothing may start without a frame request
    repeat (20) @(posedge clk);
    trims++;
    case_index++;
  endtask

  task automatic trim();
    scenario = $sformatf("trim of %s", offsets_text());
    start_trim();
    finish_trim();
  endtask

  task automatic request_frame();
    @(negedge clk);
    #(period_ns / 4.0) frame = 1'b1;
    repeat (3) @(negedge clk);
    #(period_ns / 4.0) frame = 1'b0;
  endtask

  task automatic wait_for_integration();
    int waited;
    waited = 0;
    while (classify() != INTEGRATE && waited < WINDOW_LIMIT_CYCLES) begin
      @(posedge clk);
      waited++;
    end
    if (classify() != INTEGRATE) fail($sformatf("no integration within %0d cycles", WINDOW_LIMIT_CYCLES));
  endtask

  task automatic pause_clock(input logic stop_level, input real pause_ns);
    if (stop_level) @(posedge clk);
    else @(negedge clk);
    clock_run = 1'b0;
    #(pause_ns);
    clock_run = 1'b1;
  endtask

  // frames after the trim: the clock runs on through one integration and stops low and high in others
  task automatic run_frames();
    int served;
    scenario = "frames after the trim";
    served = windows;

    request_frame();
    wait_for_integration();
    repeat (50) @(posedge clk);

    request_frame();
    wait_for_integration();
    pause_clock(1'b0, 300000.0);
    repeat (2) @(posedge clk);

    request_frame();
    wait_for_integration();
    pause_clock(1'b1, 250000.0);
    repeat (2) @(posedge clk);

    request_frame();
    wait_for_integration();
    repeat (5) @(posedge clk);

    if (windows - served != 4) fail($sformatf("%0d frame windows for 4 requests", windows - served));
    frames_run += windows - served;
  endtask

  // a frame requested during the settling, the priming passes and a trial is ignored
  task automatic frames_during_trim();
    int waited;
    scenario = $sformatf("frames requested during the trim of %s", offsets_text());
    start_trim();

    repeat (100) @(posedge clk);
    request_frame();

    waited = 0;
    while (primes < 3 && waited < TRIM_LIMIT_CYCLES) begin
      @(posedge clk);
      waited++;
    end
    request_frame();

    waited = 0;
    while (!(trials == 2 && classify() == EVALUATE) && waited < TRIM_LIMIT_CYCLES) begin
      @(posedge clk);
      waited++;
    end
    request_frame();

    finish_trim();
  endtask

  // a frame that rises in the last strobe passes the synchroniser after the trim is done, and is served
  task automatic frame_at_trim_end();
    int waited, served;
    scenario = $sformatf("a frame requested in the last strobe of the trim of %s", offsets_text());
    start_trim();

    waited = 0;
    while (!(trials == TRIALS && classify() == STROBE) && waited < TRIM_LIMIT_CYCLES) begin
      @(negedge clk);
      waited++;
    end
    served = windows;
    if (trim_done !== 1'b0) fail("the trim ended before its last strobe");
    #(period_ns / 4.0) frame = 1'b1;
    request_pending = 1'b1;
    request_edge = edges;
    repeat (3) @(negedge clk);
    #(period_ns / 4.0) frame = 1'b0;

    finish_trim();
    wait_for_integration();
    if (windows - served != 1) fail($sformatf("%0d frame windows for the request at the trim's end", windows - served));
    frames_run += windows - served;
  endtask

  // resets in a priming pass and in a trial, each followed by a whole trim
  task automatic resets_during_trim();
    int waited;
    scenario = $sformatf("resets during the trim of %s", offsets_text());
    start_trim();

    waited = 0;
    while (primes < 3 && waited < TRIM_LIMIT_CYCLES) begin
      @(posedge clk);
      waited++;
    end
    start_trim();

    waited = 0;
    while (!(trials == 3 && classify() == EVALUATE) && waited < TRIM_LIMIT_CYCLES) begin
      @(posedge clk);
      waited++;
    end
    start_trim();
    finish_trim();
  endtask

  // a reset while the clock is stopped in an integration, then a whole trim
  task automatic reset_while_stopped();
    scenario = $sformatf("a reset with the clock stopped, then the trim of %s", offsets_text());
    request_frame();
    wait_for_integration();
    @(negedge clk);
    clock_run = 1'b0;
    #(10.0 * period_ns) rst_n = 1'b0;
    set_offsets();
    #(10.0 * period_ns) rst_n = 1'b1;
    #(10.0 * period_ns) clock_run = 1'b1;
    finish_trim();
  endtask

  task automatic list_cases();
    real level_mv;

    // the middle of each code's step and both of its edges, then offsets beyond the span
    for (int level = 0; level < 32; level++) begin
      level_mv = -pedestal_mv(level[4:0]);
      add_case(level_mv - 0.1, level[4:0]);
      add_case(level_mv - 0.005, level[4:0]);
      add_case(level_mv - 0.195, level[4:0]);
    end
    add_case(3.3, 5'd0);
    add_case(10.0, 5'd0);
    add_case(-3.3, 5'd31);
    add_case(-10.0, 5'd31);
    sweep_cases = case_offset_mv.size();

    // in the order of run_clock's last five trims
    add_case(-1.2, 5'd21);
    add_case(0.9, 5'd11);
    add_case(0.45, 5'd13);
    add_case(-0.35, 5'd17);
    add_case(2.05, 5'd5);
  endtask

  task automatic run_clock(input real clock_period_ns);
    clock_run = 1'b0;
    #(2.0 * period_ns);
    period_ns = clock_period_ns;
    clock_run = 1'b1;

    case_index = 0;
    repeat (sweep_cases) trim();

    frames_during_trim();
    run_frames();
    frame_at_trim_end();
    trim();
    run_frames();
    resets_during_trim();
    reset_while_stopped();
    if (case_index != case_offset_mv.size())
      fail($sformatf("ran %0d of the %0d trim cases", case_index, case_offset_mv.size()));
  endtask

  initial begin
    string slices_text;
    slices_text = CHANNELS == 1 ? "slice" : "slices";
    list_cases();
    #1 rst_n = 1'b0;
    run_clock(SLOW_PERIOD_NS);
    run_clock(FAST_PERIOD_NS);

    $display("ran %0d trims and %0d frames at clock periods of %0.1f and %0.1f ns on %0d %s", trims, frames_run,
             SLOW_PERIOD_NS, FAST_PERIOD_NS, CHANNELS, slices_text);
    $display("failures = %0d", failures);
    $finish(0);
  end

endmodule
