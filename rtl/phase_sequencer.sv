// -----------------------------------------------------------------------------
// phase_sequencer.sv    frame counter, gain ranges and integrator phases
// -----------------------------------------------------------------------------

// The offset bench runs this module in ngspice through Icarus, whose default
// time unit of 1 s would put a whole run at time 0.
`timescale 1ns / 1ps

module phase_sequencer (
  input  logic       clk,
  input  logic       rst_n,
  input  logic [1:0] range,
  input  logic       trip,
  output logic       rst,
  output logic       clamp,
  output logic       sample,
  output logic       valid,
  output logic       over
);

  logic [4:0] count;
  logic [4:0] count_next;
  logic       long_frame;
  logic       short_frame;
  logic       want_long;
  logic       want_short;
  logic       started;
  logic       wrap;
  logic       take;
  logic       same;
  logic       release_now;
  logic       window_end;

  // Range 1 runs long frames and range 2 short windows. Code 3 decodes as
  // code 0, so a change between them is no change.
  assign want_long  = range == 2'd1;
  assign want_short = range == 2'd2;
  assign same       = want_long == long_frame && want_short == short_frame;

  // The low four bits wrap by themselves, and bit 4 counts only in a long frame.
  assign wrap             = &count[3:0] && (count[4] || !long_frame);
  assign count_next[3:0]  = count[3:0] + 4'd1;
  assign count_next[4]    = long_frame && (count[4] ^ &count[3:0]);

  // The range is taken at each frame's start, and on the first edge after the
  // release of rst_n, so that frame 0 already runs in it.
  assign take = wrap || !started;

  // rst falls at the start of cycle 5, 13 or 9, which keeps 2 us to the first
  // sample in every range, and sample falls at the start of the last cycle.
  assign release_now = count == {1'b0, long_frame || short_frame, !short_frame, 2'b00};
  assign window_end  = count == {long_frame, 4'b1110};

  // Every phase leaves a flip-flop directly and changes on a clock edge. clamp
  // rises as rst falls, so that C2 never loads the reset loop, and falls one
  // cycle after sample rises. valid marks cycles 0 to 4 of a frame whose
  // previous frame ran in the same range, which leaves it low through frame 0
  // and through the first frame after a change. over takes the detector's
  // latch at the frame's start and holds it through the frame, with valid.
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      count       <= 5'd0;
      long_frame  <= 1'b0;
      short_frame <= 1'b0;
      started     <= 1'b0;
      rst    <= 1'b1;
      clamp  <= 1'b0;
      sample <= 1'b0;
      valid  <= 1'b0;
      over   <= 1'b0;
    end else begin
      count   <= count_next;
      started <= 1'b1;
      if (take) begin
        long_frame  <= want_long;
        short_frame <= want_short;
      end
      rst    <= wrap || (rst && !release_now);
      clamp  <= (rst && release_now) || (clamp && !sample);
      sample <= (clamp && !sample) || (sample && !window_end);
      valid  <= wrap ? same : valid && count != 5'd4;
      if (wrap)
        over <= trip;
    end
  end

endmodule
