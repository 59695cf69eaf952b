// SAR logic reset test
`timescale 1ns / 1ps

module reset_tb;

  localparam real PERIOD_NS = 1000.0 / 60.0;
  localparam int  WIDTH = 25;

  logic clk = 1'b0;
  logic rst_n;
  logic trig = 1'b0;
  logic peak = 1'b0;
  logic force_start = 1'b0;
  logic decision = 1'b0;
  logic latch_clk;
  logic park;
  logic track;
  logic [9:0] dac;
  logic [9:0] code;
  logic ready;
  logic busy;

  logic [WIDTH-1:0] outputs;
  logic [WIDTH-1:0] unknown = '0;
  string names [WIDTH];
  int   samples = 0;
  int   count;

  sar_logic logic_core (
    .clk, .rst_n, .trig, .peak, .force_start, .decision,
    .latch_clk, .park, .track, .dac, .code, .ready, .busy
  );

  assign outputs = {latch_clk, park, track, dac, code, ready, busy};

  // Name each output bit in the order of the vector above
  initial begin
    names[24] = "latch_clk";
    names[23] = "park";
    names[22] = "track";
    for (int bit_index = 0; bit_index < 10; bit_index++) begin
      names[12 + bit_index] = $sformatf("dac[%0d]", bit_index);
      names[2 + bit_index] = $sformatf("code[%0d]", bit_index);
    end
    names[1] = "ready";
    names[0] = "busy";
  end

  // Drive rst_n from x to 0 once every process waits, as a power-on reset does
  initial rst_n <= 1'b0;

  always #(PERIOD_NS / 2.0) clk = !clk;

  task automatic sample(input string phase);
    samples++;
    for (int bit_index = 0; bit_index < WIDTH; bit_index++)
      if ($isunknown(outputs[bit_index])) unknown[bit_index] = 1'b1;
    $display("reset: %s at %0.2f ns, latch_clk %b park %b track %b dac %b code %b ready %b busy %b",
             phase, $realtime, latch_clk, park, track, dac, code, ready, busy);
  endtask

  initial begin
    #0.1 sample("in reset");

    // Sample through reset, twice a cycle
    repeat (6) #(PERIOD_NS / 2.0) sample("in reset");

    // Release between clock edges, then sample a few cycles on
    #(PERIOD_NS / 4.0) rst_n = 1'b1;
    $display("reset: released at %0.2f ns", $realtime);
    repeat (10) #(PERIOD_NS / 2.0) sample("after release");

    count = 0;
    for (int bit_index = WIDTH - 1; bit_index >= 0; bit_index--)
      if (unknown[bit_index]) begin
        count++;
        $display("reset: %s unknown", names[bit_index]);
      end
    $display("reset_tb: %0d samples of %0d output bits, %0d unknown", samples, WIDTH, count);
    $display("unknown_outputs = %0d", count);
    $finish;
  end

endmodule
