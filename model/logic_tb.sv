// SAR logic testbench on the model
`timescale 1ns / 1ps

module logic_tb;

  localparam real STEP_NS = 0.05;
  localparam real BASELINE = 0.2;
  localparam real TAU_NS = 50.0;
  localparam int  FLAG_TIMEOUT = 12;
  localparam int  FORCE_DELAY = 5;
  localparam int  STROBES = 10;
  localparam logic [9:0] TRACK_DAC = 10'h1ff;

  real  vin = BASELINE;
  real  vref = 0.8;
  real  top;
  logic clk = 1'b0;
  logic rst_n;
  logic force_start = 1'b0;
  logic [9:0] code;
  logic ready;
  logic peak;
  logic busy;

  real  clock_period_ns = 1000.0 / 60.0;
  real  clock_delay_ns = 5.0;
  real  limit_ns = 20000.0;

  sylvan_peak_model dut (
    .vin, .vref, .held_value(0.0), .clk, .rst_n, .force_start,
    .code, .ready, .peak, .busy, .top
  );

  // Stimulus
  real  pulse_starts [$];
  real  pulse_amplitudes [$];
  real  level_from = 0.0;
  real  level_to = 0.0;
  real  level_start = 0.0;
  real  level_ramp_ns = 1.0;
  real  previous_vin = BASELINE;
  real  elapsed;
  real  sum;

  // Observations of the current case
  int      busy_rises;
  int      ready_rises;
  int      park_rises;
  int      park_falls;
  int      track_falls;
  int      strobes;
  int      drive_rises;
  int      flag_rises;
  realtime trig_at;
  realtime busy_at;
  realtime park_at;
  realtime track_at;
  realtime ready_at;
  realtime strobe_at;
  real     held_input;
  real     held_top;
  real     opening_input;
  real     opening_step;
  logic [9:0] ready_code;

  // Invariants, sampled in the middle of every low clock phase
  int   samples = 0;
  int   ready_with_busy = 0;
  int   park_in_tracking = 0;
  int   dac_in_tracking = 0;

  int   failures = 0;
  int   checks = 0;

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

  // Drive rst_n from x to 0 after every process has started, so the clear sees its edge
  initial begin
    rst_n <= 1'b0;
    #50 rst_n = 1'b1;
  end

  initial begin
    #(limit_ns);
    $fatal(1, "logic_tb: no end after %0.0f ns", limit_ns);
  end

  // Input: baseline, a ramped level and CR-RC pulses of unit amplitude at t0 + tau
  always #(STEP_NS) begin
    previous_vin = vin;
    elapsed = ($realtime - level_start) / level_ramp_ns;
    sum = BASELINE + level_from + (level_to - level_from) * ((elapsed > 1.0) ? 1.0 : elapsed);
    foreach (pulse_starts[index]) begin
      elapsed = $realtime - pulse_starts[index];
      if (elapsed > 0.0)
        sum = sum + pulse_amplitudes[index] * elapsed / TAU_NS * $exp(1.0 - elapsed / TAU_NS);
    end
    vin = sum;
    if (!dut.track && !dut.park && vin > held_input) held_input = vin;
  end

  // Monitors
  always @(posedge dut.trig)  trig_at = $realtime;
  always @(posedge busy)      begin busy_rises++; busy_at = $realtime; end

  // Sample the held top plate after the b5 drop, which lands 10 ps after the opening
  always @(posedge dut.park) begin
    park_rises++;
    park_at = $realtime;
    #0.02 held_top = top;
  end

  always @(negedge dut.park)  park_falls++;
  always @(posedge dut.holder_drive.holder.driving) drive_rises++;
  always @(posedge dut.peak)  if (!dut.park) flag_rises++;

  always @(posedge dut.latch_clk) begin
    if (strobes == 0) strobe_at = $realtime;
    strobes++;
  end

  always @(negedge dut.track) begin
    track_falls++;
    track_at = $realtime;
    opening_input = vin;
    opening_step = vin - previous_vin;
  end

  always @(posedge ready) begin
    ready_rises++;
    ready_at = $realtime;
    #1 ready_code = code;
  end

  always @(negedge clk) begin
    #(clock_period_ns / 4.0);
    samples++;
    if (ready && busy) ready_with_busy++;
    if (dut.track && dut.park) park_in_tracking++;
    if (dut.track && dut.dac !== TRACK_DAC) dac_in_tracking++;
  end

  // Checks
  task automatic check(input bit condition, input string what);
    checks++;
    if (condition) begin
      $display("  pass: %s", what);
    end else begin
      failures++;
      $display("  FAIL: %s", what);
    end
  endtask

  task automatic start_case(input string name);
    $display("case: %s, at %0.1f ns", name, $realtime);
    busy_rises = 0;
    ready_rises = 0;
    park_rises = 0;
    park_falls = 0;
    track_falls = 0;
    strobes = 0;
    drive_rises = 0;
    flag_rises = 0;
    held_input = -1.0;
    held_top = -1.0;
    ready_code = 'x;
  endtask

  task automatic add_pulse(input real amplitude);
    pulse_starts.push_back($realtime);
    pulse_amplitudes.push_back(amplitude);
  endtask

  task automatic move_level(input real to, input real ramp_ns);
    real progress;
    progress = ($realtime - level_start) / level_ramp_ns;
    level_from = level_from + (level_to - level_from) * ((progress > 1.0) ? 1.0 : progress);
    level_to = to;
    level_start = $realtime;
    level_ramp_ns = ramp_ns;
  endtask

  task automatic wait_ready(input real within_ns, output bit seen);
    realtime deadline;
    int counted;
    counted = ready_rises;
    deadline = $realtime + within_ns;
    while (ready_rises == counted && $realtime < deadline) #0.5;
    seen = ready_rises != counted;
    if (seen) #2;
  endtask

  task automatic wait_strobes(input int count, input real within_ns);
    realtime deadline;
    deadline = $realtime + within_ns;
    while (strobes < count && $realtime < deadline) #0.1;
  endtask

  task automatic wait_opening(input string name, input real within_ns);
    realtime deadline;
    realtime started;
    int counted;
    counted = track_falls;
    started = $realtime;
    deadline = $realtime + within_ns;
    while (track_falls == counted && $realtime < deadline) #0.01;
    check(track_falls != counted, $sformatf("%s: switch opened %0.2f ns on", name, $realtime - started));
  endtask

  task automatic wait_stop(input string name, input real within_ns);
    realtime deadline;
    realtime started;
    int counted;
    counted = park_rises;
    started = $realtime;
    deadline = $realtime + within_ns;
    while (park_rises == counted && $realtime < deadline) #0.01;
    check(park_rises != counted, $sformatf("%s: holder stopped %0.2f ns on", name, $realtime - started));
  endtask

  // Wait for the input to fall below the trigger level, then let the tail settle
  task automatic wait_quiet(input real settle_ns);
    realtime deadline;
    deadline = $realtime + 2000.0;
    while ((dut.trig || busy) && $realtime < deadline) #1;
    #(settle_ns);
  endtask

  // Code of an ideal search on the held charge
  // The b5 group is dropped as the switch opens and restored as the search
  // starts, and the logic takes its 32 LSB off, so the code is
  // 512 + floor((Vheld - vcm) / q) with q = Cu vref / Ctotal and Vheld the top
  // plate at the stop. Ctotal holds the terminating unit and the fixed
  // capacitance as well as the 1024 units, so q is 1.0% below vref / 1024 with
  // the nominal units and 77 fF fixed (up to 4 LSB at 0.7 V).
  function automatic real model_code(input real held);
    return 512.0 + (held - vref / 2.0) * dut.array.total_cap / (dut.array.group_cap[0] * vref);
  endfunction

  function automatic real b5_step();
    return dut.array.group_cap[5] * vref / dut.array.total_cap;
  endfunction

  // Compare the code with the input that the holder followed
  // With no pedestal, the holder settles on the highest input while it works,
  // and its 1 ns lag costs well under 1 LSB at a 50 ns peak. One LSB either
  // side covers that, the holder's 50 ps sampling and the floor.
  task automatic check_code(input string name, input real held, input real tolerance);
    real expected;
    expected = $floor(model_code(held));
    if (held < 0.0)
      check(1'b0, $sformatf("%s: code %0d, but the holder never followed the input", name, ready_code));
    else
      check(ready_code !== 'x && ready_code >= expected - tolerance && ready_code <= expected + tolerance,
            $sformatf("%s: code %0d for %0.4f V input, expected %0.0f +/- %0.1f (ideal %0.1f)",
                      name, ready_code, held, expected, tolerance, held * 1024.0 / vref));
  endtask

  // Compare the code with the top plate at the stop, which the search must read exactly
  task automatic check_search(input string name);
    real expected;
    expected = model_code(held_top);
    if (held_top < 0.0)
      check(1'b0, $sformatf("%s: code %0d, but the holder was not stopped in this event", name, ready_code));
    else
      check(ready_code !== 'x && ready_code >= $floor(expected - 0.01) && ready_code <= $floor(expected + 0.01),
            $sformatf("%s: code %0d for %0.5f V on the top plate at the stop, expected %0.0f",
                      name, ready_code, held_top, $floor(expected)));
  endtask

  task automatic check_idle_after_ready(input string name);
    check(dut.track === 1'b1 && dut.park === 1'b0 && busy === 1'b0 && ready === 1'b1 && dut.dac === TRACK_DAC,
          $sformatf("%s: after ready, track %b park %b busy %b ready %b dac %h", name,
                    dut.track, dut.park, busy, ready, dut.dac));
  endtask

  task automatic check_one_search(input string name);
    check(busy_rises == 1 && ready_rises == 1 && park_rises == 1 && park_falls == 1 && strobes == STROBES,
          $sformatf("%s: one search, busy %0d ready %0d park %0d/%0d strobes %0d", name,
                    busy_rises, ready_rises, park_rises, park_falls, strobes));
  endtask

  function automatic real cycles(input realtime from, input realtime to);
    return (to - from) / clock_period_ns;
  endfunction

  // Convert one pulse or forced event and check the sequence
  task automatic convert(input string name, input real amplitude, input bit forced, input real gap_ns);
    bit seen;
    realtime started;
    start_case(name);
    started = $realtime;
    if (forced) begin
      force_start = 1'b1;
      #25 force_start = 1'b0;
    end else begin
      add_pulse(amplitude);
    end
    wait_ready(600.0, seen);
    check(seen, $sformatf("%s: ready %0.1f ns after the start", name, ready_at - started));
    if (seen) begin
      check_code(name, held_input, 1.0);
      check_search(name);
      check_idle_after_ready(name);
      if (forced)
        check(cycles(busy_at, park_at) > FORCE_DELAY - 0.01 && cycles(busy_at, park_at) < FORCE_DELAY + 0.01,
              $sformatf("%s: holder stopped %0.2f cycles after busy", name, cycles(busy_at, park_at)));
      else
        check(track_at - trig_at < 0.1 && park_at > track_at,
              $sformatf("%s: switch opened %0.2f ns after the trigger, holder stopped %0.1f ns after the trigger",
                        name, track_at - trig_at, park_at - trig_at));
    end
    if (started + gap_ns > $realtime) #(started + gap_ns - $realtime);
    check_one_search(name);
  endtask

  initial begin
    bit seen;
    real held;
    real tolerance;
    realtime started;

    @(posedge rst_n);
    #200;

    // Bench events at 2 MS/s, in the whole-converter order
    convert("0.3 V pulse", 0.3, 1'b0, 500.0);
    convert("0.5 V pulse", 0.5, 1'b0, 500.0);
    convert("forced event", 0.0, 1'b1, 500.0);
    convert("0.1 V pulse", 0.1, 1'b0, 500.0);
    wait_quiet(300.0);

    // A pulse during the search is dropped: the window flop is held clear
    // while searching, and trig is still high at re-arm, so it opens nothing.
    start_case("pulse during a conversion");
    started = $realtime;
    add_pulse(0.1);
    wait_strobes(3, 400.0);
    while (dut.trig && $realtime < started + 400.0) #0.1;
    add_pulse(0.5);
    wait_ready(400.0, seen);
    check(seen, "pulse during a conversion: first pulse converted");
    check(trig_at > strobe_at && trig_at < ready_at,
          $sformatf("pulse during a conversion: second trigger %0.1f ns into the search", trig_at - strobe_at));
    check(dut.trig === 1'b1, $sformatf("pulse during a conversion: trig %b at ready", dut.trig));
    check_code("pulse during a conversion", held_input, 1.0);
    check_search("pulse during a conversion");
    check_idle_after_ready("pulse during a conversion");
    wait_quiet(300.0);
    check_one_search("pulse during a conversion");
    check(track_falls == 1, $sformatf("pulse during a conversion: switch opened %0d times", track_falls));
    convert("0.3 V pulse after the dropped pulse", 0.3, 1'b0, 500.0);

    // An input that rises and stays high gives no flag
    start_case("flag timeout");
    started = $realtime;
    move_level(0.25, 20.0);
    wait_ready(800.0, seen);
    check(seen, "flag timeout: converted without a flag");
    check(flag_rises == 0, $sformatf("flag timeout: %0d flags from the peak comparator", flag_rises));
    check(cycles(busy_at, park_at) > FLAG_TIMEOUT - 0.01 && cycles(busy_at, park_at) < FLAG_TIMEOUT + 0.01,
          $sformatf("flag timeout: holder stopped %0.2f cycles after busy, %0.2f cycles after the trigger",
                    cycles(busy_at, park_at), cycles(trig_at, park_at)));
    check_code("flag timeout", held_input, 1.0);
    check_search("flag timeout");
    check_idle_after_ready("flag timeout");
    #400;
    check_one_search("flag timeout, input still high");
    move_level(0.0, 200.0);
    #500;
    check(busy_rises == 1 && track_falls == 1 && dut.track === 1'b1,
          $sformatf("flag timeout: falling input started nothing, busy %0d, switch opened %0d times",
                    busy_rises, track_falls));
    convert("0.3 V pulse after the timeout", 0.3, 1'b0, 500.0);

    // Reset in the middle of the search
    start_case("reset during a search");
    add_pulse(0.3);
    wait_strobes(4, 400.0);
    check(strobes == 4 && busy === 1'b1, $sformatf("reset during a search: %0d strobes before reset", strobes));
    rst_n = 1'b0;
    #1;
    check(dut.track === 1'b1 && dut.park === 1'b0 && busy === 1'b0 && ready === 1'b0 && code === '0
          && dut.dac === TRACK_DAC && dut.latch_clk === 1'b0,
          $sformatf("reset during a search: in reset, track %b park %b busy %b ready %b code %0d dac %h latch_clk %b",
                    dut.track, dut.park, busy, ready, code, dut.dac, dut.latch_clk));
    #(2.0 * clock_period_ns);
    rst_n = 1'b1;
    wait_quiet(300.0);
    check(ready_rises == 0 && ready === 1'b0 && busy === 1'b0 && dut.track === 1'b1 && dut.park === 1'b0
          && strobes == 4 && busy_rises == 1,
          $sformatf("reset during a search: idle tracking after release, ready %0d busy %0d strobes %0d",
                    ready_rises, busy_rises, strobes));
    convert("0.3 V pulse after the reset", 0.3, 1'b0, 500.0);

    // The model's peak comparator is inactive in tracking and always waits for
    // the input to fall, so the flag patterns below are forced on the logic's
    // input. Icarus collapses the port, so dut.peak follows the force as well.

    // A flag already high as the window opens
    start_case("flag high as the window opens");
    force dut.logic_core.peak = 1'b1;
    #100;
    check(busy_rises == 0 && track_falls == 0 && park_rises == 0,
          "flag high as the window opens: a flag in idle tracking starts nothing");
    add_pulse(0.5);
    wait_opening("flag high as the window opens", 100.0);
    #0.5;
    check(dut.park === 1'b1, $sformatf("flag high as the window opens: holder stopped %0.2f ns after the opening",
                                       park_at - track_at));
    wait_strobes(1, 200.0);
    release dut.logic_core.peak;

    // The holder never works here, so the code reads the input at the opening
    // less the b5 step. The top plate took that input up to one 50 ps step early.
    held = opening_input - b5_step();
    tolerance = 1.0 + opening_step * dut.array.total_cap / (dut.array.group_cap[0] * vref);
    wait_ready(400.0, seen);
    check(seen, "flag high as the window opens: converted");
    check(drive_rises == 0, $sformatf("flag high as the window opens: holder released %0d times", drive_rises));
    check_code("flag high as the window opens", held, tolerance);
    check_search("flag high as the window opens");
    check_idle_after_ready("flag high as the window opens");
    wait_quiet(300.0);
    check_one_search("flag high as the window opens");

    // A flag that comes before the sequencer leaves idle
    start_case("flag before the hold state");
    add_pulse(0.5);
    wait_opening("flag before the hold state", 100.0);
    #3;
    check(busy === 1'b0, $sformatf("flag before the hold state: busy %b as the flag rises", busy));
    force dut.logic_core.peak = 1'b1;
    started = $realtime;
    #5;
    release dut.logic_core.peak;
    check(dut.park === 1'b1 && park_at - started < 0.1,
          $sformatf("flag before the hold state: holder stopped %0.2f ns after the flag", park_at - started));
    wait_ready(400.0, seen);
    check(seen, "flag before the hold state: converted");
    check_search("flag before the hold state");
    check_idle_after_ready("flag before the hold state");
    wait_quiet(300.0);
    check_one_search("flag before the hold state");

    // A flag still high at re-arm
    start_case("flag high at re-arm");
    add_pulse(0.3);
    wait_strobes(1, 400.0);
    force dut.logic_core.peak = 1'b1;
    wait_ready(400.0, seen);
    check(seen, "flag high at re-arm: converted");
    check_code("flag high at re-arm", held_input, 1.0);
    check_search("flag high at re-arm");
    check_idle_after_ready("flag high at re-arm");
    #(8.0 * clock_period_ns);
    check(dut.park === 1'b0 && dut.track === 1'b1 && busy === 1'b0 && ready === 1'b1,
          $sformatf("flag high at re-arm: 8 cycles on, park %b track %b busy %b ready %b",
                    dut.park, dut.track, busy, ready));
    release dut.logic_core.peak;
    wait_quiet(300.0);
    check_one_search("flag high at re-arm");
    convert("0.3 V pulse after the flag at re-arm", 0.3, 1'b0, 500.0);

    // A flag that drops and rises again during the stop
    start_case("flag bouncing during the stop");
    add_pulse(0.3);
    wait_stop("flag bouncing during the stop", 200.0);
    repeat (4) begin
      #3 force dut.logic_core.peak = 1'b0;
      #3 force dut.logic_core.peak = 1'b1;
    end
    release dut.logic_core.peak;
    check(strobes == 0 && dut.park === 1'b1, $sformatf("flag bouncing during the stop: park %b, %0d strobes while bouncing",
                                                       dut.park, strobes));
    wait_ready(400.0, seen);
    check(seen, "flag bouncing during the stop: converted");
    check_code("flag bouncing during the stop", held_input, 1.0);
    check_search("flag bouncing during the stop");
    check_idle_after_ready("flag bouncing during the stop");
    wait_quiet(300.0);
    check_one_search("flag bouncing during the stop");

    // Invariants over the whole run
    check(ready_with_busy == 0, $sformatf("ready and busy never high together, %0d of %0d samples", ready_with_busy, samples));
    check(park_in_tracking == 0, $sformatf("holder never parked in idle tracking, %0d of %0d samples", park_in_tracking, samples));
    check(dac_in_tracking == 0, $sformatf("track code on the array in idle tracking, %0d of %0d samples off", dac_in_tracking, samples));

    $display("logic_tb: %0d checks, %0d failed, finished at %0.1f ns", checks, failures, $realtime);
    $display("failures = %0d", failures);
    $finish;
  end

endmodule
