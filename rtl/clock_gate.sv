// Clock gate
`timescale 1ns / 1ps

// Behavioural view of sky130_fd_sc_hd__dlclkp_1 for Icarus. The flow
// synthesises flow/clock_gate.v in its place.
module clock_gate (
  input  logic clk,
  input  logic enable,
  output logic gated_clk
);

  logic enable_latched;

  // Latch the enable while the clock is low, so it can't cut a high phase
  always_latch begin
    if (!clk) enable_latched = enable;
  end

  assign gated_clk = clk && enable_latched;

endmodule
