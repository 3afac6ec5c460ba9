// Self-checking bench of the trim controller against behavioural pixels.

`timescale 1ns / 1ps

module search_harness
  import pixel_rate::*;
#(
    parameter int TARGET = 64,
    parameter int SETTLE_CYCLES = 25,
    parameter int SEED = 1
);

  localparam real CLOCK_NS = 20.0;
  localparam int WINDOW_CYCLES = TARGET * 15;
  localparam int STEP_CYCLES = SETTLE_CYCLES + WINDOW_CYCLES + 1;  // settle, count, decide
  localparam real WINDOW_S = WINDOW_CYCLES * CLOCK_NS * 1.0e-9;

  // The synchroniser delays each request by two clock edges, so a window holds the
  // requests that arrive between these two edges, counted from the code change.
  localparam int WINDOW_OPEN = SETTLE_CYCLES - 2;
  localparam int WINDOW_CLOSE = SETTLE_CYCLES + WINDOW_CYCLES - 2;

  localparam real NOMINAL_CURRENT = 200.0e-9;
  localparam real NOMINAL_ZERO = 40.6e-15;
  localparam real NOMINAL_STEP = 2.4e-15;
  localparam real NOMINAL_DEAD = 5.0e-9;
  localparam real NOMINAL_LEAKAGE = 50.0e-12;

  // BENCH SIGNALS

  logic       clk = 1'b0;
  logic       clock_running = 1'b0;
  logic       rst_n = 1'b1;
  logic       start = 1'b0;
  logic       probe_req = 1'b0;  // the bench's own requests in the reset test
  logic       pixel_req;
  logic       ack = 1'b0;
  logic [3:0] trim;
  logic       reference_enable;
  logic       done;

  wire req = pixel_req | probe_req;

  // The clock keeps to whole 10 ns steps when held and released, off the pixel's spike grid.
  always #(CLOCK_NS / 2) if (clock_running) clk = ~clk;

  // array arbiter
  always @(req) ack <= #2 req;

  trim_controller #(
      .TARGET(TARGET),
      .SETTLE_CYCLES(SETTLE_CYCLES)
  ) dut (
      .clk(clk),
      .rst_n(rst_n),
      .start(start),
      .req(req),
      .trim(trim),
      .reference_enable(reference_enable),
      .done(done)
  );

  spiking_pixel pixel (
      .trim(trim),
      .enable(reference_enable),
      .ack(ack),
      .req(pixel_req)
  );

  // RESULTS

  int checks = 0;
  int failures = 0;
  int searches = 0;

  // what the searches have covered
  int ties = 0;
  int upper_chosen = 0;
  int fourth_on_lower = 0;
  int fourth_on_upper = 0;
  int ended_at_zero = 0;
  int ended_at_top = 0;
  int count_at_target = 0;

  task automatic check(input bit ok, input string what);
    checks++;
    if (!ok) begin
      failures++;
      $display("FAIL target %0d: %s", TARGET, what);
    end
  endtask

  task automatic wait_until(input real time_ns);
    if (time_ns > $realtime) #(time_ns - $realtime);
  endtask

  // EXPECTED SEARCH
  // The bench runs the search on its own pixel's phase over the windows' exact
  // edges. A window's count is the number of whole cycles of phase between the
  // grid points just before its opening and closing edges.

  int  expected_code;
  int  expected_windows;
  int  trial_code[5];
  int  window_count[5];
  real reference_phase;
  real reference_rate;
  real reference_since;

  task automatic measure(input int window, input int code, input real start_ns);
    real change;
    real open;
    real close;
    change = start_ns + window * STEP_CYCLES * CLOCK_NS;
    reference_phase = phase_at(reference_phase, reference_rate, reference_since, change);
    reference_since = change;
    reference_rate = pixel.rate_at(code);
    open = grid_before(change + WINDOW_OPEN * CLOCK_NS);
    close = grid_before(change + WINDOW_CLOSE * CLOCK_NS);
    trial_code[window] = code;
    window_count[window] = cycles(phase_at(reference_phase, reference_rate, reference_since, close)) -
                           cycles(phase_at(reference_phase, reference_rate, reference_since, open));
    if (window_count[window] == TARGET) count_at_target++;
  endtask

  task automatic predict(input real start_ns, input real start_phase);
    int code;
    int lower_miss;
    int upper_miss;
    reference_phase = start_phase;
    reference_rate = 0.0;
    reference_since = start_ns;

    // successive approximation, bit 3 first
    code = 0;
    for (int window = 0; window < 4; window++) begin
      measure(window, code | (8 >> window), start_ns);
      if (window_count[window] > TARGET) code = trial_code[window];
    end

    if (code == 15) begin
      expected_code = 15;
      expected_windows = 4;
    end else begin
      // nearest of k and k + 1, from the fourth window and one more
      measure(4, trial_code[3] == code ? code + 1 : code, start_ns);
      if (trial_code[3] == code) begin
        fourth_on_lower++;
        lower_miss = window_count[3] - TARGET;
        upper_miss = window_count[4] - TARGET;
      end else begin
        fourth_on_upper++;
        lower_miss = window_count[4] - TARGET;
        upper_miss = window_count[3] - TARGET;
      end
      lower_miss = lower_miss < 0 ? -lower_miss : lower_miss;
      upper_miss = upper_miss < 0 ? -upper_miss : upper_miss;
      if (upper_miss == lower_miss) ties++;
      expected_code = upper_miss < lower_miss ? code + 1 : code;
      if (expected_code == code + 1) upper_chosen++;
      expected_windows = 5;
    end

    if (expected_code == 0) ended_at_zero++;
    if (expected_code == 15) ended_at_top++;
  endtask

  function automatic string trial_list(int windows);
    string text;
    text = "";
    for (int window = 0; window < windows; window++)
      text = {text, $sformatf(" %0d:%0d", trial_code[window], window_count[window])};
    return text;
  endfunction

  // SEARCHES

  real search_start;

  task automatic launch(input real charge_at_zero, input real step0, input real step1,
                        input real step2, input real step3, input real dead, input real leak,
                        input real input_current, input real start_phase);
    @(negedge clk);
    pixel.configure(charge_at_zero, step0, step1, step2, step3, dead, leak, input_current,
                    start_phase);
    start = 1'b1;
    @(posedge clk);
    search_start = $realtime;
    @(negedge clk);
    start = 1'b0;
    predict(search_start, start_phase);
  endtask

  task automatic pulse_reset();
    @(negedge clk);
    #3 rst_n = 1'b0;
    @(negedge clk);
    #3 rst_n = 1'b1;
  endtask

  // design_code is the code that the case was built to give, or -1 when it was not built to one.
  task automatic search(input string label, input int design_code, input real charge_at_zero,
                        input real step0, input real step1, input real step2, input real step3,
                        input real dead, input real leak, input real input_current,
                        input real start_phase);
    string seen;
    string name;
    string problem;
    bit windows_right;
    bit early;
    bit right;
    real finish;

    launch(charge_at_zero, step0, step1, step2, step3, dead, leak, input_current, start_phase);
    searches++;
    name = $sformatf("search %0d, %s", searches, label);
    if (design_code >= 0)
      check(expected_code == design_code,
            $sformatf("%s: the pixel gives code %0d, not the %0d it was built for; code:count%s",
                      name, expected_code, design_code, trial_list(expected_windows)));

    // code under test halfway through each window
    seen = "";
    windows_right = 1'b1;
    for (int window = 0; window < expected_windows; window++) begin
      wait_until(search_start + CLOCK_NS / 2 +
                 (window * STEP_CYCLES + SETTLE_CYCLES + WINDOW_CYCLES / 2) * CLOCK_NS);
      seen = {seen, $sformatf(" %0d", trim)};
      if (trim !== 4'(trial_code[window]) || reference_enable !== 1'b1 || done !== 1'b0)
        windows_right = 1'b0;
    end
    check(windows_right, $sformatf("%s: codes under test%s, expected code:count%s", name, seen,
                                   trial_list(expected_windows)));

    // done on the clock edge that ends the last window, and not before
    finish = search_start + expected_windows * STEP_CYCLES * CLOCK_NS;
    wait_until(finish - CLOCK_NS / 2);
    early = done !== 1'b0;
    wait_until(finish + CLOCK_NS / 2);
    problem = "";
    if (early) problem = {problem, ", done before the last window ended"};
    if (pixel.overruns != 0) problem = {problem, ", pixel handshake overrun"};
    right = problem == "" && done === 1'b1 && reference_enable === 1'b0 &&
            trim === 4'(expected_code);
    check(right, $sformatf(
          "%s: trim %0d, done %b, reference_enable %b, expected code %0d%s; code:count%s", name,
          trim, done, reference_enable, expected_code, problem, trial_list(expected_windows)));
    if (!right) pulse_reset();
  endtask

  // charge that gives exactly count spikes in a window
  function automatic real charge_for(int count, real input_current, real dead, real leak);
    return (input_current - leak) * (WINDOW_S / count - dead);
  endfunction

  task automatic binary_search(input string label, input int design_code, input real charge_at_zero,
                               input real step, input real dead, input real leak,
                               input real input_current, input real start_phase);
    search(label, design_code, charge_at_zero, step, 2 * step, 4 * step, 8 * step, dead, leak,
           input_current, start_phase);
  endtask

  // Counts of TARGET + offset at low and TARGET - offset at low + 1, so that the two tie.
  task automatic tie(input int low, input int offset, input real start_phase);
    real step;
    real charge_low;
    charge_low = charge_for(TARGET + offset, NOMINAL_CURRENT, NOMINAL_DEAD, NOMINAL_LEAKAGE);
    step = charge_for(TARGET - offset, NOMINAL_CURRENT, NOMINAL_DEAD, NOMINAL_LEAKAGE) - charge_low;
    binary_search($sformatf("tie between %0d and %0d", low, low + 1), low, charge_low - low * step,
                  step, NOMINAL_DEAD, NOMINAL_LEAKAGE, NOMINAL_CURRENT, start_phase);
  endtask

  // A count of exactly TARGET at code, which must clear that code's bit.
  task automatic count_equal_to_target(input int code, input int design_code, input real start_phase);
    binary_search($sformatf("count equal to target at %0d", code), design_code,
                  charge_for(TARGET, NOMINAL_CURRENT, NOMINAL_DEAD, NOMINAL_LEAKAGE) -
                  code * NOMINAL_STEP, NOMINAL_STEP, NOMINAL_DEAD, NOMINAL_LEAKAGE,
                  NOMINAL_CURRENT, start_phase);
  endtask

  task automatic current_sweep(input real low, input real high, input int points);
    real current;
    for (int point = 0; point < points; point++) begin
      current = low + (high - low) * point / (points - 1);
      binary_search($sformatf("nominal pixel at %.0f nA", current * 1e9), -1, NOMINAL_ZERO,
                    NOMINAL_STEP, NOMINAL_DEAD, NOMINAL_LEAKAGE, current, 0.1 + 0.8 * point / points);
    end
  endtask

  task automatic ends_of_range();
    binary_search("every code above 60 fC", 0, 66.0e-15, NOMINAL_STEP, NOMINAL_DEAD,
                  NOMINAL_LEAKAGE, NOMINAL_CURRENT, 0.3);
    binary_search("every code below 60 fC", 15, 20.0e-15, NOMINAL_STEP, NOMINAL_DEAD,
                  NOMINAL_LEAKAGE, NOMINAL_CURRENT, 0.6);
    binary_search("code 0 at exactly target", 0,
                  charge_for(TARGET, NOMINAL_CURRENT, NOMINAL_DEAD, NOMINAL_LEAKAGE), NOMINAL_STEP,
                  NOMINAL_DEAD, NOMINAL_LEAKAGE, NOMINAL_CURRENT, 0.45);
    binary_search("code 15 one over target", 15,
                  charge_for(TARGET + 1, NOMINAL_CURRENT, NOMINAL_DEAD, NOMINAL_LEAKAGE) -
                  15 * NOMINAL_STEP, NOMINAL_STEP, NOMINAL_DEAD, NOMINAL_LEAKAGE, NOMINAL_CURRENT,
                  0.2);
    binary_search("input below the leakage", 0, NOMINAL_ZERO, NOMINAL_STEP, NOMINAL_DEAD,
                  NOMINAL_LEAKAGE, 30.0e-12, 0.5);
  endtask

  // RANDOM PIXELS

  int seed = SEED;

  function automatic real uniform(real low, real high);
    return low + (high - low) * ($unsigned($random(seed)) / 4294967296.0);
  endfunction

  // Up to 8% mismatch on each trim group.
  task automatic random_pixels(input int count);
    real step;
    real steps[4];
    real charge_at_zero;
    real dead;
    real leak;
    real start_phase;
    for (int index = 0; index < count; index++) begin
      step = uniform(1.8e-15, 3.0e-15);
      for (int bit_index = 0; bit_index < 4; bit_index++)
        steps[bit_index] = (1 << bit_index) * step * uniform(0.92, 1.08);
      charge_at_zero = uniform(30.0e-15, 52.0e-15);
      dead = uniform(2.0e-9, 10.0e-9);
      leak = uniform(0.0, 100.0e-12);
      start_phase = uniform(0.0, 1.0);
      search($sformatf("random pixel %0d", index), -1, charge_at_zero, steps[0], steps[1], steps[2],
             steps[3], dead, leak, NOMINAL_CURRENT, start_phase);
    end
  endtask

  // RESET TEST
  // Once the first reset has come, every change of an output is checked. While a
  // phase of the test runs, the outputs are also sampled every nanosecond.

  bit  watching = 1'b0;
  bit  sampling = 1'b0;
  int  unknown_samples;
  int  unknown_changes = 0;
  real first_unknown_sample;
  real first_unknown_change;

  // Each output is tested on its own: Icarus 13 reports a concatenation of known bits as unknown.
  function automatic bit outputs_known();
    return !$isunknown(trim) && !$isunknown(reference_enable) && !$isunknown(done);
  endfunction

  initial
    forever begin
      wait (sampling);
      #($floor($realtime) + 1.25 - $realtime);
      if (sampling && !outputs_known()) begin
        if (unknown_samples == 0) first_unknown_sample = $realtime;
        unknown_samples++;
      end
    end

  always @(trim or reference_enable or done)
    if (watching) begin
      // look once the time step has settled
      #0.001;
      if (!outputs_known()) begin
        if (unknown_changes == 0) first_unknown_change = $realtime;
        unknown_changes++;
      end
    end

  task automatic begin_phase();
    unknown_samples = 0;
    sampling = 1'b1;
  endtask

  task automatic end_phase(input string what);
    sampling = 1'b0;
    check(unknown_samples == 0, $sformatf("%s: %0d samples with an unknown output, first at %.3f ns",
                                          what, unknown_samples, first_unknown_sample));
  endtask

  task automatic pulse_probe();
    #7.5 probe_req = 1'b1;
    #2.5 probe_req = 1'b0;
  endtask

  task automatic toggle_with_clock_held();
    #3 clock_running = 1'b0;
    repeat (4) begin
      #7 start = ~start;
      pulse_probe();
    end
    clock_running = 1'b1;
  endtask

  task automatic reset_test();
    clock_running = 1'b1;
    repeat (3) @(posedge clk);

    // clock running, start held high and toggled, req toggled
    #3 rst_n = 1'b0;
    watching = 1'b1;
    begin_phase();
    start = 1'b1;
    repeat (6) pulse_probe();
    repeat (3) begin
      @(negedge clk) start = 1'b0;
      pulse_probe();
      @(negedge clk) start = 1'b1;
    end
    end_phase("reset with the clock running");

    // clock held low, then high
    begin_phase();
    @(negedge clk);
    toggle_with_clock_held();
    @(posedge clk);
    toggle_with_clock_held();
    repeat (2) @(posedge clk);
    end_phase("reset with the clock held low and high");

    // released mid-cycle with start low
    @(negedge clk);
    start = 1'b0;
    begin_phase();
    #3 rst_n = 1'b1;
    repeat (20) pulse_probe();
    repeat (20) @(posedge clk);
    end_phase("idle after reset, req toggled");
  endtask

  task automatic reset_during_search(input real start_phase);
    launch(NOMINAL_ZERO, NOMINAL_STEP, 2 * NOMINAL_STEP, 4 * NOMINAL_STEP, 8 * NOMINAL_STEP,
           NOMINAL_DEAD, NOMINAL_LEAKAGE, NOMINAL_CURRENT, start_phase);
    wait_until(search_start + (STEP_CYCLES + SETTLE_CYCLES + WINDOW_CYCLES / 3) * CLOCK_NS + 7.0);
    begin_phase();
    rst_n = 1'b0;
    repeat (3) pulse_probe();
    @(negedge clk) start = 1'b1;
    @(negedge clk) start = 1'b0;
    #3 rst_n = 1'b1;
    repeat (10) @(posedge clk);
    end_phase("reset during the second window");
    binary_search("nominal pixel after a reset during a search", -1, NOMINAL_ZERO, NOMINAL_STEP,
                  NOMINAL_DEAD, NOMINAL_LEAKAGE, NOMINAL_CURRENT, 0.7);
  endtask

  task automatic closing_checks();
    check(unknown_changes == 0,
          $sformatf("%0d changes to an unknown output after reset, first at %.3f ns",
                    unknown_changes, first_unknown_change));
    check(ties > 0, "no search ended in a tie between k and k + 1");
    check(upper_chosen > 0, "no search chose k + 1");
    check(fourth_on_lower > 0, "no fourth window measured k");
    check(fourth_on_upper > 0, "no fourth window measured k + 1");
    check(ended_at_zero > 0, "no search ended at code 0");
    check(ended_at_top > 0, "no search ended at code 15");
    check(count_at_target > 0, "no window counted exactly the target");
  endtask

endmodule

module trim_controller_tb;

  localparam real SIMULATION_LIMIT_NS = 2.0e8;

  search_harness #(.TARGET(64), .SEED(64)) harness_64 ();
  search_harness #(.TARGET(1024), .SEED(1024)) harness_1024 ();

  initial begin
    // TARGET 64
    harness_64.reset_test();
    harness_64.ends_of_range();
    harness_64.current_sweep(150.0e-9, 250.0e-9, 21);
    harness_64.tie(0, 1, 0.35);
    harness_64.tie(5, 1, 0.8);
    harness_64.tie(6, 1, 0.15);
    harness_64.tie(9, 1, 0.55);
    harness_64.tie(14, 1, 0.9);
    harness_64.count_equal_to_target(5, 5, 0.25);
    harness_64.count_equal_to_target(8, 8, 0.65);
    harness_64.count_equal_to_target(15, 15, 0.05);
    harness_64.random_pixels(80);
    harness_64.reset_during_search(0.4);
    harness_64.closing_checks();

    // TARGET 1024, with the charges of the search's unit tests
    harness_1024.reset_test();
    harness_1024.binary_search("worked example", 11, 33.7e-15, 2.4e-15, 0.0, 0.0, 200.0e-9, 0.5);
    for (int low = 6; low <= 9; low += 3) begin
      harness_1024.binary_search($sformatf("a tenth of a step above %0d", low), low,
                                 60.0e-15 - 2.4e-15 * (low + 0.1), 2.4e-15, 0.0, 0.0, 200.0e-9, 0.3);
      harness_1024.binary_search($sformatf("half a step above %0d", low), -1,
                                 60.0e-15 - 2.4e-15 * (low + 0.5), 2.4e-15, 0.0, 0.0, 200.0e-9, 0.6);
      harness_1024.binary_search($sformatf("nine tenths of a step above %0d", low), low + 1,
                                 60.0e-15 - 2.4e-15 * (low + 0.9), 2.4e-15, 0.0, 0.0, 200.0e-9, 0.9);
    end
    harness_1024.binary_search("charges 40 to 55 fC", 15, 40.0e-15, 1.0e-15, 0.0, 0.0, 200.0e-9, 0.2);
    harness_1024.binary_search("charges 62 to 80 fC", 0, 62.0e-15, 1.2e-15, 0.0, 0.0, 200.0e-9, 0.7);
    harness_1024.tie(4, 3, 0.25);
    harness_1024.tie(5, 3, 0.75);
    harness_1024.count_equal_to_target(5, 5, 0.5);
    harness_1024.current_sweep(150.0e-9, 250.0e-9, 5);
    harness_1024.random_pixels(8);
    harness_1024.closing_checks();

    $display("checks = %0d", harness_64.checks + harness_1024.checks);
    $display("failures = %0d", harness_64.failures + harness_1024.failures);
    $finish(0);
  end

  initial begin
    #(SIMULATION_LIMIT_NS);
    $display("FAIL the bench ran past %.0f ns", SIMULATION_LIMIT_NS);
    $finish(0);
  end

endmodule
