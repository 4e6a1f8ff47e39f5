// -----------------------------------------------------------------------------
// phase_sequencer.sv    frame counter and integrator phase outputs
// -----------------------------------------------------------------------------

// The offset bench runs this module in ngspice through Icarus, whose default
// time unit of 1 s would put a whole run at time 0.
`timescale 1ns / 1ps

module phase_sequencer (
  input  logic clk,
  input  logic rst_n,
  output logic rst,
  output logic clamp,
  output logic sample,
  output logic valid
);

  logic [3:0] count;
  logic [3:0] count_next;
  logic       converted;

  assign count_next = count + 4'd1;

  // Outputs are decoded from the next count and registered with it, which puts
  // every phase edge on a clock edge with no gate between flop and port. Frame
  // 0 holds no conversion yet, so valid waits for the first wrap after reset.
  // clamp stays open while rst is high, so that C2 never loads the reset loop.
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      count     <= 4'd0;
      converted <= 1'b0;
      rst    <= 1'b1;
      clamp  <= 1'b0;
      sample <= 1'b0;
      valid  <= 1'b0;
    end else begin
      count     <= count_next;
      converted <= converted || count_next == 4'd0;
      rst    <= count_next <= 4'd4;
      clamp  <= count_next >= 4'd5 && count_next <= 4'd6;
      sample <= count_next >= 4'd6 && count_next <= 4'd14;
      valid  <= (converted || count_next == 4'd0) && count_next <= 4'd4;
    end
  end

endmodule
