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

  // Frame timings. Code 3 decodes as code 0.
  localparam logic [1:0] NOMINAL = 2'd0;
  localparam logic [1:0] LONG    = 2'd1;
  localparam logic [1:0] SHORT   = 2'd2;

  logic [4:0] count;
  logic [4:0] count_next;
  logic       rst_next;
  logic       clamp_next;
  logic       sample_next;
  logic [1:0] timing;
  logic [1:0] timing_next;
  logic [1:0] requested;
  logic       started;
  logic       wrap;
  logic       converted;
  logic       converted_next;

  always_comb begin
    case (range)
      2'd1:    requested = LONG;
      2'd2:    requested = SHORT;
      default: requested = NOMINAL;
    endcase
  end

  // The range is taken at each frame's start, and on the first edge after the
  // release of rst_n, so that frame 0 already runs in it.
  assign wrap        = count == (timing == LONG ? 5'd31 : 5'd15);
  assign count_next  = wrap ? 5'd0 : count + 5'd1;
  assign timing_next = (wrap || !started) ? requested : timing;

  // Phases of the next cycle. Each range keeps 2 us from the fall of rst to
  // the first sample, and clamp is high between the two.
  always_comb begin
    case (timing_next)
      LONG: begin
        rst_next    = count_next <= 5'd12;
        clamp_next  = count_next >= 5'd13 && count_next <= 5'd14;
        sample_next = count_next >= 5'd14 && count_next <= 5'd30;
      end
      SHORT: begin
        rst_next    = count_next <= 5'd8;
        clamp_next  = count_next >= 5'd9 && count_next <= 5'd10;
        sample_next = count_next >= 5'd10 && count_next <= 5'd14;
      end
      default: begin
        rst_next    = count_next <= 5'd4;
        clamp_next  = count_next >= 5'd5 && count_next <= 5'd6;
        sample_next = count_next >= 5'd6 && count_next <= 5'd14;
      end
    endcase
  end


  // A frame in a new range holds no conversion in it, so valid stays low
  // through the first frame after a change.
  assign converted_next = wrap ? requested == timing : converted;

  // Outputs are decoded from the next count and registered with it, which puts
  // every phase edge on a clock edge with no gate between flop and port. Frame
  // 0 holds no conversion yet, so valid waits for the first wrap after reset.
  // clamp stays open while rst is high, so that C2 never loads the reset loop.
  // over takes the detector's latch at the frame's start and holds it through
  // the frame, together with valid.
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      count     <= 5'd0;
      timing    <= NOMINAL;
      started   <= 1'b0;
      converted <= 1'b0;
      rst    <= 1'b1;
      clamp  <= 1'b0;
      sample <= 1'b0;
      valid  <= 1'b0;
      over   <= 1'b0;
    end else begin
      count     <= count_next;
      timing    <= timing_next;
      started   <= 1'b1;
      converted <= converted_next;
      rst    <= rst_next;
      clamp  <= clamp_next;
      sample <= sample_next;
      valid  <= converted_next && count_next <= 5'd4;
      if (wrap)
        over <= trip;
    end
  end

endmodule
