// -----------------------------------------------------------------------------
// offset_sequencer.sv    the phase sequencer as the offset bench runs it
// -----------------------------------------------------------------------------
// The offset bench runs rtl/phase_sequencer.sv in ngspice through Icarus
// (d_cosim). Two differences between that and the synthesised flip-flops are
// taken up here, in the bench and not in the product:
// - d_cosim starts every output at 0 in the operating point, where the
//   flip-flop of rst is set by rst_n. rst leaves here inverted, and the deck
//   inverts it back (~ on the port), so that it is high in the operating
//   point as in the circuit.
// - An asynchronous reset that is low from time 0 has no falling edge in
//   Verilog, so the sequencer's rst_n also sees a falling edge at time 0.

`timescale 1ns / 1ps

module offset_sequencer (
  input  logic clk,
  input  logic rst_n,
  input  logic range0,
  input  logic range1,
  input  logic trip,
  output logic rst_b,
  output logic clamp,
  output logic sample,
  output logic valid,
  output logic over
);

  logic rst;
  logic start = 1'b1;

  initial start = 1'b0;

  phase_sequencer sequencer (
    .clk    (clk),
    .rst_n  (rst_n & ~start),
    .range  ({range1, range0}),
    .trip   (trip),
    .rst    (rst),
    .clamp  (clamp),
    .sample (sample),
    .valid  (valid),
    .over   (over)
  );

  assign rst_b = ~rst;

endmodule
