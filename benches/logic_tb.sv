// AURIS control logic around the stage model
`timescale 1ns/1ps

module logic_tb #(
  parameter CASES = 1,
  parameter CASE_PREFIX = "logic_case",
  parameter real VREF = 0.5,
  parameter real FCLK = 5e6,
  parameter RAMP_SAMPLES = 33,
  parameter SEED = 11
);

  localparam integer CODES = 32;
  localparam integer MAX_MEASUREMENTS = 8;
  localparam logic [4:0] RESET_CODE = 5'd16;

  real half_period;
  real vin;
  real residue;
  logic model_dp, model_dm;

  logic clk, rst_n, ph1e, ph2, ph2e;
  logic trim_start, error_valid, code_load;
  logic signed [15:0] gain_error;
  logic [4:0] code_in;
  logic [4:0] trim;
  logic force_d0, trim_busy, trim_done, decision_p, decision_m;

  // reference sweep of the bench, which bypasses the controller
  logic sweeping;
  logic [4:0] sweep_code;
  integer selected;
  wire [4:0] stage_code = sweeping ? sweep_code : trim;
  wire stage_force = sweeping | force_d0;

  integer failures;
  integer seed;
  integer reference [0:CODES-1];
  string expected, trials;
  logic [CODES-1:0] planned;

  auris_ctrl control (
    .clk(clk), .rst_n(rst_n), .dp(model_dp), .dm(model_dm),
    .trim_start(trim_start), .error_valid(error_valid), .gain_error(gain_error),
    .code_load(code_load), .code_in(code_in),
    .trim4(trim[4]), .trim3(trim[3]), .trim2(trim[2]), .trim1(trim[1]), .trim0(trim[0]),
    .force_d0(force_d0), .trim_busy(trim_busy), .trim_done(trim_done),
    .decision_p(decision_p), .decision_m(decision_m));

  // One model per case. Only the selected case sees the phases, and its outputs are copied
  // to the shared residue and decisions.
  genvar index;
  for (index = 0; index < CASES; index = index + 1) begin : cases
    real vout;
    logic dp, dm;
    wire active = selected == index;

    auris_model #(
      .PARAMETERS({CASE_PREFIX, "_", 8'd48 + 8'(index / 10), 8'd48 + 8'(index % 10), ".params"})
    ) stage (
      .vin(vin), .ph1e(ph1e & active), .ph2(ph2 & active), .force_d0(stage_force),
      .trim4(stage_code[4]), .trim3(stage_code[3]), .trim2(stage_code[2]),
      .trim1(stage_code[1]), .trim0(stage_code[0]),
      .vout(vout), .dp(dp), .dm(dm));

    always @(vout or dp or dm or active)
      if (active) begin
        residue = vout;
        model_dp = dp;
        model_dm = dm;
      end
  end

  // sample, hold and read the residue at the fall of ph2e
  task automatic hold(input real level, output real read);
    vin = level;
    #(half_period - 5.5) ph1e = 1'b0;
    #5.5 ph2 = 1'b1;
    ph2e = 1'b1;
    clk = 1'b0;
    #(half_period - 5.5) ph2e = 1'b0;
    #0.1 read = residue;
  endtask

  // The clock rises with the fall of ph2. The task returns at the rise of ph1e, 4 ns after
  // the edge, where pulses are cleared and registered outputs are read.
  task automatic clock_edge;
    #1.4 ph2 = 1'b0;
    clk = 1'b1;
    #4 ph1e = 1'b1;
  endtask

  task automatic idle_cycle;
    real ignored;
    hold(0.0, ignored);
    clock_edge();
  endtask

  function automatic integer error_units(input real high, input real low);
    real units;
    units = 1e5 * ((high - low) / (VREF / 4.0) / 2.0 - 1.0);
    units = units < 0.0 ? units - 0.5 : units + 0.5;
    if (units > 32767.0)
      return 32767;
    if (units < -32767.0)
      return -32767;
    return $rtoi(units);
  endfunction

  function automatic integer magnitude(input integer value);
    return value < 0 ? -value : value;
  endfunction

  task automatic fail(input string message);
    failures = failures + 1;
    $display("  FAIL at %.1f ns: %0s", $realtime, message);
  endtask

  // one cycle at +Vref/8 and one at -Vref/8, stopped before the second clock edge
  task automatic measure_pair(input logic searching, output integer error,
                              output logic finished);
    real high, low;
    hold(VREF / 8.0, high);
    clock_edge();
    finished = searching && trim_done;
    error = 0;
    if (!finished) begin
      hold(-VREF / 8.0, low);
      error = error_units(high, low);
    end
  endtask

  // gain error of every code, from the model alone
  task automatic sweep;
    integer code, error;
    logic finished;
    sweeping = 1'b1;
    for (code = 0; code < CODES; code = code + 1) begin
      sweep_code = code;
      measure_pair(1'b0, error, finished);
      reference[code] = error;
      clock_edge();
    end
    sweeping = 1'b0;
  endtask

  task automatic plan(input integer code);
    if (!planned[code]) begin
      expected = {expected, expected == "" ? "" : " ", $sformatf("%0d", code)};
      planned[code] = 1'b1;
    end
  endtask

  // codes that the search must measure, in order, from the sweep
  task automatic plan_search;
    integer code, bit_value;
    planned = '0;
    expected = "";
    code = 0;
    for (bit_value = CODES / 2; bit_value > 0; bit_value = bit_value / 2) begin
      plan(code | bit_value);
      if (reference[code | bit_value] < 0)
        code = code | bit_value;
    end
    if (code < CODES - 1) begin
      plan(code + 1);
      plan(code);
    end
  endtask

  // Select a case between the fall of ph2 and the rise of ph1e, where both phases are low,
  // so that neither model sees a spurious edge.
  task automatic select(input integer number);
    real ignored;
    hold(0.0, ignored);
    #1.4 ph2 = 1'b0;
    clk = 1'b1;
    #2 selected = number;
    #2 ph1e = 1'b1;
  endtask

  // run the controller's search, answering each code with its measured gain error
  task automatic search(output integer found);
    integer error, measurements;
    logic [4:0] code;
    logic finished;
    logic [CODES-1:0] measured;

    measured = '0;
    measurements = 0;
    trials = "";
    idle_cycle();
    trim_start = 1'b1;
    idle_cycle();
    trim_start = 1'b0;

    finished = 1'b0;
    while (!finished && measurements < MAX_MEASUREMENTS) begin
      if (!trim_busy || !force_d0)
        fail("trim_busy or force_d0 low before trim_done");
      code = trim;

      // drive code_load with random codes, which the search must ignore
      code_load = $random(seed);
      code_in = $random(seed);
      measure_pair(1'b1, error, finished);
      if (!finished) begin
        if (trim !== code)
          fail($sformatf("the code moved from %0d to %0d within a measurement", code, trim));
        if (measured[code])
          fail($sformatf("code %0d measured a second time", code));
        if (error != reference[code])
          fail($sformatf("code %0d measured %0d against %0d in the sweep", code, error,
                         reference[code]));
        measured[code] = 1'b1;
        trials = {trials, trials == "" ? "" : " ", $sformatf("%0d", code)};
        measurements = measurements + 1;
        gain_error = error;
        error_valid = 1'b1;
        clock_edge();
        error_valid = 1'b0;
        gain_error = $random(seed);
        finished = trim_done;
      end
      code_load = 1'b0;
    end

    found = trim;
    if (trials != expected)
      fail($sformatf("measured codes %0s against %0s", trials, expected));
    if (!finished)
      fail($sformatf("no trim_done after %0d measurements", measurements));
    if (trim_busy || force_d0)
      fail("trim_busy or force_d0 still high at trim_done");
  endtask

  // decisions on a ramp across both thresholds, with the search idle
  task automatic ramp(input logic [4:0] code, output integer checked);
    integer sample, high_count, low_count;
    real level, ignored;
    logic expected_p, expected_m;

    checked = 0;
    high_count = 0;
    low_count = 0;
    for (sample = 0; sample < RAMP_SAMPLES; sample = sample + 1) begin
      level = -VREF + 2.0 * VREF * sample / (RAMP_SAMPLES - 1);
      hold(level, ignored);
      expected_p = model_dp;
      expected_m = model_dm;
      clock_edge();
      if (decision_p !== expected_p || decision_m !== expected_m)
        fail($sformatf("decisions %b%b against the model's %b%b at %.4f V", decision_p,
                       decision_m, expected_p, expected_m, level));
      if (!trim_done || trim_busy || force_d0 || trim !== code)
        fail("the trim state changed during the ramp");
      high_count = high_count + expected_p;
      low_count = low_count + expected_m;
      checked = checked + 1;
    end
    if (high_count == 0 || low_count == 0)
      fail("the ramp did not cross both thresholds");
  endtask

  // load stored codes with the search idle
  task automatic load(input logic [4:0] code);
    code_in = code;
    code_load = 1'b1;
    idle_cycle();
    code_load = 1'b0;
    code_in = ~code;
    idle_cycle();
    if (trim !== code || trim_done)
      fail($sformatf("code_load of %0d left code %0d and trim_done %b", code, trim, trim_done));
  endtask

  initial begin : run
    integer number, code, best, found, checked, previous_failures;

    rst_n = 1'b0;
    half_period = 1e9 / FCLK / 2.0;
    failures = 0;
    seed = SEED;
    selected = 0;
    sweeping = 1'b0;
    sweep_code = RESET_CODE;
    vin = 0.0;
    ph1e = 1'b1;
    ph2 = 1'b0;
    ph2e = 1'b0;
    clk = 1'b1;
    trim_start = 1'b0;
    error_valid = 1'b0;
    gain_error = '0;
    code_load = 1'b0;
    code_in = '0;

    // reset over two cycles
    idle_cycle();
    idle_cycle();
    rst_n = 1'b1;
    if (trim !== RESET_CODE || trim_busy !== 1'b0 || trim_done !== 1'b0)
      fail("the controller did not come out of reset idle at code 16");

    for (number = 0; number < CASES; number = number + 1) begin
      previous_failures = failures;
      select(number);
      idle_cycle();

      // best code of the sweep
      sweep();
      best = 0;
      for (code = 1; code < CODES; code = code + 1)
        if (magnitude(reference[code]) < magnitude(reference[best]))
          best = code;

      plan_search();
      search(found);
      if (magnitude(reference[found]) != magnitude(reference[best]))
        fail($sformatf("search chose code %0d at %0d, best is code %0d at %0d (0.001 %%)",
                       found, reference[found], best, reference[best]));

      ramp(found, checked);
      $display("case %0d: untrimmed %+.3f %%, best code %0d at %+.3f %%, search code %0d after codes %0s, %0d decisions, %0s",
               number, reference[RESET_CODE] / 1000.0, best, reference[best] / 1000.0, found,
               trials, checked, failures == previous_failures ? "pass" : "FAIL");
    end

    // stored codes, one of them the reset code
    previous_failures = failures;
    load(5'd5);
    load(5'd27);
    load(RESET_CODE);
    $display("code_load: %0s", failures == previous_failures ? "pass" : "FAIL");

    $display("failures = %0d", failures);
    $finish;
  end

endmodule
