// Model code-density testbench
`timescale 1ns / 1ps

module dnl_tb;

  real  vref = 0.8;
  real  held;
  real  top;
  real  low;
  real  high;
  logic clk = 1'b0;
  logic rst_n;
  logic [9:0] code;
  logic ready;
  logic peak;
  logic busy;

  int   hits_per_code = 16;
  real  clock_period_ns = 10.0;
  string histogram_file;
  int   histogram [1024];
  int   conversions;
  int   done = 0;
  int   file;

  // The holder is ideal here, so the codes show the array alone.
  sylvan_peak_model #(.HOLD_BYPASS(1'b1)) dut (
    .vin(0.0), .vref, .held_value(held), .clk, .rst_n, .force_start(1'b1),
    .code, .ready, .peak, .busy, .top
  );

  // Ramp over the whole range
  // The ramp runs from 1 LSB below zero to 1 LSB above full scale in steps of
  // 1/hits_per_code LSB, so every code inside the range gets its share.
  initial begin
    void'($value$plusargs("hits=%d", hits_per_code));
    if (!$value$plusargs("histogram=%s", histogram_file)) $fatal(1, "no +histogram= file");
    foreach (histogram[index]) histogram[index] = 0;
    low = -vref / 1024.0;
    high = vref * (1.0 + 1.0 / 1024.0);
    conversions = $rtoi((high - low) / (vref / 1024.0) * hits_per_code);
    held = low;
    rst_n = 1'b0;
    #(3 * clock_period_ns) rst_n = 1'b1;
  end

  always #(clock_period_ns / 2.0) clk = !clk;

  // Count each code and step the ramp
  always @(posedge ready) begin
    histogram[code] = histogram[code] + 1;
    done = done + 1;
    held = low + (high - low) * done / conversions;
    if (done == conversions) begin
      file = $fopen(histogram_file, "w");
      if (file == 0) $fatal(1, "cannot write %s", histogram_file);
      $fdisplay(file, "# code hits, %0d conversions, %0d hits per code", conversions, hits_per_code);
      foreach (histogram[index]) $fdisplay(file, "%0d %0d", index, histogram[index]);
      $fclose(file);
      $display("model: %0d conversions", conversions);
      $finish;
    end
  end

endmodule
