// Sylvan-Peak real-number model
`timescale 1ns / 1ps

// Peak holder
// While released, the holder can only raise the top plate. It pulls it
// towards the input plus its pedestal with a first-order lag. The pedestal of
// a flat input (a forced event) differs from that of a pulse, whose pedestal
// is a quadratic in the rise since the switch opened.
module peak_holder_model #(
  parameter real STEP_NS = 0.05
) (
  input  real  vin,
  input  logic track,
  input  logic park,
  output real  target,
  output real  pull,
  output logic driving
);

  real pedestal_flat = 0.0;
  real pedestal_pulse = 0.0;
  real pedestal_slope = 0.0;
  real pedestal_curvature = 0.0;
  real lag_ns = 1.0;
  real moving = 5e-3;
  real opened_at = 0.0;
  real highest = 0.0;
  real rise;

  initial begin
    void'($value$plusargs("pedestal_flat=%f", pedestal_flat));
    void'($value$plusargs("pedestal_pulse=%f", pedestal_pulse));
    void'($value$plusargs("pedestal_slope=%f", pedestal_slope));
    void'($value$plusargs("pedestal_curvature=%f", pedestal_curvature));
    void'($value$plusargs("holder_lag_ns=%f", lag_ns));
    if (lag_ns <= 0.0) $fatal(1, "holder lag %f ns must be positive", lag_ns);
    pull = 1.0 - $exp(-STEP_NS / lag_ns);
    target = 0.0;
    driving = 1'b0;
  end

  // Follow the input's rise since the switch opened
  always #(STEP_NS) begin
    if (track) begin
      opened_at = vin;
      highest = vin;
    end else if (vin > highest) begin
      highest = vin;
    end
    rise = highest - opened_at;
    target = vin + ((rise < moving) ? pedestal_flat
                                    : pedestal_pulse + (pedestal_slope + pedestal_curvature * rise) * rise);
    driving = !track && !park;
  end

endmodule

// Capacitor array
// Each unit has its own value. With the switch open the top plate keeps its
// charge, so a bottom-plate step dV on group k moves it by C_k dV / C_total,
// where C_total includes the top plate's fixed capacitance.
module cdac_model #(
  parameter int BITS = 10
) (
  input  logic [BITS-1:0] dac,
  input  real             vref,
  output real             group_cap [BITS],
  output real             total_cap
);

  real terminating_cap;
  real fixed_cap = 0.0;
  string units_file;
  int file;
  int group;
  int count [BITS + 1];
  real value;

  // Read the units, one "group capacitance" line each, group -1 terminating
  // The array is taken as built, so a group with a wrong unit count shows in
  // the codes rather than stopping the run.
  initial begin
    if (!$value$plusargs("units=%s", units_file)) $fatal(1, "no +units= file");
    void'($value$plusargs("fixed_cap=%f", fixed_cap));
    file = $fopen(units_file, "r");
    if (file == 0) $fatal(1, "cannot open %s", units_file);
    foreach (count[index]) count[index] = 0;
    foreach (group_cap[index]) group_cap[index] = 0.0;
    terminating_cap = 0.0;
    while ($fscanf(file, "%d %f\n", group, value) == 2) begin
      if (group == -1) begin
        terminating_cap = terminating_cap + value;
        count[BITS] = count[BITS] + 1;
      end else if (group >= 0 && group < BITS) begin
        group_cap[group] = group_cap[group] + value;
        count[group] = count[group] + 1;
      end else begin
        $fatal(1, "%s: group %0d out of range", units_file, group);
      end
    end
    $fclose(file);
    for (int bit_index = 0; bit_index < BITS; bit_index++)
      $display("array: group %0d, %0d units, %0.4f fF", bit_index, count[bit_index],
               group_cap[bit_index] * 1e15);
    total_cap = terminating_cap + fixed_cap;
    foreach (group_cap[index]) total_cap = total_cap + group_cap[index];
  end

endmodule

// Comparator
// The decision is taken on the rising edge of latch_clk and held until the
// next one. The input noise is an estimate from a .noise run of the preamp,
// drawn here from a fixed seed.
module comparator_model (
  input  real  inp,
  input  real  inn,
  input  logic latch_clk,
  output logic decision
);

  real offset = 0.0;
  real noise_rms = 0.0;
  int  seed = 1;

  initial begin
    void'($value$plusargs("comparator_offset=%f", offset));
    void'($value$plusargs("comparator_noise=%f", noise_rms));
    void'($value$plusargs("seed=%d", seed));
    decision = 1'b0;
  end

  always @(posedge latch_clk)
    decision <= (inp - inn + offset + noise_rms * $dist_normal(seed, 0, 1000) / 1000.0) > 0.0;

endmodule

// Whole converter
// HOLD_BYPASS makes the holder ideal: the top plate takes held_value as the
// holder stops, which a code-density test of the array uses.
module sylvan_peak_model #(
  parameter int  BITS = 10,
  parameter bit  HOLD_BYPASS = 1'b0,
  parameter real STEP_NS = 0.05
) (
  input  real             vin,
  input  real             vref,
  input  real             held_value,
  input  logic            clk,
  input  logic            rst_n,
  input  logic            force_start,
  output logic [BITS-1:0] code,
  output logic            ready,
  output logic            peak,
  output logic            busy,
  output real             top
);

  logic            trig;
  logic            decision;
  logic            latch_clk;
  logic            park;
  logic            track;
  logic [BITS-1:0] dac;
  logic [BITS-1:0] previous_dac;
  real             group_cap [BITS];
  real             total_cap;
  real             target;
  real             pull;
  logic            driving;
  real             vcm;
  real             vtrig;
  real             peak_threshold = 6.5e-3;
  real             step;

  initial begin
    void'($value$plusargs("peak_threshold=%f", peak_threshold));
    top = 0.0;
    previous_dac = '0;
  end

  // Reference divider taps
  assign vcm   = vref * 8.0 / 16.0;
  assign vtrig = vref * 5.0 / 16.0;

  cdac_model #(.BITS(BITS)) array (.dac, .vref, .group_cap, .total_cap);
  comparator_model comparator (.inp(top), .inn(vcm), .latch_clk, .decision);

  // Trigger and peak comparators
  assign trig = vin > vtrig;
  assign peak = !track && (top - vin > peak_threshold);

  sar_logic #(.BITS(BITS)) logic_core (
    .clk, .rst_n, .trig, .peak, .force_start, .decision,
    .latch_clk, .park, .track, .dac, .code, .ready, .busy
  );

  // Track the input, or move the held charge with the array
  // The evaluation waits 10 ps so that a step on the edge that opens the
  // switch is applied after the switch has opened.
  always @(dac or track) begin
    #0.01;
    if (track) begin
      top = vin;
    end else begin
      step = 0.0;
      for (int bit_index = 0; bit_index < BITS; bit_index++)
        if (dac[bit_index] != previous_dac[bit_index])
          step = step + group_cap[bit_index] * vref * (dac[bit_index] ? 1.0 : -1.0);
      top = top + step / total_cap;
    end
    previous_dac = dac;
  end

  // Charge the top plate while the holder is released
  if (HOLD_BYPASS) begin : ideal_hold
    always @(posedge park) top = held_value;
  end else begin : holder_drive
    peak_holder_model #(.STEP_NS(STEP_NS)) holder (.vin, .track, .park, .target, .pull, .driving);

    always #(STEP_NS) begin
      if (track) top = vin;
      else if (driving && target > top) top = top + (target - top) * pull;
    end
  end

endmodule
