// SAR logic on the converter's event sequence
`timescale 1ns / 1ps

module power_tb;

  localparam real CLOCK_PERIOD = 1000.0 / 60.0;
  localparam real CLOCK_DELAY = 5.0;
  localparam real RESET_RELEASE = 50.0;
  localparam real FIRST_EVENT = 400.0;
  localparam real EVENT_PERIOD = 500.0;
  localparam int EVENTS = 20;

  logic clk = 0, rst_n = 0, trig = 0, peak = 0, force_start = 0, decision = 0;
  logic latch_clk, park, track, ready, busy;
  logic [9:0] dac, code;
  int conversions = 0;
  string vcd_file;

  sar_logic dut (.clk, .rst_n, .trig, .peak, .force_start, .decision,
                 .latch_clk, .park, .track, .dac, .code, .ready, .busy);

  // clock and reset as in the converter benches
  initial begin
    #(CLOCK_DELAY);
    forever begin clk = 1; #(CLOCK_PERIOD / 2); clk = 0; #(CLOCK_PERIOD / 2); end
  end
  initial #(RESET_RELEASE) rst_n = 1;

  // alternate the comparator's decisions, each just after its strobe
  always @(posedge latch_clk) #1.5 decision = !decision;

  // clear the flag as the switch closes
  always @(posedge track) #2 peak = 0;

  // count conversions and print each code
  always @(posedge ready) begin
    conversions++;
    $display("power_tb: event %0d at %0.1f ns, code %0d", conversions, $realtime, code);
  end

  // one 0.5 V event every 500 ns: trigger 9 ns and flag 100 ns after the start
  initial begin
    if (!$value$plusargs("vcd=%s", vcd_file)) vcd_file = "sar_logic.vcd";
    #(FIRST_EVENT);
    $dumpfile(vcd_file);
    $dumpvars(0, dut);
    for (int event_index = 0; event_index < EVENTS; event_index++) begin
      fork
        begin #9 trig = 1; #240 trig = 0; end
        begin #100 peak = 1; end
      join_none
      #(EVENT_PERIOD);
    end
    $dumpflush;
    if (conversions != EVENTS) begin
      $display("power_tb: %0d conversions of %0d events", conversions, EVENTS);
      $fatal(1);
    end
    $display("power_tb: %0d events from %0.0f to %0.0f ns", EVENTS, FIRST_EVENT, $realtime);
    $finish;
  end

endmodule
