// -----------------------------------------------------------------------------
// phase_sequencer_tb.sv    self-checking sequencer bench, ranges and overrange
// -----------------------------------------------------------------------------

`timescale 1ns / 1ps

module phase_sequencer_tb;

  localparam int  PERIOD      = 1000;
  localparam int  RELEASES    = 10;
  localparam int  HOLD        = 2;
  localparam int  SHOWN       = 10;
  localparam int  PULSE_START = 300;
  localparam int  PULSE_WIDTH = 200;
  localparam int  PULSE_ODDS  = 8;
  localparam int  SEED        = 1729;

  // Levels per frame cycle, cycle 0 on the left. Ranges 0 and 2 end at
  // cycle 15, and code 3 runs as code 0.
  //                                     0    4    8    12   16   20   24   28
  localparam logic [0:31] RST_0    = 32'b1111_1000_0000_0000_0000_0000_0000_0000;
  localparam logic [0:31] CLAMP_0  = 32'b0000_0110_0000_0000_0000_0000_0000_0000;
  localparam logic [0:31] SAMPLE_0 = 32'b0000_0011_1111_1110_0000_0000_0000_0000;
  localparam logic [0:31] RST_1    = 32'b1111_1111_1111_1000_0000_0000_0000_0000;
  localparam logic [0:31] CLAMP_1  = 32'b0000_0000_0000_0110_0000_0000_0000_0000;
  localparam logic [0:31] SAMPLE_1 = 32'b0000_0000_0000_0011_1111_1111_1111_1110;
  localparam logic [0:31] RST_2    = 32'b1111_1111_1000_0000_0000_0000_0000_0000;
  localparam logic [0:31] CLAMP_2  = 32'b0000_0000_0110_0000_0000_0000_0000_0000;
  localparam logic [0:31] SAMPLE_2 = 32'b0000_0000_0011_1110_0000_0000_0000_0000;
  localparam logic [0:31] VALID    = 32'b1111_1000_0000_0000_0000_0000_0000_0000;

  // rst, clamp, sample, valid and over while rst_n is low
  localparam logic [4:0] RESET_LEVELS = 5'b10000;

  logic       clk        = 1'b0;
  logic       rst_n;
  logic [1:0] range_code = 2'd0;
  logic       crossing   = 1'b0;
  logic       trip       = 1'b0;
  logic       rst;
  logic       clamp;
  logic       sample;
  logic       valid;
  logic       over;

  phase_sequencer dut (
    .clk    (clk),
    .rst_n  (rst_n),
    .range  (range_code),
    .trip   (trip),
    .rst    (rst),
    .clamp  (clamp),
    .sample (sample),
    .valid  (valid),
    .over   (over)
  );

  always #(PERIOD / 2) clk = ~clk;

  // Detector stub
  // The latch reads the sequencer's own phases, as the analog detector does.
  always @(rst or clamp or sample or crossing)
    if (rst)
      trip = 1'b0;
    else if (crossing && (clamp || sample))
      trip = 1'b1;

  // ---------------------------------------------------------------------------
  // Reference model
  // ---------------------------------------------------------------------------

  bit         held       = 1'b1;
  bit         first_edge = 1'b0;
  int         shape      = 0;
  int         cycle      = 0;
  int         frame      = 0;
  bit         changed    = 1'b0;
  bit         latch      = 1'b0;
  bit         over_level = 1'b0;

  function automatic int shape_of(input logic [1:0] code);
    return code == 2'd3 ? 0 : int'(code);
  endfunction

  function automatic int frame_length(input int of_shape);
    return of_shape == 1 ? 32 : 16;
  endfunction

  // rst, clamp and sample in a cycle of a frame
  function automatic logic [2:0] phases(input int of_shape, input int at_cycle);
    case (of_shape)
      1:       return {RST_1[at_cycle], CLAMP_1[at_cycle], SAMPLE_1[at_cycle]};
      2:       return {RST_2[at_cycle], CLAMP_2[at_cycle], SAMPLE_2[at_cycle]};
      default: return {RST_0[at_cycle], CLAMP_0[at_cycle], SAMPLE_0[at_cycle]};
    endcase
  endfunction

  function automatic logic [4:0] expected();
    logic [2:0] now;
    if (held)
      return RESET_LEVELS;
    now = phases(shape, cycle);
    return {now, VALID[cycle] && frame > 0 && !changed, over_level};
  endfunction

  always @(negedge rst_n)
    held = 1'b1;

  always @(posedge rst_n) begin
    held       = 1'b0;
    first_edge = 1'b1;
    cycle      = 0;
    frame      = 0;
    changed    = 1'b0;
    latch      = 1'b0;
    over_level = 1'b0;
  end

  // Edge
  // The time from the release to the first edge is cycle 0 of frame 0, and the
  // range is taken at that first edge.
  always @(posedge clk) begin : edge_count
    logic [2:0] now;
    if (!held) begin
      if (first_edge) begin
        shape      = shape_of(range_code);
        cycle      = 1;
        first_edge = 1'b0;
      end else if (cycle == frame_length(shape) - 1) begin
        over_level = latch;
        changed    = shape_of(range_code) != shape;
        shape      = shape_of(range_code);
        cycle      = 0;
        frame++;
      end else begin
        cycle++;
      end
      now = phases(shape, cycle);
      if (now[2])
        latch = 1'b0;
    end
  end

  // Detector latch
  always @(posedge crossing) begin : detector
    logic [2:0] now;
    now = phases(shape, cycle);
    if (!held && !now[2] && (now[1] || now[0]))
      latch = 1'b1;
  end

  // ---------------------------------------------------------------------------
  // Checks
  // ---------------------------------------------------------------------------

  logic [4:0] wrong           = '0;
  int         cycles_checked  = 0;
  int         failures        = 0;
  int         unknown_outputs = 0;
  int         range_changes   = 0;
  int         crossings       = 0;

  function automatic string output_name(input int index);
    case (index)
      4:       return "rst";
      3:       return "clamp";
      2:       return "sample";
      1:       return "valid";
      default: return "over";
    endcase
  endfunction

  task automatic look();
    logic [4:0] got;
    logic [4:0] want;
    got  = {rst, clamp, sample, valid, over};
    want = expected();
    for (int index = 4; index >= 0; index--) begin
      if ($isunknown(got[index]))
        unknown_outputs++;
      if (got[index] !== want[index]) begin
        if (!wrong[index] && failures + $countones(wrong) < SHOWN) begin
          if (held)
            $display("mismatch at %t, in reset: %s expected %b, got %b",
                     $realtime, output_name(index), want[index], got[index]);
          else
            $display("mismatch at %t, range %0d frame %0d cycle %0d: %s expected %b, got %b",
                     $realtime, shape, frame, cycle, output_name(index),
                     want[index], got[index]);
        end
        wrong[index] = 1'b1;
      end
    end
  endtask

  task automatic close_cycle();
    failures += $countones(wrong);
    wrong = '0;
    cycles_checked++;
  endtask

  // Every cycle is looked at 1 ns after its rising edge and 1 ns before the
  // next, and 1 ns after every change of rst_n.
  always @(posedge clk) begin
    #1 look();
    #(PERIOD - 2) look();
    close_cycle();
  end

  always @(rst_n)
    if ($realtime > 0)
      #1 look();

  // ---------------------------------------------------------------------------
  // Stimulus helpers
  // ---------------------------------------------------------------------------

  // Waits for the edge that starts the given cycle. The model is read half a
  // nanosecond after the edge, once it has counted it.
  task automatic wait_cycle(input int target);
    do begin
      @(posedge clk);
      #0.5;
    end while (held || cycle != target);
  endtask

  task automatic pulse_now();
    #(PULSE_START - 0.5) crossing = 1'b1;
    crossings++;
    #(PULSE_WIDTH) crossing = 1'b0;
  endtask

  task automatic set_range(input logic [1:0] code);
    if (code != range_code)
      range_changes++;
    range_code = code;
  endtask

  // A range change at an offset into a cycle, then until the start of the
  // second frame after it
  task automatic change_range(input logic [1:0] code, input int target, input real offset);
    wait_cycle(target);
    #(offset - 0.5) set_range(code);
    repeat (2)
      wait_cycle(0);
  endtask

  // Random detector crossings, one cycle in PULSE_ODDS, while enabled
  bit     random_crossings = 1'b0;
  integer draw             = SEED;

  always @(posedge clk)
    if (random_crossings && !held && $unsigned($random(draw)) % PULSE_ODDS == 0) begin
      #0.5 pulse_now();
    end

  // ---------------------------------------------------------------------------
  // Stimulus
  // ---------------------------------------------------------------------------

  // Range codes in an order that takes every change between two codes once
  logic [1:0] tour [12] = '{2'd1, 2'd0, 2'd2, 2'd0, 2'd3, 2'd1,
                            2'd2, 2'd1, 2'd3, 2'd2, 2'd3, 2'd0};

  int mid_window [3] = '{10, 22, 12};

  initial begin
    $timeformat(-9, 3, " ns", 0);

    // rst_n goes from X to 0 in the NBA region at time 0. The order of
    // processes at time 0 is not defined, and a blocking write that came
    // before the flip-flops wait on rst_n would leave them X until a clock edge.
    rst_n <= 1'b0;
    #0.001 look();
    #(PERIOD / 2 - 2) look();
    close_cycle();
    repeat (HOLD) @(posedge clk);

    // Releases at ten phases of the clock, in every range code, each with
    // crossings in cycle 14 of frames 0 and 2 and a reset in a different cycle
    // of frame 3
    for (int release_index = 0; release_index < RELEASES; release_index++) begin
      set_range(release_index % 4);
      @(posedge clk);
      #(50 + 100 * release_index) rst_n = 1'b1;
      wait_cycle(14);
      pulse_now();
      repeat (2)
        wait_cycle(0);
      wait_cycle(14);
      pulse_now();
      wait_cycle(0);
      if ((3 + 5 * release_index) % 16 != 0)
        wait_cycle((3 + 5 * release_index) % 16);
      #(975 - 100 * release_index - 0.5) rst_n = 1'b0;
      repeat (HOLD) @(posedge clk);
    end

    // Crossings in every cycle of a frame in turn, in each range code
    @(posedge clk);
    #500 rst_n = 1'b1;
    for (int code = 0; code < 4; code++) begin
      wait_cycle(1);
      set_range(code);
      for (int target = 0; target < frame_length(shape_of(code)); target++) begin
        wait_cycle(0);
        if (target > 0)
          wait_cycle(target);
        pulse_now();
      end
      repeat (2)
        wait_cycle(0);
    end

    // Range changes early, mid-window, in the last cycle, 2 ns before the
    // frame's start and 2 ns after it, every change between codes at each
    random_crossings = 1'b1;
    for (int when = 0; when < 5; when++) begin
      for (int step = 0; step < 12; step++) begin
        case (when)
          0: change_range(tour[step], 1, 300);
          1: change_range(tour[step], mid_window[shape], 500);
          2: change_range(tour[step], frame_length(shape) - 1, 500);
          3: change_range(tour[step], frame_length(shape) - 1, 998);
          default: change_range(tour[step], 0, 2);
        endcase
      end
    end

    // A change and its return within one frame, and a change in the frame
    // after a change
    wait_cycle(3);
    set_range(2'd1);
    wait_cycle(9);
    set_range(2'd0);
    repeat (2)
      wait_cycle(0);
    wait_cycle(7);
    set_range(2'd2);
    wait_cycle(0);
    wait_cycle(5);
    set_range(2'd1);
    repeat (3)
      wait_cycle(0);

    // Changes right after the release of rst_n, before the first edge and
    // just after it
    for (int case_index = 0; case_index < 4; case_index++) begin
      @(posedge clk);
      #400 rst_n = 1'b0;
      repeat (HOLD) @(posedge clk);
      set_range(case_index);
      #300 rst_n = 1'b1;
      if (case_index % 2 == 0) begin
        #20 set_range(case_index ^ 2'd1);
      end else begin
        @(posedge clk);
        #2 set_range(case_index ^ 2'd3);
      end
      repeat (3)
        wait_cycle(0);
    end
    random_crossings = 1'b0;
    wait_cycle(6);

    $display("phase_sequencer_tb: %0d releases, %0d range changes, %0d crossings",
             RELEASES + 5, range_changes, crossings);
    $display("cycles_checked = %0d", cycles_checked);
    $display("failures = %0d", failures);
    $display("unknown_outputs = %0d", unknown_outputs);
    $finish;
  end

endmodule
