// -----------------------------------------------------------------------------
// phase_sequencer_tb.sv    self-checking sequencer bench with reset phases
// -----------------------------------------------------------------------------

`timescale 1ns / 1ps

module phase_sequencer_tb;

  localparam int PERIOD   = 1000;
  localparam int RELEASES = 10;
  localparam int FRAMES   = 3;
  localparam int HOLD     = 2;
  localparam int SHOWN    = 10;

  // Levels per frame cycle, cycle 0 on the left
  localparam logic [0:15] RST_LEVELS    = 16'b1111_1000_0000_0000;
  localparam logic [0:15] CLAMP_LEVELS  = 16'b0000_0110_0000_0000;
  localparam logic [0:15] SAMPLE_LEVELS = 16'b0000_0011_1111_1110;
  localparam logic [0:15] VALID_LEVELS  = 16'b1111_1000_0000_0000;

  // rst, clamp, sample and valid while rst_n is low
  localparam logic [3:0]  RESET_LEVELS  = 4'b1000;

  logic clk = 1'b0;
  logic rst_n;
  logic rst;
  logic clamp;
  logic sample;
  logic valid;

  phase_sequencer dut (
    .clk    (clk),
    .rst_n  (rst_n),
    .rst    (rst),
    .clamp  (clamp),
    .sample (sample),
    .valid  (valid)
  );

  always #(PERIOD / 2) clk = ~clk;

  // Reference model
  bit         held            = 1'b1;
  int         edges           = 0;
  logic [3:0] wrong           = '0;
  int         cycles_checked  = 0;
  int         failures        = 0;
  int         unknown_outputs = 0;

  function automatic logic [3:0] expected(input bit in_reset, input int count);
    int cycle;
    cycle = count % 16;
    if (in_reset)
      return RESET_LEVELS;
    return {RST_LEVELS[cycle], CLAMP_LEVELS[cycle], SAMPLE_LEVELS[cycle],
            VALID_LEVELS[cycle] && count >= 16};
  endfunction

  function automatic string output_name(input int index);
    case (index)
      3:       return "rst";
      2:       return "clamp";
      1:       return "sample";
      default: return "valid";
    endcase
  endfunction

  // Checks
  task automatic look();
    logic [3:0] got;
    logic [3:0] want;
    got  = {rst, clamp, sample, valid};
    want = expected(held, edges);
    for (int index = 3; index >= 0; index--) begin
      if ($isunknown(got[index]))
        unknown_outputs++;
      if (got[index] !== want[index]) begin
        if (!wrong[index] && failures + $countones(wrong) < SHOWN) begin
          if (held)
            $display("mismatch at %t, in reset: %s expected %b, got %b",
                     $realtime, output_name(index), want[index], got[index]);
          else
            $display("mismatch at %t, frame %0d cycle %0d: %s expected %b, got %b",
                     $realtime, edges / 16, edges % 16, output_name(index),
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

  // One clock period, looked at 1 ns after its rising edge and 1 ns before the
  // next, with rst_n driven to level at change_at ns if change_at is not 0
  task automatic run_cycle(input int change_at = 0, input logic level = 1'b1);
    @(posedge clk);
    if (!held)
      edges++;
    #1 look();
    if (change_at > 0) begin
      #(change_at - 1);
      rst_n = level;
      held  = !level;
      edges = 0;
      #1 look();
      #(PERIOD - 2 - change_at);
    end else begin
      #(PERIOD - 2);
    end
    look();
    close_cycle();
  endtask

  // Stimulus
  initial begin
    $timeformat(-9, 3, " ns", 0);

    // rst_n goes from X to 0 in the NBA region at time 0. The order of
    // processes at time 0 is not defined, and a blocking write that came
    // before the flip-flops wait on rst_n would leave them X until a clock edge.
    rst_n <= 1'b0;
    #0.001 look();
    #(PERIOD / 2 - 2) look();
    close_cycle();
    repeat (HOLD) run_cycle();

    // Releases at ten phases of the clock, each followed by three frames and
    // a reset in a different cycle of the fourth
    for (int release_index = 0; release_index < RELEASES; release_index++) begin
      run_cycle(50 + 100 * release_index, 1'b1);
      repeat (FRAMES * 16 + (3 + 5 * release_index) % 16) run_cycle();
      run_cycle(975 - 100 * release_index, 1'b0);
      repeat (HOLD) run_cycle();
    end

    $display("phase_sequencer_tb: %0d releases, %0d cycles checked",
             RELEASES, cycles_checked);
    $display("failures = %0d", failures);
    $display("unknown_outputs = %0d", unknown_outputs);
    $finish;
  end

endmodule
