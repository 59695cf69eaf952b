// Model testbench on an event sequence
`timescale 1ns / 1ps

module convert_tb;

  localparam real STEP_NS = 0.05;

  real  vin;
  real  vref = 0.8;
  real  top;
  logic clk = 1'b0;
  logic rst_n;
  logic force_start = 1'b0;
  logic [9:0] code;
  logic ready;
  logic peak;
  logic busy;

  real  tau_ns = 50.0;
  real  baseline = 0.2;
  real  clock_delay_ns = 5.0;
  real  clock_period_ns = 1000.0 / 60.0;
  real  reset_ns = 50.0;
  real  force_width_ns = 25.0;
  real  stop_ns = 2300.0;
  string events_file;

  real  starts [$];
  real  amplitudes [$];
  int   forced [$];
  int   file;
  real  start;
  real  amplitude;
  int   kind;
  int   number = 0;
  real  elapsed;

  sylvan_peak_model dut (
    .vin, .vref, .held_value(0.0), .clk, .rst_n, .force_start,
    .code, .ready, .peak, .busy, .top
  );

  // Read the events, one "start_ns amplitude forced" line each
  initial begin
    void'($value$plusargs("tau_ns=%f", tau_ns));
    void'($value$plusargs("clock_period_ns=%f", clock_period_ns));
    void'($value$plusargs("stop_ns=%f", stop_ns));
    if (!$value$plusargs("events=%s", events_file)) $fatal(1, "no +events= file");
    file = $fopen(events_file, "r");
    if (file == 0) $fatal(1, "cannot open %s", events_file);
    while ($fscanf(file, "%f %f %d\n", start, amplitude, kind) == 3) begin
      starts.push_back(start);
      amplitudes.push_back(amplitude);
      forced.push_back(kind);
    end
    $fclose(file);
    if (starts.size() == 0) $fatal(1, "%s: no events", events_file);
    $display("model: %0d events, tau %0.1f ns, clock %0.3f ns", starts.size(), tau_ns, clock_period_ns);
  end

  // Clock and reset
  initial begin
    #(clock_delay_ns);
    forever begin
      clk = 1'b1;
      #(clock_period_ns / 2.0);
      clk = 1'b0;
      #(clock_period_ns / 2.0);
    end
  end

  initial begin
    rst_n = 1'b0;
    #(reset_ns) rst_n = 1'b1;
  end

  // Shaped pulses, unit amplitude at t0 + tau
  always #(STEP_NS) begin
    vin = baseline;
    foreach (starts[index]) begin
      elapsed = $realtime - starts[index];
      if (!forced[index] && elapsed > 0.0)
        vin = vin + amplitudes[index] * elapsed / tau_ns * $exp(1.0 - elapsed / tau_ns);
    end
  end

  // Forced events
  initial begin
    #1;
    foreach (starts[index]) if (forced[index]) begin
      #(starts[index] - $realtime);
      force_start = 1'b1;
      #(force_width_ns);
      force_start = 1'b0;
    end
  end

  // Report the held value as the holder stops
  always @(posedge dut.park) $display("event %0d: held %0.6f V at %0.2f ns", number, top, $realtime);

  // Read each code 3 ns after ready
  always @(posedge ready) begin
    #3;
    $display("event %0d: code %0d at %0.2f ns", number, code, $realtime);
    number = number + 1;
  end

  initial begin
    #(stop_ns);
    $display("model: %0d codes", number);
    $finish;
  end

endmodule
